import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import plot_datasheet  # noqa: E402
import stimulus  # noqa: E402
import windows  # noqa: E402

CASE = ROOT / "tests/cases/fine_levels_tt_part_2.csv"


def ideal_levels(part):
    return [0.125 + read["code"] * measure.LSB_CAP for read in stimulus.fine(part).reads]


# LEVELS TABLE

def test_table_of_a_run_gives_its_figure():
    # fine at tt, part 2, printed err_lsb = 0.13523 for these levels
    volts = windows.read_levels(CASE, 2)
    assert len(volts) == 20
    assert windows.fine_error(2, volts) == pytest.approx(0.13523, abs=5e-6)
    steps = measure.fine_steps(stimulus.fine(2).reads, volts, measure.LSB_CAP)
    assert steps[80] == pytest.approx([0.0111, -0.0582, -0.0882, 0.1352], abs=1e-4)


def test_table_round_trip(tmp_path):
    volts = ideal_levels(3)
    windows.write_levels(tmp_path, 3, volts)
    assert windows.read_levels(tmp_path / windows.LEVELS, 3) == pytest.approx(volts, abs=1e-9)


def test_table_of_another_part_is_refused():
    with pytest.raises(measure.MeasureError, match="where part 3 reads"):
        windows.read_levels(CASE, 3)


@pytest.mark.parametrize("damage", ["short", "garbled", "header", "nan"])
def test_damaged_table_is_refused(tmp_path, damage):
    lines = CASE.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[5] = lines[5].replace(",", ";")
    elif damage == "header":
        lines = lines[1:] + lines[:1]
    else:
        lines[7] = ",".join(lines[7].split(",")[:3] + ["nan"])
    path = tmp_path / windows.LEVELS
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        windows.read_levels(path, 2)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError):
        windows.read_levels(tmp_path / windows.LEVELS, 2)


# FINE CURVE

def spec_tree(root, skip=None):
    """A spec folder with a levels table for every corner and part, named as either command names it."""
    for corner in plot_datasheet.CORNERS:
        for part in range(1, stimulus.FINE_PARTS + 1):
            if (corner, part) == skip:
                continue
            name = f"{corner}_part_{part}" if part % 2 else f"{corner}_part_{part}.0"
            folder = root / "fine" / name
            folder.mkdir(parents=True)
            windows.write_levels(folder, part, ideal_levels(part))
    return root


def test_fine_curve_reads_every_run(tmp_path):
    spec = spec_tree(tmp_path / "spec")
    plot_datasheet.plot_fine(spec, tmp_path)
    assert (tmp_path / "datasheet_fine.png").stat().st_size > 0


def test_fine_curve_needs_every_run(tmp_path):
    spec = spec_tree(tmp_path / "spec", skip=("ss_hot", 4))
    with pytest.raises(measure.MeasureError, match="ss_hot, part 4"):
        plot_datasheet.plot_fine(spec, tmp_path)
