"""Curves of the datasheet, from the waveforms of one signoff run of katri.toml."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402
import windows  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (7, 3.2)


def waveform(spec, bench, run):
    path = spec / bench / run / f"{bench}.dat"
    return measure.load(path)


def limits(axis, value):
    axis.axhline(value, color="k", linewidth=0.6, linestyle="--")
    axis.axhline(-value, color="k", linewidth=0.6, linestyle="--")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# FINE STEPS

def fine_levels(spec, corner, part):
    """Held levels of one fine run, from the table that benches/fine.py leaves in its folder."""
    # signoff run names the folder by the row's part (tt_part_2), signoff sim by the number it
    # parsed from --at (tt_part_2.0)
    for name in (f"{corner}_part_{part}", f"{corner}_part_{part}.0"):
        path = spec / "fine" / name / windows.LEVELS
        if path.is_file():
            return windows.read_levels(path, part)
    raise measure.MeasureError(f"no {windows.LEVELS} of fine at {corner}, part {part}, under "
                               f"{spec / 'fine'}")


def plot_fine(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        for part in range(1, stimulus.FINE_PARTS + 1):
            volts = fine_levels(spec, corner, part)
            steps = measure.fine_steps(stimulus.fine(part).reads, volts, measure.LSB_CAP)
            for coarse, errors in steps.items():
                x = coarse + np.linspace(-0.3, 0.3, 4) + (index - 1.5) * 0.9
                axis.plot(x, errors, "o", markersize=2.5, color=f"C{index}",
                          label=corner if (part, coarse) == (1, min(steps)) else None)
    limits(axis, 0.35)
    axis.set_xlabel("coarse code n (steps 4n to 4n+4)")
    axis.set_ylabel("fine step error (LSB)")
    axis.set_title("Fine steps against a quarter coarse step, conversion windows, extracted core",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4)
    save(figure, out / "datasheet_fine.png")


# FULL-SCALE STEP

def plot_step(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    steps = stimulus.settle().reads[:2]
    for index, corner in enumerate(CORNERS):
        time, columns = waveform(spec, "settle", corner)
        vout = measure.column(columns, "v(vout)")
        for step in steps:
            strobe = stimulus.edge_time(step["strobe"])
            t, v = measure.window(time, vout, strobe, measure.at_cycle(step["end"]))
            left.plot((t - strobe) * 1e6, v, color=f"C{index}", linewidth=0.8,
                       label=corner if step is steps[0] else None)
            error = np.abs(v - v[-1]) / measure.LSB
            right.semilogy((t - strobe) * 1e6, np.maximum(error, 1e-3), color=f"C{index}",
                           linewidth=0.8)
    right.axhline(0.5, color="k", linewidth=0.6, linestyle="--")
    right.axvline(2.5, color="k", linewidth=0.6, linestyle=":")
    left.set_xlabel("time from strobe (us)")
    left.set_ylabel("VOUT (V)")
    left.set_title("0 to 1023 and back, 5 pF", fontsize=9)
    right.set_xlabel("time from strobe (us)")
    right.set_ylabel("|VOUT - final| (LSB)")
    right.set_ylim(1e-2, 1e3)
    right.set_title("settling, 0.5 LSB by 2.5 us", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    left.legend(fontsize=7)
    save(figure, out / "datasheet_step.png")


# WAKE-UP

def plot_wake(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    cases = stimulus.wake().reads
    rise, last = cases[1], cases[-1]
    for index, corner in enumerate(CORNERS):
        time, columns = waveform(spec, "wake", corner)
        vout = measure.column(columns, "v(vout)")
        release = stimulus.edge_time(rise["release"])
        t, v = measure.window(time, vout, release - 0.5e-6, measure.at_cycle(rise["end"]))
        left.plot((t - release) * 1e6, v, color=f"C{index}", linewidth=0.8, label=corner)
        release = stimulus.edge_time(last["release"])
        t, v = measure.window(time, vout, release, measure.at_cycle(last["end"]))
        right.plot((t - release) * 1e6, (v - v[-1]) / measure.LSB, color=f"C{index}",
                   linewidth=0.8)
    left.axvline(4.0, color="k", linewidth=0.6, linestyle=":")
    left.set_ylabel("VOUT (V)")
    left.set_title(f"Wake-up to code {rise['code']}", fontsize=9)
    left.legend(fontsize=7)
    right.axhline(2.0, color="k", linewidth=0.6, linestyle="--")
    right.set_ylim(-6, 4)
    right.set_ylabel("VOUT - final (LSB)")
    right.set_title(f"Wake-up to code {last['code']}, {last['case']}", fontsize=9)
    for axis in (left, right):
        axis.set_xlabel("time from power-down release (us)")
        axis.grid(alpha=0.3)
    save(figure, out / "datasheet_wake.png")


# HELD CODE

def plot_hold(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    runs = [("hold", corner) for corner in ("tt", "ss_hot", "ff_hot")]
    runs += [("hold_m0", "ff_hot"), ("hold_m3", "ff_hot")]
    for index, (bench, corner) in enumerate(runs):
        time, columns = waveform(spec, bench, f"{corner}_temp_100")
        vout = measure.column(columns, "v(vout)")
        read = stimulus.hold(bench).reads[0]
        settled = measure.at_cycle(read["settled"])
        reference = measure.value_at(time, vout, settled)
        t, v = measure.window(time, vout, settled, measure.at_cycle(read["end"]))
        code = stimulus.HOLD_CODES[bench]
        axis.plot((t - settled) * 1e6, (v - reference) / measure.LSB, color=f"C{index}",
                  linewidth=0.8, label=f"code {code}, {corner}")
    limits(axis, 0.5)
    axis.set_xlabel("time after the settled read (us)")
    axis.set_ylabel("VOUT - settled (LSB)")
    axis.set_title("Held code across three refresh swaps, 100 C", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_hold.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/katri/spec",
                        help="spec folder of a signoff run of signoff/katri.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    try:
        for plot in (plot_fine, plot_step, plot_wake, plot_hold):
            plot(spec, out)
    except measure.MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
