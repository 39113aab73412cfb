import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import katri_model as model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


def long_segment(segment, factor):
    lengths = np.ones(model.COARSE)
    lengths[segment] = factor
    return 0.125 + 0.5 * np.concatenate([[0.0], np.cumsum(lengths)]) / lengths.sum()


# IDEAL

def test_ideal_parameters_give_no_dnl_or_inl():
    dnl, inl, _, _ = model.dnl_inl(model.ideal())
    assert dnl < 1e-9
    assert inl < 1e-9


def test_ideal_fine_steps_are_quarter_steps():
    steps = model.fine_steps(model.ideal(), [0, 127, 254])
    assert np.allclose(steps, steps[0, 0], rtol=1e-9)


# STRING

@pytest.mark.parametrize("segment", case("long_segment.json")["segments"])
def test_long_segment_gives_its_dnl(segment):
    factor = case("long_segment.json")["factor"]
    taps = long_segment(segment, factor)
    params = model.with_changes(model.ideal(), taps=taps)
    _, _, dnl, _ = model.dnl_inl(params)

    # every fine step is a quarter of its segment, against the endpoint LSB
    last = taps[255] + 0.75 * (taps[256] - taps[255])
    lsb = (last - taps[0]) / 1023
    quarters = np.repeat(np.diff(taps) / 4, 4)[:1023]
    expected = quarters / lsb - 1
    assert np.allclose(dnl, expected, atol=1e-9)
    assert dnl[4 * segment] == pytest.approx(factor - 1, abs=0.002)


# TIMING RATIO

@pytest.mark.parametrize("ratio", case("tau_ratio.json")["ratios"])
def test_tau_ratio_gives_the_step_of_the_equation(ratio):
    params = model.with_changes(model.ideal(), tau_replica=100e-9 * ratio)
    levels = model.fine_levels(params, [100])[0]
    coarse = levels[4] - levels[0]
    for m in (1, 2, 3):
        share = 1 - ((4 - m) / 4) ** ratio
        assert (levels[m] - levels[0]) / coarse == pytest.approx(share, abs=1e-9)
    first_step = (levels[1] - levels[0]) / coarse * 4
    assert first_step == pytest.approx(4 * (1 - 0.75 ** ratio), abs=1e-9)


def test_pulse_width_follows_each_threshold():
    params = model.ideal()
    widths = [model.pulse_width(params, m) for m in (1, 2, 3)]
    assert widths == pytest.approx([100e-9 * np.log(4 / (4 - m)) for m in (1, 2, 3)], rel=1e-12)
    moved = model.with_changes(params, delays=np.array([0.0, 0.0, 0.0, 1e-9]))
    assert model.pulse_width(moved, 3) - model.pulse_width(params, 3) == pytest.approx(1e-9)
    assert model.pulse_width(moved, 2) == pytest.approx(widths[1])


# PRE-STEP ERROR

def test_prestep_error_scales_with_the_remaining_share():
    error = 0.2 * model.LSB_CAP
    params = model.with_changes(model.ideal(), prestep_a=error, prestep_b=error)
    base = model.fine_levels(model.ideal(), [60])[0]
    levels = model.fine_levels(params, [60])[0]
    assert levels - base == pytest.approx([0, 0.75 * error, 0.5 * error, 0.25 * error, 0], abs=1e-12)


# CAPACITOR PAIRING

@pytest.mark.parametrize("first, second", [(0.1, -0.1), (-0.1, 0.1), (0.3, 0.0), (0.0, 0.3)])
def test_dnl_takes_the_worse_pairing(first, second):
    lsb = 0.5 / 1024
    params = model.with_changes(model.ideal(), offset_a=first * lsb, offset_b=second * lsb)
    dnl, _, steps, _ = model.dnl_inl(params)
    assert dnl == pytest.approx(abs(first - second), abs=1e-6)
    assert np.all(np.abs(np.abs(steps) - abs(first - second)) < 1e-6)


def test_conversions_alternate_from_c_a():
    assert model.conversion_capacitors(5) == ["A", "B", "A", "B", "A"]
    params = model.with_changes(model.ideal(), offset_b=0.25 * model.LSB_CAP)
    steps = model.fine_steps(params, [10, 11])
    ideal = model.fine_steps(model.ideal(), [10, 11])
    assert steps[0] - ideal[0] == pytest.approx([0.25, -0.25, 0.25, -0.25], abs=1e-9)
    assert steps[1] - ideal[1] == pytest.approx([-0.25, 0.25, -0.25, 0.25], abs=1e-9)


# ROW CHANGE

def test_row_change_residual_only_at_row_boundaries():
    params = model.with_changes(model.ideal(), residual_times=np.array([0.0, 1e-6]),
                                residual_row_change=np.array([-0.05, -0.05]))
    levels = model.fine_levels(params, [15, 16])
    base = model.fine_levels(model.ideal(), [15, 16])
    share = np.array([0.25, 0.5, 0.75])
    coarse = base[0, 4] - base[0, 0]
    assert levels[0, 1:4] - base[0, 1:4] == pytest.approx(-0.05 * share * coarse, rel=1e-6)
    assert levels[1] == pytest.approx(base[1], abs=1e-12)


# INPUTS

def test_missing_taps_fail():
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), taps=np.linspace(0.125, 0.625, 100)))


def test_garbled_inputs_fail():
    taps = model.ideal_taps()
    taps[40] = np.nan
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), taps=taps))
    with pytest.raises(model.ModelError):
        model.dnl_inl(model.with_changes(model.ideal(), tau_a=-1e-9))
    with pytest.raises(model.ModelError):
        model.held_level(model.ideal(), 1024, "A")
    with pytest.raises(model.ModelError):
        model.held_level(model.ideal(), 5, "C")


def test_bench_output_without_a_figure_fails():
    import bench
    values = bench.parse((CASES / "model_log_truncated.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.parameters(values)


# BENCH STIMULUS AND FIT

def level_at(points, time):
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    return np.interp(time, times, levels)


@pytest.mark.parametrize("capacitor, other", [("a", "b"), ("b", "a")])
def test_conversion_case_drives_the_chosen_capacitor(capacitor, other):
    import bench
    sources = bench.conversion_case(capacitor, 3)
    after = bench.START + 50e-9
    assert level_at(sources["selb"][1], after) == (capacitor == "b")
    assert level_at(sources[f"bot{capacitor}"][1], after) == 0
    assert level_at(sources[f"bot{other}"][1], after) == 1
    assert level_at(sources[f"top{capacitor}"][1], after) == 1
    assert level_at(sources[f"top{other}"][1], after) == 0
    assert level_at(sources["m0"][1], after) == 1 and level_at(sources["m1"][1], after) == 1
    row, column = divmod(bench.NEAR_TAP + 1, 16)
    assert level_at(sources[f"row{row}"][1], after) == 1
    assert level_at(sources[f"col{column}"][1], after) == 1
    assert level_at(sources[f"col{column - 1}"][1], after) == 0
    pulse = bench.START + bench.PULSE_DELAY
    assert level_at(sources["step"][1], pulse - 1e-9) == 0
    assert level_at(sources["step"][1], pulse + 2e-9) == 1


def test_fit_recovers_prestep_and_injection():
    import bench
    truth = model.with_changes(model.ideal(), prestep_b=0.3 * model.LSB_CAP, injection_b=-0.07 * model.LSB_CAP,
                               offset_b=-0.05 * model.LSB_CAP, tau_b=104e-9)
    start = model.string_buffer(truth, truth.taps[bench.NEAR_TAP])
    rise = {m: model.held_level(truth, 4 * bench.NEAR_TAP + m, "B") - start for m in bench.CONVERSION_CODES}
    guess = model.with_changes(truth, prestep_b=0.0, injection_b=0.0)
    bench.fit_prestep(guess, "B", rise, truth.taps)
    assert guess.prestep_b == pytest.approx(truth.prestep_b, rel=1e-6)
    assert guess.injection_b == pytest.approx(truth.injection_b, rel=1e-6)
