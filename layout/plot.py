# ------------------------------------------------------------------------------
# plot.py   Generator of the committed layout plots in doc/
# ------------------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PatchCollection
from matplotlib.patches import Polygon

# layer, colour and opacity, from the bottom up
STACK = [
    ((64, 20), "#b8d8b0", 0.5, "nwell"),
    ((65, 20), "#2e9d3a", 0.8, "diff"),
    ((65, 44), "#7a5c1e", 0.8, "tap"),
    ((66, 20), "#d2232a", 0.8, "poly"),
    ((67, 20), "#6c3fa0", 0.5, "li"),
    ((68, 20), "#2a6fdb", 0.5, "met1"),
    ((69, 20), "#e0a800", 0.4, "met2"),
    ((68, 44), "#111111", 0.9, "via"),
]
CELLS = ["ilivet_bias", "ilivet_sense", "ilivet_follower"]


def plot(cell_name, gds, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    figure, axes = plt.subplots(figsize=(9, 6), dpi=90)

    for (layer, datatype), colour, alpha, name in STACK:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        patches = [Polygon([(pt.x * layout.dbu, pt.y * layout.dbu) for pt in poly.each_point_hull()])
                   for poly in region.each()]
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)

    box = cell.dbbox()
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(cell_name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    gds_folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name in CELLS:
        plot(name, f"{gds_folder}/{name}.gds", f"doc/layout_{name}.png")


if __name__ == "__main__":
    main()
