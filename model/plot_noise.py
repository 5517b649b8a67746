#!/usr/bin/env python3
"""Plot the output phase noise by source from the JSON of the model bench."""

import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND = (100e3, 100e6)


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    for key in ("f_hz", "sources", "total", "title"):
        if key not in data:
            raise ValueError(f"{path}: no {key!r}")
    if not isinstance(data["sources"], dict) or not data["sources"]:
        raise ValueError(f"{path}: sources must map names to curves")

    f = np.asarray(data["f_hz"], dtype=float)
    curves = {name: np.asarray(values, dtype=float) for name, values in data["sources"].items()}
    curves["total"] = np.asarray(data["total"], dtype=float)
    if f.ndim != 1 or len(f) < 2 or np.any(f <= 0):
        raise ValueError(f"{path}: f_hz must hold at least two positive frequencies")
    for name, values in curves.items():
        if values.shape != f.shape:
            raise ValueError(f"{path}: {name} has {values.size} points, f_hz has {f.size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {name} holds a value that is not finite")
    if f.min() > BAND[0] or f.max() < BAND[1]:
        raise ValueError(f"{path}: f_hz does not cover 100 kHz to 100 MHz")
    return f, curves, str(data["title"])


def plot(f, curves, title, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=120)
    for name, values in curves.items():
        if name == "total":
            axes.semilogx(f, values, color="black", linewidth=1.8, label="total")
        else:
            axes.semilogx(f, values, linewidth=1.0, label=name)

    inside = (f >= BAND[0]) & (f <= BAND[1])
    top = max(values[inside].max() for values in curves.values())
    axes.set_xlim(*BAND)
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="JSON of the model bench")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()
    try:
        f, curves, title = load(args.data)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_noise: {error}")
    plot(f, curves, title, args.output)


if __name__ == "__main__":
    main()
