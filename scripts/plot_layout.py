#!/usr/bin/env python3
"""Picture of the drawn ota_core with its matched groups marked."""
import argparse
import json
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

LAYERS = [
    ((31, 0), "NWell", "#e8e0c0"),
    ((1, 0), "Activ", "#58b858"),
    ((5, 0), "GatPoly", "#d04040"),
    ((8, 0), "Metal1", "#4070d0"),
    ((10, 0), "Metal2", "#b070d0"),
    ((30, 0), "Metal3", "#e0a030"),
    ((50, 0), "Metal4", "#30a0a0"),
    ((36, 0), "MIM", "#909090"),
]


def draw(axes, top, groups):
    for (layer, datatype), name, colour in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype, depth=None)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45, label=name))

    # matched groups, device A and B shaded apart, dummies hatched
    for label, entry in groups.items():
        x0, y0, x1, y1 = entry["box"]
        axes.add_patch(Rectangle((x0 - 0.5, y0 - 0.5), x1 - x0 + 1, y1 - y0 + 1, fill=False,
                                 edgecolor="black", linewidth=1.0))
        first = label.split("/")[0]
        for name, ux0, uy0, ux1, uy1 in entry["units"]:
            if name == "dummy":
                style = {"fill": False, "hatch": "////", "edgecolor": "grey", "linewidth": 0}
            else:
                style = {"facecolor": "#202020" if name == first else "#f0f0f0", "alpha": 0.35,
                         "edgecolor": "none"}
            axes.add_patch(Rectangle((ux0, uy0), ux1 - ux0, uy1 - uy0, **style))
        text = label.replace("X", "").replace("/", " / ")
        axes.text(x1 + 1.5, (y0 + y1) / 2, text, fontsize=6, va="center")
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("groups", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    library = gdstk.read_gds(str(args.gds))
    tops = [cell for cell in library.top_level() if cell.name == "ota_core"]
    if not tops:
        print(f"{args.gds}: no cell ota_core", file=sys.stderr)
        return 1
    top = tops[0]
    groups = json.loads(args.groups.read_text())

    figure, (axes, zoom) = plt.subplots(1, 2, figsize=(10, 6.5), dpi=110, width_ratios=[3, 2])
    for panel in (axes, zoom):
        draw(panel, top, groups)

    (bx0, by0), (bx1, by1) = top.bounding_box()
    axes.set_xlim(bx0 - 2, bx1 + 30)
    axes.set_ylim(by0 - 2, by1 + 2)
    axes.set_title("ota_core as drawn: groups boxed, first device dark, dummies hatched", fontsize=8)
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)

    # the input pair up close
    tin = next((entry for label, entry in groups.items() if "Tin" in label), None)
    if tin is None:
        print(f"{args.groups}: no input pair group", file=sys.stderr)
        return 1
    x0, y0, x1, y1 = tin["box"]
    zoom.set_xlim(x0 - 3, x1 + 3)
    zoom.set_ylim(y0 - 3, y1 + 3)
    zoom.set_title("input pair: Tinp dark, Tinn light", fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
