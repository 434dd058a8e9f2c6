"""Layout picture of lo_core (python3 doc/plots/layout_plot.py [GDS] [PNG])."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

root = Path(__file__).resolve().parents[2]

# drawing order and colours, lower layers first
LAYERS = [
    ((64, 20), "#d9ecd0", "nwell"), ((65, 20), "#3f9f3f", "diff"), ((65, 44), "#7a5f2a", "tap"),
    ((66, 20), "#d04040", "poly"), ((66, 13), "#ff9090", "poly resistor"),
    ((67, 20), "#9a7ac8", None), ((68, 20), "#4878d0", "met1"), ((69, 20), "#e0a030", "met2"),
    ((70, 20), "#30a0a0", "met3"), ((71, 20), "#a03070", "met4"), ((89, 44), "#603060", None),
]


def top_cell(gds):
    if not Path(gds).is_file():
        raise LookupError(f"no layout {gds} (make gds)")
    library = gdstk.read_gds(str(gds))
    top = next((cell for cell in library.top_level() if cell.name == "lo_core"), None)
    if top is None:
        raise LookupError(f"{gds} has no top cell lo_core")
    return top


def draw(gds, png, note=None):
    top = top_cell(gds)
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(7.5, 1.0 + 6.0 * (y1 - y0) / (x1 - x0)))
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        alpha = 0.35 if layer in (70, 71, 89) else 0.8
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    title = f"lo_core, {x1 - x0:.1f} x {y1 - y0:.1f} um"
    if note:
        axes.set_title(f"{title}\n{note}", fontsize=9)
    else:
        axes.set_title(title)
    handles = [h for h in axes.collections if not h.get_label().startswith("_")]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110, bbox_inches="tight")
    plt.close(figure)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/gds/lo_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/plots/lo_core_layout.png"
    draw(gds, png)


if __name__ == "__main__":
    main()
