# Clock core layout plot
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Layers drawn, bottom first: (layer, datatype), colour, label
LAYERS = [
    ((31, 0), "#e8e0b0", "NWell"),
    ((1, 0), "#5a9c4a", "Activ"),
    ((5, 0), "#c0392b", "GatPoly"),
    ((8, 0), "#3d6fb6", "Metal1"),
    ((10, 0), "#c77dd1", "Metal2"),
    ((30, 0), "#e08a2e", "Metal3"),
]

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/clock_core.gds")
parser.add_argument("--out", default="doc/clock_core_layout.png")
parser.add_argument("--cell", default="clock_core")
args = parser.parse_args()

# Flatten the top cell
library = gdstk.read_gds(args.gds)
top = next(cell for cell in library.cells if cell.name == args.cell)
flat = top.copy(args.cell + "_flat").flatten()
print(f"plot_layout: {len(flat.polygons)} polygons in {args.cell}")

# Draw each layer over the last
figure, axes = plt.subplots(figsize=(7.5, 9))
for (layer, datatype), colour, label in LAYERS:
    shapes = [polygon.points for polygon in flat.polygons
              if polygon.layer == layer and polygon.datatype == datatype]
    axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                       alpha=0.55 if layer in (10, 30) else 0.9, label=label))

# Port names
for label in top.labels:
    axes.annotate(label.text, label.origin, fontsize=6, color="black", ha="center", va="bottom")

(x0, y0), (x1, y1) = flat.bounding_box()
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 6)
axes.set_aspect("equal")
axes.set_xlabel("x, um")
axes.set_ylabel("y, um")
axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
axes.legend(loc="lower right", fontsize=7, framealpha=0.9)
figure.tight_layout()
Path(args.out).parent.mkdir(parents=True, exist_ok=True)
figure.savefig(args.out, dpi=110)
print(f"plot_layout: wrote {args.out}")
