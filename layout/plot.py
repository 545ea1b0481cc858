#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot.py  PNG of a drawn block from its GDS
#------------------------------------------------------------------------------
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, drawn bottom to top
LAYERS = [
    ((31, 0),  "#c8c8c8", 0.35, "NWell"),
    ((1, 0),   "#2e8b57", 0.55, "Activ"),
    ((5, 0),   "#d62728", 0.70, "GatPoly"),
    ((128, 0), "#8c564b", 0.55, "PolyRes"),
    ((8, 0),   "#1f77b4", 0.45, "Metal1"),
    ((10, 0),  "#9467bd", 0.40, "Metal2"),
    ((30, 0),  "#17becf", 0.45, "Metal3"),
    ((50, 0),  "#e377c2", 0.40, "Metal4"),
    ((67, 0),  "#bcbd22", 0.30, "Metal5"),
    ((36, 0),  "#ff7f0e", 0.35, "MIM"),
    ((126, 0), "#7f7f7f", 0.25, "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = [c for c in library.top_level() if args.cell in (None, c.name)][0]
    figure, axes = plt.subplots(figsize=(6.4, 8.0), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([p.points for p in polygons], facecolors=colour,
                                    edgecolors="none", alpha=alpha, label=name)
        axes.add_collection(collection)
    for text in top.get_labels(depth=0):
        axes.text(text.origin[0], text.origin[1], text.text, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
