#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import numpy as np

BEGIN = "<!-- model-mc begin -->"
END = "<!-- model-mc end -->"


def collect(runs, corner):
    folders = sorted(runs.glob(f"spec/model/{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"no samples of the model bench at {corner} under {runs}")
    dnl, inl = [], []
    for folder in folders:
        data = folder / "linearity.npz"
        if not data.exists():
            sys.exit(f"{folder} has no linearity.npz: that sample did not finish")
        arrays = np.load(data)
        dnl.append(arrays["dnl"])
        inl.append(arrays["inl"])
    return np.array(dnl), np.array(inl)


def nominal(runs, corner):
    data = runs / "spec" / "model" / corner / "linearity.npz"
    if not data.exists():
        return None
    arrays = np.load(data)
    return arrays["dnl"], arrays["inl"]


def table(dnl, inl, corner, source):
    worst_dnl = np.max(np.abs(dnl), axis=1)
    worst_inl = np.max(np.abs(inl), axis=1)
    lines = [BEGIN,
             f"Mismatch run of the model bench at {corner}, {len(dnl)} samples ({source}).",
             "",
             "| Figure | Mean | Sigma | Mean + 3 sigma | Largest sample |",
             "|---|---|---|---|---|"]
    for name, values in (("dnl_lsb", worst_dnl), ("inl_lsb", worst_inl)):
        mean, sigma = values.mean(), values.std(ddof=1)
        lines.append(f"| {name} | {mean:.3f} | {sigma:.3f} | {mean + 3 * sigma:.3f} | {values.max():.3f} |")
    lines += ["", f"`doc/model_mc.png` shows DNL and INL over all codes for the same run.", END]
    return "\n".join(lines)


def plot(dnl, inl, center, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(9, 6), sharex=True)
    for axis, values, middle, name in ((axes[0], dnl, center[0] if center else None, "DNL"),
                                       (axes[1], inl, center[1] if center else None, "INL")):
        codes = np.arange(values.shape[1])
        mean, sigma = values.mean(axis=0), values.std(axis=0, ddof=1)
        axis.fill_between(codes, mean - 3 * sigma, mean + 3 * sigma, color="tab:blue", alpha=0.3,
                          label="mean +/- 3 sigma")
        axis.plot(codes, middle if middle is not None else mean, color="tab:blue", linewidth=0.6,
                  label="nominal" if middle is not None else "mean")
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Katri model at {corner}, {len(dnl)} mismatch samples")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--nominal", type=pathlib.Path, help="run folder of the nominal model bench")
    parser.add_argument("--source", default="work tree")
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc/model.md"))
    parser.add_argument("--png", type=pathlib.Path, default=pathlib.Path("doc/model_mc.png"))
    args = parser.parse_args()

    dnl, inl = collect(args.runs, args.corner)
    center = nominal(args.nominal, args.corner) if args.nominal else None
    text = args.doc.read_text()
    block = table(dnl, inl, args.corner, args.source)
    if BEGIN in text and END in text:
        text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    else:
        text = text.rstrip("\n") + "\n\n## Mismatch\n\n" + block + "\n"
    args.doc.write_text(text)
    plot(dnl, inl, center, args.corner, args.png)


if __name__ == "__main__":
    main()
