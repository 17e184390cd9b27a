"""Latch-up rule LU.b against contacted substrate ties.

Every part of every N+ Activ outside NWell must lie within 20 um of a contacted substrate
tie: p+ Activ outside NWell that holds a Cont under Metal1, that Metal1 joined through metal
and vias to the net labelled GND in the top cell. The kit's own deck counts any p+ Activ as a
tie, the npn13G2's uncontacted ring among them, and judges only whole MOS areas, so this
script measures the rule as the specification states it. A cell with no N+ area or no tie
fails, and Activ on a datatype that the script does not judge is refused.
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

# metal and via levels, bottom up: (metal, via to the next metal)
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)),
         ((67, 0), (125, 0)), ((126, 0), (133, 0)), ((134, 0), None)]
# port text datatypes that LVS reads on a metal
TEXT_TYPES = (25, 0, 2)
GROUND = "GND"

# activ datatypes: the mask layer lives inside the npn13G2's own area; nofill and noqrc
# are markers
ACTIV_MASK = 20
ACTIV_MARKERS = (23, 28)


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


def _check_activ(layout, cell, hbt):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != ACTIV[0] or info.datatype in (ACTIV[1],) + ACTIV_MARKERS:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        if shapes.is_empty():
            continue
        if info.datatype == ACTIV_MASK and (shapes - hbt).is_empty():
            continue
        box = shapes.bbox().to_dtype(layout.dbu)
        raise LayoutError(f"{cell.name}: Activ on datatype {info.datatype} near ({box.left:.3f}, "
                          f"{box.bottom:.3f}) um, which this check does not judge")


def ground_metal1(layout, cell):
    """Metal1 joined through metal and vias to a GND text of the top cell."""
    metals = [_region(layout, cell, metal) for metal, _ in STACK]
    vias = [_region(layout, cell, via) if via else db.Region() for _, via in STACK]
    joined = [db.Region() for _ in STACK]
    for level, (metal, _) in enumerate(STACK):
        for datatype in TEXT_TYPES:
            index = layout.find_layer(metal[0], datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == GROUND:
                    point = shape.text_trans.disp
                    mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    joined[level] += metals[level].interacting(mark)
    changed = True
    while changed:
        changed = False
        for level in range(len(STACK) - 1):
            cuts = vias[level].interacting(joined[level]) + vias[level].interacting(joined[level + 1])
            for side in (level, level + 1):
                grown = metals[side].interacting(cuts) + joined[side]
                grown.merge()
                if grown.count() != joined[side].count() or (grown ^ joined[side]).count():
                    joined[side] = grown
                    changed = True
    return joined[0]


def check(layout, cell, distance=DISTANCE_UM):
    """N+ areas outside the reach of every tie on GND, the count of N+ areas, of ties on GND
    and of contacted ties whose Metal1 does not reach GND."""
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    hbt = _region(layout, cell, TRANS)
    _check_activ(layout, cell, hbt)
    contacts = _region(layout, cell, CONT) & _region(layout, cell, METAL1)
    grounded = contacts & ground_metal1(layout, cell)

    n_plus = (activ - psd) - nwell
    # inside an HBT the pSD-covered Activ is the device's own, never a tie
    contacted = ((activ & psd) - nwell - hbt).interacting(contacts)
    ties = contacted.interacting(grounded)
    floating = contacted.count() - ties.count()
    reach = ties.minkowski_sum(_disc(distance, layout.dbu)) + ties
    far = n_plus - reach
    return far, n_plus.count(), ties.count(), floating


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="layouts, each with one top cell")
    parser.add_argument("--distance", type=float, default=DISTANCE_UM, help="largest distance in um")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            layout, cell = read_top(path)
            far, areas, ties, floating = check(layout, cell, args.distance)
        except LayoutError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        if floating:
            print(f"note {cell.name}: {floating} contacted ties whose Metal1 does not reach {GROUND}, not counted")
        if not areas:
            failed = True
            print(f"FAIL {cell.name}: no N+ Activ outside NWell, so there is nothing to judge")
            continue
        if not ties:
            failed = True
            print(f"FAIL {cell.name}: no contacted tie on {GROUND} for {areas} N+ areas")
            continue
        if far.is_empty():
            print(f"PASS {cell.name}: {areas} N+ areas within {args.distance:g} um of {ties} contacted ties on {GROUND}")
            continue
        failed = True
        print(f"FAIL {cell.name}: {far.count()} parts of N+ Activ farther than {args.distance:g} um "
              f"from every contacted tie on {GROUND} ({ties} ties)")
        for polygon in list(far.each())[:10]:
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"  ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
