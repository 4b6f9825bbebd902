#!/usr/bin/env python3
"""Picture of the drawn core"""
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# layers drawn, bottom first, with their colour and opacity
LAYERS = [
    ((65, 44), "tap", "#b8860b", 0.6),
    ((65, 20), "diffusion", "#2e8b57", 0.5),
    ((75, 20), "thick oxide", "#ffd700", 0.12),
    ((66, 20), "poly", "#d62728", 0.6),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#e377c2", 0.35),
    ((70, 20), "met3", "#17becf", 0.35),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "lograd_core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout_core.png")
    options = parser.parse_args()
    if not options.gds.is_file():
        sys.exit(f"plot_layout: {options.gds} does not exist; run make gds first")

    cell = gdstk.read_gds(options.gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(10, 3.2), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            sys.exit(f"plot_layout: no shapes on {name} ({layer}/{datatype})")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=name))
    for label in cell.labels:
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"lograd_core, {x1 - x0:.1f} um x {y1 - y0:.1f} um (drawn by scripts/draw_core.py)",
                   fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=len(LAYERS), fontsize=7,
                frameon=False)
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"plot_layout: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
