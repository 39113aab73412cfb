"""Fine steps of the core-level chain's conversion windows against a quarter coarse step, for one part."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402
import windows  # noqa: E402
from measure import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--read-only", action="store_true",
                        help="read the window files of an earlier run in --dir")
    args = parser.parse_args(argv)
    directory = pathlib.Path(args.dir).resolve()
    try:
        part = measure.fine_part()
        if not args.read_only:
            windows.simulate(part, directory)
        volts = windows.held_levels(part, directory)
        windows.write_levels(directory, part, volts)
        reads = stimulus.fine(part).reads
        levels = windows.levels_by_coarse(part, volts)
        errors = measure.fine_steps(reads, volts, measure.LSB_CAP)
        worst = windows.fine_error(part, volts)
    except MeasureError as error:
        print(f"fine: {error}", file=sys.stderr)
        return 1

    print("coarse  m  held (V)   step against a quarter (LSB)")
    for coarse, five in levels.items():
        for m, volt in enumerate(five):
            error = f"{errors[coarse][m - 1]:+9.4f}" if m else ""
            print(f"{coarse:6d}  {m}  {volt:.6f}  {error}")
    print(f"err_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
