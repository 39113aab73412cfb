"""Figures of the whole-circuit benches, read from the waveforms that each deck writes.

Run by signoff after a deck (post = "python3 benches/measure.py BENCH"); the deck has
written $SIGNOFF_DIR/BENCH.dat with wrdata. Every figure is printed as "name = number".
A missing file, a garbled line or a window that the waveform does not cover is an error:
the script exits non-zero and prints no figure for that bench.
"""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402

LSB = 1.0 / 1024            # 0.977 mV at VOUT
LSB_CAP = LSB / 2           # 0.488 mV at the string and the capacitors


class MeasureError(Exception):
    pass


# WAVEFORMS

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} (have {', '.join(columns)})") from None


def covered(time, *instants):
    for instant in instants:
        if instant < time[0] or instant > time[-1]:
            raise MeasureError(f"t = {instant:.4e} s lies outside the waveform "
                               f"({time[0]:.4e} to {time[-1]:.4e} s)")


def value_at(time, wave, instant):
    covered(time, instant)
    return float(np.interp(instant, time, wave))


def window(time, wave, start, end):
    """The samples in [start, end], with both ends interpolated in."""
    covered(time, start, end)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, end)]))
    return t, v


# FIGURES

def endpoint_error(codes, volts):
    """Largest distance from the line through codes 0 and 1023, in LSB of that line."""
    table = dict(zip(codes, volts))
    if 0 not in table or 1023 not in table:
        raise MeasureError("the endpoint line needs codes 0 and 1023")
    step = (table[1023] - table[0]) / 1023
    if step <= 0:
        raise MeasureError(f"code 1023 is not above code 0 ({table[1023]:.6f} V, {table[0]:.6f} V)")
    errors = [(volt - table[0] - code * step) / step for code, volt in zip(codes, volts)]
    return float(np.max(np.abs(errors))), step


QUIET = 200e-9             # a settled wave stays in its band this long before the window ends


def settle_time(time, wave, strobe, end, band):
    """Time from the strobe until the wave last leaves final +- band (final = value at end)."""
    t, v = window(time, wave, strobe, end)
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t) or t[last + 1] > end - QUIET:
        raise MeasureError("the wave has not settled by the end of its window")
    # interpolate the crossing back into the band
    v0, v1 = v[last] - final, v[last + 1] - final
    limit = band if v0 > 0 else -band
    fraction = (v0 - limit) / (v0 - v1) if v0 != v1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - strobe)


def drift(time, wave, settled, start, end):
    """Largest distance from the value at `settled` over [start, end], in LSB at VOUT."""
    reference = value_at(time, wave, settled)
    _, v = window(time, wave, start, end)
    return float(np.max(np.abs(v - reference)) / LSB)


def fine_steps(reads, volts, lsb):
    """Each fine step against a quarter of its coarse step, in LSB, by coarse code."""
    groups = {}
    for read, volt in zip(reads, volts):
        groups.setdefault(read["coarse"], {})[read["m"]] = volt
    steps = {}
    for coarse, levels in groups.items():
        if sorted(levels) != [0, 1, 2, 3, 4]:
            raise MeasureError(f"coarse code {coarse} lacks a conversion (has m = {sorted(levels)})")
        quarter = (levels[4] - levels[0]) / 4
        steps[coarse] = [(levels[m] - levels[m - 1] - quarter) / lsb for m in range(1, 5)]
    return steps


def fine_error(reads, volts, lsb):
    """Largest fine step against a quarter of its coarse step, in LSB."""
    return max(abs(error) for errors in fine_steps(reads, volts, lsb).values() for error in errors)


def average(time, wave, start, end):
    t, v = window(time, wave, start, end)
    return float(np.trapezoid(v, t) / (end - start))


# BENCHES

def at_cycle(cycle):
    """Instant in a cycle just before the edge that ends it."""
    return stimulus.edge_time(cycle) - 10e-9


def bench_func(time, columns):
    schedule = stimulus.func()
    vout = column(columns, "v(vout)")
    codes, volts = [], []
    for read in schedule.reads:
        codes.append(read["code"])
        volts.append(value_at(time, vout, at_cycle(read["cycle"])))
    error, step = endpoint_error(codes, volts)
    figures = {"err_lsb": error, "gain_lsb_mv": step * 1e3,
               "offset_mv": (volts[codes.index(0)] - 0.25) * 1e3}
    cases = [read["case"] for read in schedule.reads]
    errors = {case: 0.0 for case in cases}
    for case, code, volt in zip(cases, codes, volts):
        deviation = abs(volt - volts[codes.index(0)] - code * step) / step
        errors[case] = max(errors[case], deviation)
    figures["irq_err_lsb"] = max(errors["update during pulse"], errors["power-down during pulse"])
    return figures


def bench_settle(time, columns):
    schedule = stimulus.settle()
    vout = column(columns, "v(vout)")
    figures = {}
    worst = 0.0
    for index, step in enumerate(schedule.reads):
        strobe = stimulus.edge_time(step["strobe"])
        end = at_cycle(step["end"])
        seconds = settle_time(time, vout, strobe, end, 0.5 * LSB)
        figures[f"t{index + 1}_us"] = seconds * 1e6
        worst = max(worst, seconds)
    figures["t_us"] = worst * 1e6
    figures.update(band_figures(time, vout, schedule.updates))
    return figures


def bench_hold(time, columns, name="hold"):
    vout = column(columns, "v(vout)")
    read = stimulus.hold(name).reads[0]
    return {"drift_lsb": drift(time, vout, at_cycle(read["settled"]),
                               at_cycle(read["start"]), at_cycle(read["end"]))}


def overshoot(time, wave, start, end):
    """Largest amount by which the wave exceeds its value at `end`, in LSB at VOUT, at least 0."""
    t, v = window(time, wave, start, end)
    return max(0.0, float(np.max(v) - v[-1]) / LSB)


def bench_wake(time, columns):
    vout = column(columns, "v(vout)")
    figures = {}
    worst = 0.0
    highest = 0.0
    for index, case in enumerate(stimulus.wake().reads):
        release = stimulus.edge_time(case["release"])
        end = at_cycle(case["end"])
        seconds = settle_time(time, vout, release, end, LSB)
        figures[f"t{index + 1}_us"] = seconds * 1e6
        figures[f"overshoot{index + 1}_lsb"] = overshoot(time, vout, release, end)
        highest = max(highest, figures[f"overshoot{index + 1}_lsb"])
        # the wake row is timed from a power-down release
        if case["case"] != "power-up":
            worst = max(worst, seconds)
    figures["t_us"] = worst * 1e6
    figures["overshoot_lsb"] = highest
    return figures


def band_excursion(t, v, low, high):
    """How far the wave leaves [low, high], in LSB at VOUT, at least 0."""
    return max(0.0, float(np.max(v)) - high, low - float(np.min(v))) / LSB


def band_figures(time, vout, cases):
    """Excursion of VOUT outside each update case's band, and the largest, in LSB at VOUT."""
    if not cases:
        raise MeasureError("no update case to judge")
    before = [value_at(time, vout, at_cycle(case["strobes"][0])) for case in cases]
    after = [value_at(time, vout, at_cycle(case["end"])) for case in cases]

    # Codes written inside a stream never settle, so their levels come from the line through
    # the first case's starting level (code 0) and every settled level.
    codes = [0] + [case["codes"][-1] for case in cases]
    line = np.polyfit(codes, [before[0]] + after, 1)

    figures = {}
    worst = 0.0
    for index, case in enumerate(cases):
        levels = [before[index], after[index]] + [float(np.polyval(line, code))
                                                  for code in case["codes"][:-1]]
        low, high = min(levels) - 2 * LSB, max(levels) + 2 * LSB
        t, v = window(time, vout, at_cycle(case["strobes"][0]), at_cycle(case["end"]))
        figures[f"band{index + 1}_lsb"] = band_excursion(t, v, low, high)
        worst = max(worst, figures[f"band{index + 1}_lsb"])
    figures["band_lsb"] = worst
    return figures


def bench_current(time, columns):
    # vibias sits in series with the IBIAS pin, so its current flows into the IP, not out of a source
    supplies = {"vdda": column(columns, "i(vdda)"), "vddd": column(columns, "i(vddd)"),
                "vrefh": column(columns, "i(vrefh)"), "vrefl": column(columns, "i(vrefl)"),
                "ibias": -column(columns, "i(vibias)")}
    figures = {}
    for read in stimulus.current().reads:
        start, end = stimulus.edge_time(read["start"]), stimulus.edge_time(read["end"])
        # sources deliver current out of their + node, which ngspice reports as negative
        drawn = {name: -average(time, wave, start, end) for name, wave in supplies.items()}
        # the low reference may sink the string's current: count only what sources deliver
        total = sum(max(value, 0.0) for value in drawn.values())
        figures[f"{read['mode']}_ua"] = total * 1e6
        figures[f"{read['mode']}_vddd_ua"] = drawn["vddd"] * 1e6
    return figures


def fine_part():
    """The locked parameter part of the fine and agree rows, which run one part at a time."""
    text = os.environ.get("SIGNOFF_PART")
    if text is None:
        raise MeasureError("SIGNOFF_PART is not set: this bench runs one part at a time")
    try:
        return int(float(text))
    except ValueError:
        raise MeasureError(f"SIGNOFF_PART is {text!r}, not a part number") from None


def bench_fine(time, columns):
    try:
        schedule = stimulus.fine(fine_part())
    except ValueError as error:
        raise MeasureError(str(error)) from None
    held = column(columns, "v(xdut.h)")
    volts = [value_at(time, held, at_cycle(read["cycle"])) for read in schedule.reads]
    return {"err_lsb": fine_error(schedule.reads, volts, LSB_CAP)}


BENCHES = {"func": bench_func, "settle": bench_settle, "hold": bench_hold,
           "hold_m0": lambda time, columns: bench_hold(time, columns, "hold_m0"),
           "hold_m3": lambda time, columns: bench_hold(time, columns, "hold_m3"),
           "wake": bench_wake, "current": bench_current, "fine": bench_fine}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        time, columns = load(pathlib.Path(args.dir) / f"{args.bench}.dat")
        figures = BENCHES[args.bench](time, columns)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
