"""Renders build/gds/BLOCK.gds to doc/layout_BLOCK.png (make pictures)."""
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

PICTURE_LIMIT = 200 * 1024

# drawn bottom to top; cuts are left out, so the picture stays small
LAYERS = [
    ("NWell", (31, 0), "#d8c8a8"),
    ("Activ", (1, 0), "#3a9a3a"),
    ("GatPoly", (5, 0), "#c83030"),
    ("rsil", (128, 0), "#e08040"),
    ("Metal1", (8, 0), "#3060c0"),
    ("Metal2", (10, 0), "#b040b0"),
    ("Metal3", (30, 0), "#20a0a0"),
    ("Metal4", (50, 0), "#e0c020"),
    ("Metal5", (67, 0), "#808080"),
    ("MIM", (36, 0), "#a0a020"),
    ("TopMetal1", (126, 0), "#d0a060"),
]


def render(gds, png, title, window=None):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"render: {gds} needs one top cell, has {len(tops)}")
    top = tops[0]
    (x0, y0), (x1, y1) = top.bounding_box() if window is None else (window[:2], window[2:])
    width = x1 - x0
    height = y1 - y0
    scale = 6.0 / max(width, height)
    figure, axes = plt.subplots(figsize=(max(2.5, width * scale) + 0.4, max(2.5, height * scale) + 0.6), dpi=110)
    handles = []
    for name, (layer, datatype), colour in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.55))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{title}, {width:.1f} x {height:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=["rf_stage", "quad", "bias", "if_out", "lo_buffer"])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--window", help="a close-up: x0,y0,x1,y1 in um, one block only")
    parser.add_argument("--name", help="the picture's name in place of layout_BLOCK")
    args = parser.parse_args(argv)
    window = None
    if args.window:
        try:
            window = [float(value) for value in args.window.split(",")]
        except ValueError:
            window = []
        if len(window) != 4 or window[2] <= window[0] or window[3] <= window[1]:
            parser.error(f"--window {args.window}: needs x0,y0,x1,y1 with x1 > x0 and y1 > y0")
    if (window or args.name) and len(args.blocks) != 1:
        parser.error("--window and --name take one block")
    for block in args.blocks:
        gds = Path(args.gds) / f"{block}.gds"
        if not gds.is_file():
            print(f"render: {gds}: no such file (run make layout)", file=sys.stderr)
            return 1
        png = Path(args.out) / f"{args.name or 'layout_' + block}.png"
        render(gds, png, block if window is None else f"{block}, close-up", window)
        size = png.stat().st_size
        if size > PICTURE_LIMIT:
            print(f"render: {png} is {size // 1024} kB, over {PICTURE_LIMIT // 1024} kB", file=sys.stderr)
            return 1
        print(f"wrote {png} ({size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
