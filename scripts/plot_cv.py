#!/usr/bin/python3
"""C(V) plots: one per pin, every corner of the given cv.csv files on it."""

import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["corner", "temperature_c", "extrapolated", "pin", "branch", "bias_v", "capacitance_f"]
BRANCHES = ("rising", "falling")


def read_curves(paths):
    """pin -> corner -> [temperature, extrapolated, {branch: [(bias, capacitance)]}]"""
    curves = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise SystemExit(f"plot_cv: {path} has columns {header}, expected {COLUMNS}")
            for number, row in enumerate(reader, start=2):
                if len(row) != len(COLUMNS):
                    raise SystemExit(f"plot_cv: {path} line {number} has {len(row)} fields")
                corner, temperature, extrapolated, pin, branch, bias, capacitance = row
                try:
                    values = float(temperature), float(bias), float(capacitance)
                except ValueError:
                    raise SystemExit(f"plot_cv: {path} line {number} is not numeric: {row}")
                if not all(math.isfinite(value) for value in values):
                    raise SystemExit(f"plot_cv: {path} line {number} is not finite: {row}")
                if extrapolated not in ("0", "1"):
                    raise SystemExit(f"plot_cv: {path} line {number}: extrapolated is '{extrapolated}'")
                if branch not in BRANCHES:
                    raise SystemExit(f"plot_cv: {path} line {number}: branch is '{branch}'")
                entry = curves.setdefault(pin, {}).setdefault(corner, [values[0], extrapolated == "1", {}])
                entry[2].setdefault(branch, []).append((values[1], values[2]))
    if not curves:
        raise SystemExit("plot_cv: no C(V) point in " + ", ".join(paths))
    return curves


def file_name(pin):
    return pin.lower().replace("[", "_").replace("]", "_") + "_cv.png"


def plot(curves, cell, folder):
    os.makedirs(folder, exist_ok=True)
    written = []
    for pin, corners in sorted(curves.items()):
        figure, axes = plt.subplots(figsize=(6.4, 4.2))
        # coldest first, so that the legend reads in temperature order; one
        # colour a corner, the falling branch dashed
        for corner, (temperature, extrapolated, branches) in sorted(corners.items(), key=lambda item: item[1][0]):
            colour = None
            for branch in BRANCHES:
                points = sorted(branches.get(branch, []))
                if not points:
                    continue
                label = f"{corner} {branch}" + (" (extrapolated)" if extrapolated else "")
                line, = axes.plot([bias for bias, _ in points], [value * 1e15 for _, value in points],
                                  marker="o", markersize=3, linestyle="-" if branch == "rising" else "--",
                                  color=colour, label=label)
                colour = line.get_color()
        # A window that holds a switching event reads many times the curve
        # around it, so the axis ends a little above most points and those
        # beyond it are drawn at its edge as open triangles.
        values = sorted(value * 1e15 for _, _, branches in corners.values()
                        for points in branches.values() for _, value in points)
        typical = values[int(0.9 * (len(values) - 1))]
        top = typical + 0.25 * (typical - values[0]) + 1e-3
        if values[-1] > top:
            axes.set_ylim(values[0] - 0.05 * (top - values[0]), top)
            for corner, (temperature, extrapolated, branches) in corners.items():
                for points in branches.values():
                    clipped = [bias for bias, value in points if value * 1e15 > top]
                    if clipped:
                        axes.plot(clipped, [top] * len(clipped), marker="^", markersize=7,
                                  markerfacecolor="none", linestyle="none", color="black", clip_on=False)
        axes.set_xlabel(f"{pin} bias (V)")
        axes.set_ylabel("dQ/dV (fF)")
        axes.set_title(f"{cell} {pin}")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize="small")
        figure.tight_layout()
        path = os.path.join(folder, file_name(pin))
        figure.savefig(path, dpi=120)
        plt.close(figure)
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description="Draw C(V) of every pin from cv.csv files.")
    parser.add_argument("csv", nargs="+", help="cv.csv of each corner")
    parser.add_argument("--cell", default="", help="cell name for the titles")
    parser.add_argument("--out", required=True, help="folder for the plots")
    arguments = parser.parse_args()
    for path in arguments.csv:
        if not os.path.isfile(path):
            raise SystemExit(f"plot_cv: {path} is missing")
    for path in plot(read_curves(arguments.csv), arguments.cell, arguments.out):
        print(f"plot_cv: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
