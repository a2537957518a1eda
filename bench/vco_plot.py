#!/usr/bin/env python3
"""Plot the tuning curves that bench/vco.sp writes (band, vctrl, frequency, power)."""
import argparse
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = defaultdict(list)
    with open(path) as table:
        next(table)
        for line in table:
            fields = line.split()
            if len(fields) < 3:
                continue
            band, vctrl, freq = int(float(fields[0])), float(fields[1]), float(fields[2])
            curves[band].append((vctrl, freq))
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default="vco_table.txt")
    parser.add_argument("-o", "--output", default="doc/vco_tuning.png")
    args = parser.parse_args()

    curves = read_table(args.table)
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    colors = plt.cm.viridis([band / 15 for band in range(16)])
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], color=colors[band],
                  marker=".", linewidth=1.0, label=str(band))

    # range limits of the specification
    axes.axhline(1.6, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring tuning curves, bands 0 to 15")
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=6, title="band", title_fontsize=6, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
