# Core layout picture
#
# Generates doc/core_layout.png from build/gds/core.gds (run "make gds" first).

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Layers drawn, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#c8e6c9", 0.5, "NWell"),
    ((1, 0), "#2e7d32", 0.6, "Activ"),
    ((5, 0), "#d32f2f", 0.7, "GatPoly"),
    ((128, 0), "#f48fb1", 0.7, "PolyRes"),
    ((8, 0), "#1565c0", 0.45, "Metal1"),
    ((10, 0), "#8e24aa", 0.45, "Metal2"),
    ((30, 0), "#ef6c00", 0.45, "Metal3"),
    ((50, 0), "#455a64", 0.35, "Metal4"),
]


def main():
    source = ROOT / "build" / "gds" / "core.gds"
    target = ROOT / "doc" / "core_layout.png"
    print(f"plot: reading {source}")
    cell = gdstk.read_gds(str(source))["core"]
    (x0, y0), (x1, y1) = cell.bounding_box()
    # Eight inches of height, and the width that keeps the block's aspect with room for the legend
    figure, axes = plt.subplots(figsize=(8 * (x1 - x0) / (y1 - y0) + 1.5, 8), dpi=110)

    # Flatten once, then draw each layer
    polygons = cell.get_polygons()
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"tidysine core, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target, dpi=110, bbox_inches="tight")
    print(f"plot: wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
