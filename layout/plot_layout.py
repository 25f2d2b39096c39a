# Generates doc/vouris_gm2_layout.png from the polygons of build/gds/vouris_gm2.gds.
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawing order, bottom first: layer, datatype, colour, opacity
LAYERS = [
    (64, 20, "#c8e6c9", 0.5),   # nwell
    (65, 20, "#43a047", 0.8),   # diff
    (65, 44, "#1b5e20", 0.8),   # tap
    (66, 20, "#e53935", 0.8),   # poly
    (67, 20, "#8e24aa", 0.35),  # li1
    (68, 20, "#1e88e5", 0.45),  # met1
    (69, 20, "#fb8c00", 0.4),   # met2
    (70, 20, "#6d4c41", 0.35),  # met3
    (89, 44, "#fdd835", 0.5),   # capm
    (71, 20, "#00acc1", 0.35),  # met4
]


def main(source, target):
    library = gdstk.read_gds(source)
    cell = next(c for c in library.top_level() if c.name == "vouris_gm2")
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0 + 4) / (x1 - x0 + 4) + 0.6), dpi=150)
    for layer, datatype, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=4, color="black", ha="right", va="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("vouris_gm2", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/vouris_gm2.gds", "doc/vouris_gm2_layout.png")))
