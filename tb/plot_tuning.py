#!/usr/bin/env python3
"""Plot of the dco tuning table: frequency against coarse code, every band."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tuning import FINE_HIGH, FINE_LOW, MeasureError, read_tuning  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tuning.txt written by the dco bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="dco tuning, tt, schematic")
    args = parser.parse_args()

    try:
        tuning = read_tuning(args.table)
    except MeasureError as error:
        raise SystemExit(f"plot_tuning: {error}")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(3.2, 4.8, color="0.9", label="locked output")
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for band in sorted({key[0] for key in tuning}):
        for fine, style in ((FINE_LOW, "o-"), (FINE_HIGH, "s--")):
            points = sorted((coarse, value) for (b, coarse, f), value in tuning.items() if b == band and f == fine)
            if not points:
                continue
            codes, values = zip(*points)
            label = f"band {band}" if fine == FINE_LOW else None
            axes.plot(codes, values, style, markersize=3, linewidth=1, color=colours[band % 4], label=label)
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([1, 1.5, 2, 3, 4, 5, 6, 8, 10, 15])
    axes.set_xlabel("coarse code (fine 1 solid, fine 13 dashed)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 127)
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
