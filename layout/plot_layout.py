#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : PNG of a drawn cell from its GDS
# ==============================================================================

import argparse
import pathlib

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn from the bottom up (layer, datatype): colour, opacity
LAYERS = {
    (31, 0):  ("#b0d8b0", 0.35),     # NWell
    (1, 0):   ("#3c9c3c", 0.70),     # Activ
    (5, 0):   ("#d03030", 0.80),     # GatPoly
    (128, 0): ("#8050c0", 0.80),     # PolyRes
    (8, 0):   ("#3060d0", 0.45),     # Metal1
    (10, 0):  ("#a0a0a0", 0.60),     # Metal2
    (30, 0):  ("#e05050", 0.80),     # Metal3
    (50, 0):  ("#70c030", 0.90),     # Metal4
    (67, 0):  ("#e0c060", 0.25),     # Metal5
    (36, 0):  ("#c08040", 0.30),     # MIM
    (126, 0): ("#806020", 0.20),     # TopMetal1
}


def main():
    parser = argparse.ArgumentParser(description="Plots a GDS cell, flattened, layer by layer.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default="charge_pump")
    args = parser.parse_args()

    library = gdstk.read_gds(str(args.gds))
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"{args.gds} holds no cell {args.cell}")
    top = cells[args.cell].copy(args.cell + "_flat").flatten()
    (x0, y0), (x1, y1) = top.bounding_box()

    height = 8.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 0.4, height))
    for (layer, datatype), (colour, alpha) in LAYERS.items():
        shapes = [polygon.points for polygon in top.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
