"""Conversion windows of one fine part against the full-length chain on the same stimulus and grid."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agree_stim  # noqa: E402
import measure  # noqa: E402
import windows  # noqa: E402
from measure import LSB_CAP, MeasureError  # noqa: E402

FULL = """
* CONTROLS
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(h)
tran 0.5n {stop:.6e} 0 {largest:g}
rusage time
wrdata full.dat v(h)
.endc
.end
"""


def simulate_full(part, directory):
    (directory / "full.dat").unlink(missing_ok=True)
    drive, vdd = windows.corner_drive()
    waves = windows.control_waves(windows.stimulus_file(part))
    sources = "\n".join(f"vctl_{name} {name}_src 0 pwl({windows.pwl(zip(*wave))})"
                        for name, wave in windows.control_sources(waves, drive, vdd).items())
    deck_path = directory / "full.sp"
    deck_path.write_text(windows.circuit(f"fine part {part} from the end of reset", directory, drive)
                         + FULL.format(sources=sources, stop=agree_stim.stop_time(part),
                                       largest=agree_stim.LARGEST_STEP))
    cpu, text = windows.run_ngspice(deck_path, directory / "full.log")
    print(f"full-length chain: {windows.analysis_time(text, 1):.1f} CPU-s for "
          f"{agree_stim.stop_time(part) * 1e6:.2f} us, {cpu:.1f} CPU-s for the whole process")


def full_levels(part, directory):
    time, columns = measure.load(directory / "full.dat")
    held = measure.column(columns, "v(h)")
    return [measure.value_at(time, held, instant) for _, _, instant in agree_stim.reads(part)]


def steps(levels):
    return {coarse: [(five[m] - five[m - 1]) / LSB_CAP for m in range(1, 5)]
            for coarse, five in levels.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--read-only", action="store_true",
                        help="read the files of an earlier run in --dir")
    args = parser.parse_args(argv)
    directory = pathlib.Path(args.dir).resolve()
    try:
        part = measure.fine_part()
        if not args.read_only:
            windows.simulate(part, directory)
            simulate_full(part, directory)
        cut = windows.held_levels(part, directory)
        full = full_levels(part, directory)
        cut_steps = steps(windows.levels_by_coarse(part, cut))
        full_steps = steps(windows.levels_by_coarse(part, full))
    except MeasureError as error:
        print(f"windows_check: {error}", file=sys.stderr)
        return 1

    print("coarse  step  windows (LSB)  full (LSB)  difference (LSB)")
    worst = 0.0
    for coarse, four in full_steps.items():
        for index, step in enumerate(four):
            difference = cut_steps[coarse][index] - step
            worst = max(worst, abs(difference))
            print(f"{coarse:6d}  {index}-{index + 1}  {cut_steps[coarse][index]:13.4f}  {step:10.4f}"
                  f"  {difference:+16.4f}")
    print("coarse  m  windows (V)  full (V)  difference (uV)")
    for (coarse, m, _), level, reference in zip(agree_stim.reads(part), cut, full):
        print(f"{coarse:6d}  {m}  {level:.6f}  {reference:.6f}  {(level - reference) * 1e6:+8.1f}")
    print(f"windows_err_lsb = {windows.fine_error(part, cut):.6g}")
    print(f"full_err_lsb = {windows.fine_error(part, full):.6g}")
    print(f"diff_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
