import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

LSB = measure.LSB


def write_dat(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    path.write_text(text + "\n")


# ENDPOINT LINE

def test_endpoint_error_known_offset():
    codes = [0, 1023, 300, 700]
    volts = [0.25 + c * LSB for c in codes]
    volts[2] += 0.7 * LSB
    error, step = measure.endpoint_error(codes, volts)
    assert error == pytest.approx(0.7, abs=1e-9)
    assert step == pytest.approx(LSB)


def test_endpoint_error_takes_worst_in_either_order():
    codes = [0, 1023, 300, 700]
    volts = [0.25 + c * LSB for c in codes]
    volts[2] += 0.3 * LSB
    volts[3] -= 1.1 * LSB
    assert measure.endpoint_error(codes, volts)[0] == pytest.approx(1.1, abs=1e-9)
    swapped = [0, 1023, 700, 300]
    assert measure.endpoint_error(swapped, [volts[0], volts[1], volts[3], volts[2]])[0] == \
        pytest.approx(1.1, abs=1e-9)


def test_endpoint_error_uses_the_line_not_the_nominal_lsb():
    codes = [0, 1023, 512]
    volts = [0.25 + 2 * c * LSB for c in codes]        # gain of 2: no error from the line
    assert measure.endpoint_error(codes, volts)[0] == pytest.approx(0, abs=1e-9)


def test_endpoint_error_needs_both_ends_and_a_rising_line():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_error([0, 512], [0.25, 0.75])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_error([0, 1023], [1.25, 0.25])


# SETTLING

def exponential(tau, start=1e-6, stop=20e-6, points=20001, rising=True):
    time = np.linspace(0, stop, points)
    wave = np.where(time < start, 0.25, 0.25 + 1.0 * (1 - np.exp(-(time - start) / tau)))
    if not rising:
        wave = 1.5 - wave
    return time, wave


def test_settle_time_of_an_exponential():
    tau = 0.2e-6
    time, wave = exponential(tau)
    band = 0.5 * LSB
    # the final value sits exp(-19/0.2) below 1.25, negligible
    expected = tau * math.log(1.0 / band)
    assert measure.settle_time(time, wave, 1e-6, 20e-6, band) == pytest.approx(expected, rel=2e-3)


def test_settle_time_doubles_with_tau_and_falls_too():
    time, fast = exponential(0.2e-6, rising=False)
    _, slow = exponential(0.4e-6, rising=False)
    one = measure.settle_time(time, fast, 1e-6, 20e-6, LSB)
    two = measure.settle_time(time, slow, 1e-6, 20e-6, LSB)
    assert two == pytest.approx(2 * one, rel=5e-3)


def test_settle_time_fails_when_still_moving_at_the_end():
    time = np.linspace(0, 1e-6, 101)
    wave = time * 1e6            # 1 V over the window
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, wave, 0, 1e-6, LSB)


def test_settle_time_fails_outside_the_waveform():
    time, wave = exponential(0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, wave, 1e-6, 30e-6, LSB)


# HOLD

def test_drift_takes_the_largest_excursion_of_either_sign():
    time = np.linspace(0, 10e-6, 1001)
    wave = np.full_like(time, 0.75)
    wave[300] += 0.2 * LSB
    wave[600] -= 0.45 * LSB
    assert measure.drift(time, wave, 1e-6, 2e-6, 9e-6) == pytest.approx(0.45, abs=1e-6)
    wave[600] += 0.9 * LSB
    assert measure.drift(time, wave, 1e-6, 2e-6, 9e-6) == pytest.approx(0.45, abs=1e-6)


# FINE STEPS

def fine_reads(levels_by_coarse):
    reads, volts = [], []
    for coarse, levels in levels_by_coarse.items():
        for m, volt in enumerate(levels):
            reads.append({"coarse": coarse, "m": m})
            volts.append(volt)
    return reads, volts


def test_fine_error_of_a_long_first_step():
    quarter = 2 * measure.LSB_CAP
    base = 0.3
    levels = [base, base + quarter + 0.3 * measure.LSB_CAP, base + 2 * quarter,
              base + 3 * quarter, base + 4 * quarter]
    reads, volts = fine_reads({10: levels})
    assert measure.fine_error(reads, volts, measure.LSB_CAP) == pytest.approx(0.3, abs=1e-9)


def test_fine_error_worst_over_groups_in_either_order():
    quarter = 2 * measure.LSB_CAP
    good = [0.2 + m * quarter for m in range(5)]
    bad = [0.5 + m * quarter for m in range(5)]
    bad[3] -= 0.25 * measure.LSB_CAP
    reads, volts = fine_reads({1: good, 2: bad})
    assert measure.fine_error(reads, volts, measure.LSB_CAP) == pytest.approx(0.25, abs=1e-9)
    reads, volts = fine_reads({2: bad, 1: good})
    assert measure.fine_error(reads, volts, measure.LSB_CAP) == pytest.approx(0.25, abs=1e-9)


def test_fine_error_needs_all_five_conversions():
    reads, volts = fine_reads({3: [0.2, 0.201, 0.202, 0.203]})
    with pytest.raises(measure.MeasureError):
        measure.fine_error(reads, volts, measure.LSB_CAP)


# CURRENT

def test_average_of_a_pulse_train():
    time = np.linspace(0, 8e-6, 8001)
    wave = np.where((time % 1e-6) < 0.25e-6, 40e-6, 0.0)
    assert measure.average(time, wave, 0, 8e-6) == pytest.approx(10e-6, rel=2e-3)


# FILES

def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "x.dat"
    write_dat(path, ["time", "v(vout)"], [[0, 0.25], [1e-6, 0.5]])
    time, columns = measure.load(path)
    assert list(columns) == ["time", "v(vout)"]
    assert measure.value_at(time, columns["v(vout)"], 0.5e-6) == pytest.approx(0.375)


@pytest.mark.parametrize("body", [
    "time v(vout)\n0 0.25\n1e-6\n2e-6 0.5\n",          # short line
    "time v(vout)\n0 0.25\n1e-6 nan\n2e-6 0.5\n",      # not finite
    "time v(vout)\n0 0.25\n1e-6 0.3x\n2e-6 0.5\n",     # not a number
    "time v(vout)\n",                                  # header only
])
def test_load_refuses_garbled_files(tmp_path, body):
    path = tmp_path / "x.dat"
    path.write_text(body)
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_main_fails_without_a_waveform(tmp_path, capsys):
    assert measure.main(["func", "--dir", str(tmp_path)]) == 1
    assert "err_lsb" not in capsys.readouterr().out


def test_main_fails_on_a_missing_column(tmp_path):
    write_dat(tmp_path / "hold.dat", ["time", "v(other)"], [[0, 0.25], [40e-6, 0.5]])
    assert measure.main(["hold", "--dir", str(tmp_path)]) == 1


def test_func_bench_on_an_ideal_dac(tmp_path, capsys):
    schedule = stimulus.func()
    # an ideal output that holds each read code from its read instant back over the slot
    time = np.linspace(0, schedule.stop, 200001)
    wave = np.full_like(time, 0.25)
    for read in schedule.reads:
        instant = measure.at_cycle(read["cycle"])
        wave[np.abs(time - instant) < 0.2e-6] = 0.25 + read["code"] * LSB
    write_dat(tmp_path / "func.dat", ["time", "v(vout)"], np.column_stack([time, wave]))
    assert measure.main(["func", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "err_lsb = 0\n" in out or "err_lsb = 1e-" in out or "err_lsb = 0.0" in out


def test_func_bench_sees_one_bad_code(tmp_path, capsys):
    schedule = stimulus.func()
    time = np.linspace(0, schedule.stop, 200001)
    wave = np.full_like(time, 0.25)
    for read in schedule.reads:
        instant = measure.at_cycle(read["cycle"])
        level = 0.25 + read["code"] * LSB + (2.0 * LSB if read["code"] == 512 else 0)
        wave[np.abs(time - instant) < 0.2e-6] = level
    write_dat(tmp_path / "func.dat", ["time", "v(vout)"], np.column_stack([time, wave]))
    assert measure.main(["func", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["err_lsb"]) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("text", [None, "five", "7"])
def test_fine_bench_needs_a_valid_part(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_PART", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PART", text)
    time = np.linspace(0, 50e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.bench_fine(time, {"v(xdut.h)": np.zeros_like(time)})


def test_fine_steps_keep_their_sign_and_order():
    reads = [{"coarse": 7, "m": m} for m in range(5)]
    volts = [0.0, 0.4 * measure.LSB_CAP, 0.5 * measure.LSB_CAP, 0.75 * measure.LSB_CAP,
             1.0 * measure.LSB_CAP]
    steps = measure.fine_steps(reads, volts, measure.LSB_CAP)
    assert steps[7] == pytest.approx([0.15, -0.15, 0.0, 0.0], abs=1e-9)
