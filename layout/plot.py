import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order and colours, lowest layer first
LAYERS = [
    ((64, 20), "nwell", "#d9d2b0", 1.0),
    ((65, 20), "diff", "#7fbf7f", 1.0),
    ((65, 44), "tap", "#4f8f4f", 1.0),
    ((86, 20), "rpm", "#f2c6de", 0.6),
    ((66, 20), "poly", "#d04040", 0.9),
    ((67, 20), "li", "#8080ff", 0.5),
    ((68, 20), "met1", "#3070c0", 0.45),
    ((69, 20), "met2", "#c08030", 0.5),
    ((70, 20), "met3", "#a040c0", 0.45),
    ((89, 44), "capm", "#404040", 0.35),
    ((71, 20), "met4", "#30a0a0", 0.3),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/nelda_core.gds", type=pathlib.Path)
    parser.add_argument("--out", default="doc/layout.png", type=pathlib.Path)
    arguments = parser.parse_args()

    library = gdstk.read_gds(str(arguments.gds))
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="bottom", rotation=90,
                      xytext=(0, 6), textcoords="offset points")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um, drawn from "
                   f"{arguments.gds} by layout/plot.py", fontsize=8, pad=24)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
