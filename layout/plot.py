#!/usr/bin/env python3
"""Generated picture of the core layout: draws the GDS that layout/core.py writes, with matplotlib."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS, BOTTOM TO TOP: (layer, datatype), colour, opacity
STYLE = [
    ((65, 44), "#b8860b", 0.5),   # tap
    ((65, 20), "#2e8b57", 0.6),   # diff
    ((66, 20), "#d62728", 0.6),   # poly
    ((67, 20), "#9467bd", 0.35),  # li
    ((68, 20), "#1f77b4", 0.35),  # met1
    ((69, 20), "#e377c2", 0.35),  # met2
    ((70, 20), "#17becf", 0.30),  # met3
    ((89, 44), "#8c564b", 0.35),  # capm
    ((71, 20), "#bcbd22", 0.25),  # met4
]
NAMES = ["tap", "diff", "poly", "li", "met1", "met2", "met3", "capm", "met4"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="sasilo_core")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(cell for cell in library.cells if cell.name == args.cell)
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(7, 7.5), dpi=110)
    for ((layer, datatype), colour, alpha), name in zip(STYLE, NAMES):
        points = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
