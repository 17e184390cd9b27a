"""Latch-up rule LU.b against contacted substrate ties.

Every part of every N+ Activ outside NWell must lie within 20 um of a contacted substrate
tie: p+ Activ outside NWell that holds a Cont under Metal1. The kit's own deck counts any
p+ Activ as a tie, the npn13G2's uncontacted ring among them, and judges only whole MOS
areas, so this script measures the rule as the specification states it.
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

DISTANCE_UM = 20.0
SIDES = 128

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)


class LayoutError(Exception):
    """A layout that cannot be judged."""


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _disc(radius, dbu):
    # inscribed polygon, so the reach is never overstated
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius / dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs one top cell, has {names}")
    return layout, tops[0]


def check(layout, cell, distance=DISTANCE_UM):
    """N+ areas outside the reach of every contacted tie, with the counts of N+ areas and ties."""
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    hbt = _region(layout, cell, TRANS)
    contacts = _region(layout, cell, CONT) & _region(layout, cell, METAL1)

    n_plus = (activ - psd) - nwell
    # inside an HBT the pSD-covered Activ is the device's own, never a tie
    ties = ((activ & psd) - nwell - hbt).interacting(contacts)
    reach = ties.minkowski_sum(_disc(distance, layout.dbu)) + ties
    far = n_plus - reach
    return far, n_plus.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="layouts, each with one top cell")
    parser.add_argument("--distance", type=float, default=DISTANCE_UM, help="largest distance in um")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            layout, cell = read_top(path)
        except LayoutError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        far, areas, ties = check(layout, cell, args.distance)
        if far.is_empty():
            if areas:
                print(f"PASS {cell.name}: {areas} N+ areas within {args.distance:g} um of {ties} contacted ties")
            else:
                print(f"PASS {cell.name}: no N+ Activ outside NWell ({ties} contacted ties)")
            continue
        failed = True
        print(f"FAIL {cell.name}: {far.count()} parts of N+ Activ farther than {args.distance:g} um "
              f"from every contacted tie ({ties} ties)")
        for polygon in list(far.each())[:10]:
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"  ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
