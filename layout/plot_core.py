#!/usr/bin/env python3
"""Plot of the drawn core, layer by layer, for the documents."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# lowest first, as (GDS layer, datatype): colour, opacity, name
LAYERS = [
    ((64, 20), "#c8e6c9", 0.5, "nwell"),
    ((65, 20), "#2e7d32", 0.8, "diff"),
    ((65, 44), "#8d6e63", 0.8, "tap"),
    ((66, 20), "#d32f2f", 0.6, "poly"),
    ((67, 20), "#7b1fa2", 0.25, "li"),
    ((68, 20), "#1565c0", 0.35, "met1"),
    ((69, 20), "#ef6c00", 0.35, "met2"),
    ((70, 20), "#00897b", 0.3, "met3"),
    ((89, 44), "#5d4037", 0.25, "capm"),
    ((71, 20), "#fbc02d", 0.2, "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="etaclamp_core")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="part of the cell to show, in um")
    args = parser.parse_args(argv)

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        parser.error(f"{args.gds} has no cell {args.cell}")
    polygons = cells[args.cell].get_polygons()
    if not polygons:
        parser.error(f"{args.cell} is empty")

    figure, axes = plt.subplots(figsize=(7, 6))
    for key, colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=name))
    (x0, y0), (x1, y1) = cells[args.cell].bounding_box()
    if args.window:
        x0, y0, x1, y1 = args.window
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
