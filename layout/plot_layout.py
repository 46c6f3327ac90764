"""Generates doc/plots/mixer_core_layout.png from build/layout/mixer_core.gds (run `make layout` first)."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "mixer_core.gds"
PNG = ROOT / "doc" / "plots" / "mixer_core_layout.png"

# drawn bottom to top: (layer, name, colour, alpha)
LAYERS = [
    ((31, 0), "NWell", "#9ecae1", 0.35),
    ((14, 0), "pSD", "#fdd0a2", 0.35),
    ((1, 0), "Activ", "#41ab5d", 0.8),
    ((5, 0), "GatPoly", "#cb181d", 0.8),
    ((8, 0), "Metal1", "#4292c6", 0.35),
    ((10, 0), "Metal2", "#807dba", 0.3),
    ((30, 0), "Metal3", "#fe9929", 0.3),
    ((50, 0), "Metal4", "#969696", 0.25),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout")
    cell = gdstk.read_gds(GDS).top_level()[0]
    figure, axes = plt.subplots(figsize=(4.6, 6.4), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.get_labels():
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center",
                  bbox=dict(boxstyle="round,pad=0.15", facecolor="white", edgecolor="none", alpha=0.8))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("mixer_core: quad (bottom), transconductor, bleed pair (top)", fontsize=8)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=6, frameon=False)
    figure.tight_layout()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
