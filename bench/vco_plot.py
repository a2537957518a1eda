#!/usr/bin/env python3
"""Make doc/vco_tuning.png from the tables that bench/vco.sp writes (vco_table.txt).

Each table is given as CORNER=PATH, and the panel of that corner shows the 16 bands
at the trim that its own search picked.
"""
import argparse
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = defaultdict(list)
    trims = set()
    with open(path) as table:
        header = table.readline().split()
        if header != ["trim", "band", "vctrl_v", "f_ghz", "p_mw"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(table, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
            trim, band = int(float(fields[0])), int(float(fields[1]))
            vctrl, freq = float(fields[2]), float(fields[3])
            trims.add(trim)
            curves[band].append((vctrl, freq))
    if len(trims) != 1 or sorted(curves) != list(range(16)):
        raise ValueError(f"{path}: needs all 16 bands at one trim")
    return trims.pop(), curves


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("tables", nargs="+", metavar="CORNER=PATH")
    parser.add_argument("-o", "--output", default="doc/vco_tuning.png")
    args = parser.parse_args()

    panels = []
    for item in args.tables:
        corner, separator, path = item.partition("=")
        if not separator:
            sys.exit(f"expected CORNER=PATH, got {item}")
        panels.append((corner, *read_table(path)))

    figure, axes_row = plt.subplots(1, len(panels), figsize=(2.6 * len(panels), 3.0), dpi=80,
                                    sharey=True, squeeze=False)
    colors = plt.cm.viridis([band / 15 for band in range(16)])
    for axes, (corner, trim, curves) in zip(axes_row[0], panels):
        for band in range(16):
            points = sorted(curves[band])
            axes.plot([p[0] for p in points], [p[1] for p in points], color=colors[band],
                      marker=".", markersize=3, linewidth=0.8)

        # range limits
        axes.axhline(1.6, color="grey", linestyle="--", linewidth=0.7)
        axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.7)
        axes.set_title(f"{corner}, trim {trim}", fontsize=8)
        axes.set_xlabel("Vctrl (V)", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(True, linewidth=0.3)
    axes_row[0][0].set_ylabel("frequency (GHz)", fontsize=7)
    figure.suptitle("bands 0 (bottom) to 15 at the picked trim, schematic, bench vco by signoff sim", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
