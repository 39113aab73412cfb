"""CPU time of every bench in a signoff run folder, from the ngspice logs of its runs."""
import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def run_seconds(folder):
    """Analysis time of one run: the last cumulative figure of each ngspice log in its folder."""
    total, logs = 0.0, 0
    for log in sorted(folder.glob("*.log")):
        figures = ANALYSIS.findall(log.read_text(errors="replace"))
        if figures:
            total += max(float(figure) for figure in figures)
            logs += 1
    return total, logs


def collect(spec):
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, logs = run_seconds(folder)
            runs.append((folder.name, seconds, logs))
        benches[bench.name] = runs
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a run, e.g. build/signoff/katri/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"cpu_report: no folder {args.spec}", file=sys.stderr)
        return 1
    benches = collect(args.spec)
    if not benches:
        print(f"cpu_report: {args.spec} holds no bench", file=sys.stderr)
        return 1

    print("| Bench | Runs | Runs without an ngspice log | Least (s) | Greatest (s) | Slowest run | Sum (CPU-min) |")
    print("|---|---|---|---|---|---|---|")
    grand = 0.0
    for name, runs in benches.items():
        timed = [(run, seconds) for run, seconds, logs in runs if logs]
        untimed = len(runs) - len(timed)
        if timed:
            seconds = [value for _, value in timed]
            slowest = max(timed, key=lambda item: item[1])[0]
            total = sum(seconds) / 60
            grand += total
            print(f"| {name} | {len(runs)} | {untimed} | {min(seconds):.0f} | {max(seconds):.0f} | {slowest} | {total:.1f} |")
        else:
            print(f"| {name} | {len(runs)} | {untimed} | | | | |")
    print(f"\nngspice analysis time in all: {grand:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
