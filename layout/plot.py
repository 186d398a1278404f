"""A small PNG of a drawn cell, from its GDS."""
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up: (layer, datatype), colour, opacity
LAYERS = [((64, 20), "#d8d0a8", 0.5), ((65, 20), "#3a9a3a", 0.8), ((65, 44), "#7fbf7f", 0.8),
          ((66, 20), "#c0392b", 0.8), ((86, 20), "#e59866", 0.3), ((67, 20), "#8e44ad", 0.35),
          ((68, 20), "#2e86c1", 0.35), ((69, 20), "#d4ac0d", 0.35), ((70, 20), "#17a589", 0.3),
          ((89, 44), "#7f8c8d", 0.4), ((71, 20), "#cb4335", 0.25)]
NAMES = {(64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (86, 20): "rpm",
         (67, 20): "li", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (89, 44): "capm",
         (71, 20): "met4"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    top = gdstk.read_gds(str(args.gds)).top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    scale = 6.0 / max(x1 - x0, y1 - y0)
    figure, axes = pyplot.subplots(figsize=(max((x1 - x0) * scale, 2.5) + 1.2, max((y1 - y0) * scale, 2.5)), dpi=110)
    for key, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=NAMES[key]))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.set_title(args.title or top.name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
