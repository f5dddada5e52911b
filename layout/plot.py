# SADIE core layout plot

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "sadie_core.gds"
PICTURE = ROOT / "doc" / "layout.png"

# drawn layers from the bottom up
STYLE = [
    ((64, 20), "nwell", "#d8d0f0"),
    ((65, 20), "diff", "#5fb35f"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#d64541"),
    ((67, 20), "li1", "#9b59b6"),
    ((68, 20), "met1", "#3b73c4"),
    ((69, 20), "met2", "#e08a1e"),
    ((70, 20), "met3", "#7f8c8d"),
    ((89, 44), "capm", "#c0a060"),
    ((71, 20), "met4", "#16a085"),
]


def main():
    print(f"reading {LAYOUT.relative_to(ROOT)}")
    cell = gdstk.read_gds(LAYOUT).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    width = 9.0
    figure, axes = plt.subplots(figsize=(width, width * (y_high - y_low) / (x_high - x_low) + 0.4))
    for key, name, colour in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))

    # name the ports at the bottom edge
    for label in cell.labels:
        axes.annotate(label.text, label.origin, xytext=(0, -4), textcoords="offset points",
                      rotation=90, ha="center", va="top", fontsize=4.5)

    axes.set_xlim(x_low - 2, x_high + 2)
    axes.set_ylim(y_low - 16, y_high + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"sadie_core, {x_high - x_low:.1f} x {y_high - y_low:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PICTURE, dpi=150)
    print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
