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


# UPDATE BAND

def test_band_excursion_takes_the_larger_side_in_either_order():
    low, high = 0.5, 0.6
    above = np.array([0.55, high + 0.7 * LSB, 0.55, low - 0.3 * LSB, 0.55])
    below = np.array([0.55, high + 0.3 * LSB, 0.55, low - 0.7 * LSB, 0.55])
    assert measure.band_excursion(None, above, low, high) == pytest.approx(0.7, abs=1e-9)
    assert measure.band_excursion(None, below, low, high) == pytest.approx(0.7, abs=1e-9)
    assert measure.band_excursion(None, above[::-1], low, high) == pytest.approx(0.7, abs=1e-9)


def test_band_excursion_is_zero_inside_the_band():
    assert measure.band_excursion(None, np.array([0.5, 0.55, 0.6]), 0.5, 0.6) == 0.0


SWAP = 2.0e-6                   # a write that no other restarts lands 2 us after its edge


def ideal_settle_wave(taus=None, points=400001):
    """VOUT of an ideal DAC on the settle schedule, each landed code reached with its own tau."""
    schedule = stimulus.settle()
    time = np.linspace(0, schedule.stop, points)
    wave = np.full_like(time, 0.25)
    writes = schedule.writes
    landed = []
    for index, (cycle, code) in enumerate(writes):
        start = stimulus.edge_time(cycle)
        if index + 1 < len(writes) and stimulus.edge_time(writes[index + 1][0]) < start + SWAP:
            continue
        landed.append((start + SWAP, code))
    for instant, code in landed:
        tau = (taus or {}).get(code, 0.03e-6)
        after = time >= instant
        wave[after] = wave[after] + (0.25 + code * LSB - wave[after]) * (
            1 - np.exp(-(time[after] - instant) / tau))
    return time, wave


def settle_figures(tmp_path, capsys, time, wave):
    write_dat(tmp_path / "settle.dat", ["time", "v(vout)"], np.column_stack([time, wave]))
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_settle_bench_times_each_step_of_an_ideal_dac(tmp_path, capsys):
    figures = settle_figures(tmp_path, capsys, *ideal_settle_wave())
    steps = [1023, 1023, 1021, 1020]          # LSB moved by each step, second strobes included
    for index, moved in enumerate(steps):
        expected = SWAP + 0.03e-6 * math.log(moved / 0.5)
        assert figures[f"t{index + 1}_us"] == pytest.approx(expected * 1e6, abs=0.01)
    assert figures["t_us"] == pytest.approx(max(figures[f"t{n}_us"] for n in range(1, 5)))
    assert figures["band_lsb"] == 0.0


@pytest.mark.parametrize("slow", [1023, 1021])
def test_settle_bench_takes_the_slowest_step_in_either_order(tmp_path, capsys, slow):
    figures = settle_figures(tmp_path, capsys, *ideal_settle_wave(taus={slow: 0.06e-6}))
    index = {1023: 1, 1021: 3}[slow]
    assert figures["t_us"] == pytest.approx(figures[f"t{index}_us"])
    assert figures["t_us"] > max(figures[f"t{n}_us"] for n in range(1, 5) if n != index) + 0.1


@pytest.mark.parametrize("first, second", [(0, 8), (8, 0)])
def test_settle_bench_takes_the_worst_band_in_either_order(tmp_path, capsys, first, second):
    # the lowest level of case 0 is the code 0 it starts from, and of case 8 (the stream every
    # 28 cycles) its unsettled code 51
    schedule = stimulus.settle()
    assert schedule.updates[0]["codes"] == [1023] and schedule.updates[8]["codes"] == [51, 953, 402]
    lowest = {0: 0, 8: 51}
    bumps = {first: -(2 + 1.5) * LSB, second: -(2 + 0.5) * LSB}
    time, wave = ideal_settle_wave()
    for index, volts in bumps.items():
        case = schedule.updates[index]
        low = 0.25 + lowest[index] * LSB
        middle = 0.5 * (stimulus.edge_time(case["strobes"][0]) + stimulus.edge_time(case["end"]))
        wave[np.abs(time - middle) < 20e-9] = low + volts
    figures = settle_figures(tmp_path, capsys, time, wave)
    assert figures[f"band{first + 1}_lsb"] == pytest.approx(1.5, abs=0.01)
    assert figures[f"band{second + 1}_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["band_lsb"] == pytest.approx(1.5, abs=0.01)


def test_band_of_a_stream_reaches_its_unsettled_codes(tmp_path, capsys):
    # VOUT at the level of code 953 inside the stream 51, 953, 402 is inside its band
    schedule = stimulus.settle()
    time, wave = ideal_settle_wave()
    case = schedule.updates[8]
    middle = 0.5 * (stimulus.edge_time(case["strobes"][0]) + stimulus.edge_time(case["end"]))
    wave[np.abs(time - middle) < 20e-9] = 0.25 + (953 + 1) * LSB
    figures = settle_figures(tmp_path, capsys, time, wave)
    assert figures["band9_lsb"] == 0.0


def test_settle_bench_fails_on_a_short_waveform(tmp_path, capsys):
    time, wave = ideal_settle_wave()
    keep = time < stimulus.edge_time(stimulus.settle().updates[-1]["end"]) - 1e-6
    write_dat(tmp_path / "settle.dat", ["time", "v(vout)"],
              np.column_stack([time[keep], wave[keep]]))
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 1
    assert "band_lsb" not in capsys.readouterr().out


def test_settle_bench_fails_on_a_garbled_line(tmp_path, capsys):
    time, wave = ideal_settle_wave(points=2001)
    write_dat(tmp_path / "settle.dat", ["time", "v(vout)"], np.column_stack([time, wave]))
    lines = (tmp_path / "settle.dat").read_text().splitlines()
    lines[1000] = lines[1000].split()[0] + " 0.7x"
    (tmp_path / "settle.dat").write_text("\n".join(lines) + "\n")
    assert measure.main(["settle", "--dir", str(tmp_path)]) == 1
    assert "t_us" not in capsys.readouterr().out


def test_band_figures_need_a_case():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.band_figures(time, np.zeros_like(time), [])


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


def current_wave(active, pd, points=100001):
    """Supply currents as ngspice reports them (sources negative), constant in each read."""
    schedule = stimulus.current()
    time = np.linspace(0, schedule.stop, points)
    split = stimulus.edge_time(schedule.reads[0]["end"]) + 30e-9
    names = ["i(vdda)", "i(vddd)", "i(vrefh)", "i(vrefl)", "i(vibias)"]
    rows = [time]
    for name in names:
        rows.append(np.where(time < split, active[name], pd[name]))
    return ["time"] + names, np.column_stack(rows)


def test_current_bench_counts_what_the_sources_deliver(tmp_path, capsys):
    # vrefl sinks the string's current and is left out, and vibias reads the current into the pin
    active = {"i(vdda)": -230e-6, "i(vddd)": -7e-6, "i(vrefh)": -4.5e-6, "i(vrefl)": 4.5e-6,
              "i(vibias)": 10e-6}
    pd = {"i(vdda)": -0.4e-6, "i(vddd)": -4.6e-6, "i(vrefh)": -4.5e-6, "i(vrefl)": 4.5e-6,
          "i(vibias)": 0.0}
    names, rows = current_wave(active, pd)
    write_dat(tmp_path / "current.dat", names, rows)
    assert measure.main(["current", "--dir", str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["active_ua"] == pytest.approx(230 + 7 + 4.5 + 10, rel=1e-4)
    assert figures["active_vddd_ua"] == pytest.approx(7, rel=1e-4)
    assert figures["pd_ua"] == pytest.approx(0.4 + 4.6 + 4.5, rel=1e-4)


def test_current_bench_fails_on_a_missing_supply(tmp_path):
    active = {"i(vdda)": -230e-6, "i(vddd)": -7e-6, "i(vrefh)": -4.5e-6, "i(vrefl)": 4.5e-6,
              "i(vibias)": 10e-6}
    names, rows = current_wave(active, active)
    write_dat(tmp_path / "current.dat", names[:3] + names[4:], np.delete(rows, 3, axis=1))
    assert measure.main(["current", "--dir", str(tmp_path)]) == 1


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
