"""Draws the mixer's blocks: build/gds/rf_stage.gds, quad.gds, bias.gds, if_out.gds and lo_buffer.gds (make layout)."""
import argparse
import importlib
import sys
from pathlib import Path

import gdstk

from kit import Kit, KitError

BLOCKS = ("rf_stage", "quad", "bias", "if_out", "lo_buffer")


def draw(name, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    # each block keeps its own PCell folder, so blocks can be drawn side by side
    kit = Kit(library, folder / "pcells" / name)
    top = importlib.import_module(name).draw(kit)
    if top.name != name:
        raise KitError(f"the {name} script drew a top cell named {top.name}")
    tops = [cell.name for cell in library.top_level()]
    if tops != [name]:
        raise KitError(f"{name}.gds would hold the top cells {', '.join(tops)}, not {name} alone")
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="output folder")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        if name not in BLOCKS:
            parser.error(f"unknown block {name} (blocks: {', '.join(BLOCKS)})")
    try:
        for name in args.blocks:
            print(f"wrote {draw(name, folder)}")
    except KitError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
