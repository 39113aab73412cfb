"""Plot VOUT of the func bench with the codes it was written."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--title", default="func bench, tt")
    args = parser.parse_args()

    time, columns = measure.load(args.waveform)
    vout = measure.column(columns, "v(vout)")
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    axis.plot(time * 1e6, vout, linewidth=0.8)
    for read in stimulus.func().reads:
        instant = measure.at_cycle(read["cycle"])
        axis.plot(instant * 1e6, measure.value_at(time, vout, instant), "o", markersize=3, color="C1")
        axis.annotate(str(read["code"]), (instant * 1e6, measure.value_at(time, vout, instant)),
                      textcoords="offset points", xytext=(2, 4), fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
