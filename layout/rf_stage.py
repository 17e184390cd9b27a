import gdstk

from kit import (
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    METAL5,
    TOPMETAL1,
    TOPVIA1,
    TOPVIA_CUT,
    TOPVIA_SPACE,
    VIA1,
    VIA2,
    VIA3,
    VIA4,
    cut_array,
    label,
    rect,
    via_stack,
)

PITCH = 6.7
GROUPS = "abcdefghij"

# npn13G2 terminals, relative to the cell origin
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
BASE = (-0.975, -1.26, 0.975, -1.02)

# horizontal tracks (low y, high y), the row's centre line at y = 0
COLLECTOR_PAD = (3.9, 4.6)
C3_TRACK = (5.2, 6.7)
IOP_TRACK = (7.3, 8.8)
ION_TRACK = (9.4, 10.9)
TIE_ROW = -4.4
IBRF_TRACK = (-5.8, -4.6)
N_TRACK = (-33.0, -31.8)
GND_TRACK = (-35.8, -34.0)

# rsil legs hang under their units, body top at LEG_TOP
LEG_TOP = -7.0
LEG_LENGTH = 23.45
LEG_BOTTOM = LEG_TOP - LEG_LENGTH
HEAD = (0.07, 0.33)

# q4 collector riser, offset from the unit centre
Q4_STEP = (1.6, 2.6)

# decoupling
CAP_TOP = -36.6
CAP_GAP = 1.0
IBRF_PLATE = 71.7
B_PLATE = 59.2
ISLAND_HALF_GAP = 3.5
STRAP = (-50.5, -40.5)


def row_order():
    units = []
    for index, letter in enumerate(GROUPS):
        kinds = ["q1", "q2", "q3", "q4"]
        # every second group is mirrored, so the four devices share one centroid
        if index % 2:
            kinds.reverse()
        units += [(kind, letter) for kind in kinds]
    return units + [("qz1", ""), ("qz2", "")]


def span(cell, layer, x0, x1, track):
    rect(cell, layer, x0, track[0], x1, track[1])


def column(cell, layer, x, half, y0, y1):
    rect(cell, layer, x - half, y0, x + half, y1)


def drop_to(cell, x, track, top_layer, half=0.5):
    """Via stack from Metal1 up to top_layer where a column meets a track."""
    via_stack(cell, x - half, track[0], x + half, track[1], METAL1, top_layer)


def draw(kit):
    top = kit.library.new_cell("rf_stage")
    npn = kit.fixed("npn13G2")
    leg = kit.pcell("rsil", "rsil_w1_l23p45", w="1u", l="23.45u")
    rz = kit.pcell("rsil", "rsil_w4_l10p17", w="4u", l="10.17u")
    tie = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")
    cap_ibrf = kit.pcell("cmim", "cmim_w70p5_l70p5", w="70.5u", l="70.5u")
    cap_b = kit.pcell("cmim", "cmim_w58_l58", w="58u", l="58u")

    units = row_order()
    xs = [index * PITCH for index in range(len(units))]
    kinds = [kind for kind, _ in units]

    def boundary(index, side):
        return xs[index] + side * PITCH / 2

    # hbt row
    for x in xs:
        top.add(gdstk.Reference(npn, (x, 0)))

    # emitter legs
    for (kind, letter), x in zip(units, xs):
        if kind == "q4":
            continue
        top.add(gdstk.Reference(leg, (x - 0.5, LEG_BOTTOM)))
        # the units are interchangeable, so LVS pairs them by these net names, which
        # keeps the schematic's instance names (and the bench's probes) in the extraction
        label(top, f"E{kind[1:]}{letter}".upper(), METAL2, x, -3.0)
        head_low = LEG_TOP + HEAD[0]
        rect(top, METAL2, x - 0.5, head_low, x + 0.5, 0)
        rect(top, METAL1, x - 0.48, head_low, x + 0.48, head_low + 0.75)
        cut_array(top, VIA1, x - 0.48, head_low, x + 0.48, head_low + 0.75)

        foot = LEG_BOTTOM - HEAD[0]
        if kind in ("q2", "q3", "qz2"):
            rect(top, METAL1, x - 0.48, GND_TRACK[1] - 0.6, x + 0.48, foot)
        else:
            rect(top, METAL1, x - 0.48, N_TRACK[0], x + 0.48, foot)
            cut_array(top, VIA1, x - 0.48, N_TRACK[0], x + 0.48, N_TRACK[1])

    # collectors up to their tracks
    tracks = {"q1": IOP_TRACK, "q3": C3_TRACK}
    ion_risers = []
    for index, (kind, _) in enumerate(units):
        x = xs[index]
        if kind in tracks:
            rect(top, METAL1, x + COLLECTOR[0], COLLECTOR[1], x + COLLECTOR[2], COLLECTOR_PAD[1])
            rect(top, METAL2, x + COLLECTOR[0], COLLECTOR_PAD[0], x + COLLECTOR[2], COLLECTOR_PAD[1])
            cut_array(top, VIA1, x + COLLECTOR[0], COLLECTOR_PAD[0], x + COLLECTOR[2], COLLECTOR_PAD[1])
            track = tracks[kind]
            column(top, METAL2, x, 0.5, COLLECTOR_PAD[0], track[1])
            cut_array(top, VIA2, x - 0.5, track[0], x + 0.5, track[1])
        elif kind == "q4":
            # the emitter rises straight to C3, the collector steps aside, away from Q3
            column(top, METAL2, x, 0.5, 0, C3_TRACK[1])
            cut_array(top, VIA2, x - 0.5, C3_TRACK[0], x + 0.5, C3_TRACK[1])
            side = 1 if kinds[index - 1] == "q3" else -1
            near, far = x + side * Q4_STEP[0], x + side * Q4_STEP[1]
            ion_risers += [near, far]
            rect(top, METAL1, x, COLLECTOR[1], far, COLLECTOR[3])
            rect(top, METAL1, near, COLLECTOR[1], far, COLLECTOR_PAD[1])
            rect(top, METAL2, near, COLLECTOR_PAD[0], far, ION_TRACK[1])
            cut_array(top, VIA1, near, COLLECTOR_PAD[0], far, COLLECTOR_PAD[1])
            cut_array(top, VIA2, near, ION_TRACK[0], far, ION_TRACK[1])

    # base junctions on cell boundaries
    ibrf_junctions = [boundary(0, -1)]
    n_junctions = []
    for index in range(len(units) - 1):
        pair = (kinds[index], kinds[index + 1])
        edge = boundary(index, 1)
        if pair in (("q2", "q3"), ("q3", "q2")):
            n_junctions.append(edge)
        elif pair in (("q4", "q4"), ("q1", "q1"), ("q1", "qz1")):
            ibrf_junctions.append(edge)
    b_junction = boundary(len(units) - 1, -1)

    members = [(edge, ("q1", "q4", "qz1")) for edge in ibrf_junctions]
    members += [(edge, ("q2", "q3")) for edge in n_junctions]
    members.append((b_junction, ("qz2",)))
    for edge, allowed in members:
        for x, kind in zip(xs, kinds):
            if abs(abs(edge - x) - PITCH / 2) < 0.01 and kind in allowed:
                rect(top, METAL1, x, BASE[1], edge, BASE[3])

    for edge in ibrf_junctions:
        column(top, METAL1, edge, 0.5, IBRF_TRACK[0], BASE[3])
        drop_to(top, edge, IBRF_TRACK, METAL3)
    span(top, METAL3, ibrf_junctions[0] - 0.5, ibrf_junctions[-1] + 0.5, IBRF_TRACK)

    # diode connections: Q2 to N, QZ1 to IBRF, QZ2 to B
    links = []
    for index, kind in enumerate(kinds):
        if kind == "q2":
            side = 1 if kinds[index + 1] == "q3" else -1
            links.append((xs[index], boundary(index, side)))
        elif kind == "qz1":
            links.append((xs[index], boundary(index, -1)))
        elif kind == "qz2":
            links.append((xs[index], b_junction))
    for x, edge in links:
        rect(top, METAL1, x, COLLECTOR[1], edge, COLLECTOR[3])
        column(top, METAL1, edge, 0.5, BASE[1], COLLECTOR[3])

    # n and b risers from the junctions down to the bottom track
    for edge in n_junctions + [b_junction]:
        column(top, METAL2, edge, 0.5, N_TRACK[0], COLLECTOR[3])
        cut_array(top, VIA1, edge - 0.5, BASE[1], edge + 0.5, COLLECTOR[3])

    # collector tracks
    q1_x = [x for x, kind in zip(xs, kinds) if kind == "q1"]
    q3_q4_x = [x for x, kind in zip(xs, kinds) if kind in ("q3", "q4")]
    q4_x = [x for x, kind in zip(xs, kinds) if kind == "q4"]
    span(top, METAL3, q1_x[0] - 0.5, q1_x[-1] + 0.5, IOP_TRACK)
    span(top, METAL3, q3_q4_x[0] - 0.5, q3_q4_x[-1] + 0.5, C3_TRACK)
    span(top, METAL3, min(ion_risers), max(ion_risers), ION_TRACK)

    # r_z beside the first unit, rfin on its upper head
    rz_x = boundary(0, -1) - 5.65
    rz_top = LEG_BOTTOM + 10.17
    top.add(gdstk.Reference(rz, (rz_x, LEG_BOTTOM)))
    rect(top, METAL1, rz_x + 0.02, N_TRACK[0], rz_x + 3.98, LEG_BOTTOM - HEAD[0])
    cut_array(top, VIA1, rz_x + 0.02, N_TRACK[0], rz_x + 3.98, N_TRACK[1])
    rfin = (rz_x + 0.02, rz_top + HEAD[0], rz_x + 3.98, rz_top + 1.0)
    rect(top, METAL1, *rfin)
    rect(top, METAL2, *rfin)
    cut_array(top, VIA1, *rfin)

    # n track under the q1 legs
    span(top, METAL2, rz_x, q1_x[-1] + 0.5, N_TRACK)

    # ibrf capacitors in a row under the ground track, fed between the middle two
    island_x = q4_x[len(q4_x) // 2]
    left = island_x - ISLAND_HALF_GAP
    right = island_x + ISLAND_HALF_GAP
    plates = [left - 2 * IBRF_PLATE - CAP_GAP, left - IBRF_PLATE, right, right + IBRF_PLATE + CAP_GAP]
    plate_low = CAP_TOP - IBRF_PLATE
    for x0 in plates:
        top.add(gdstk.Reference(cap_ibrf, (x0 + 0.6, plate_low + 0.6)))
    for x0 in (plates[0], plates[2]):
        rect(top, METAL5, x0 + IBRF_PLATE, plate_low, x0 + IBRF_PLATE + CAP_GAP, CAP_TOP)
    for a, b in zip(plates, plates[1:]):
        rect(top, TOPMETAL1, a + IBRF_PLATE - 2, STRAP[0], b + 2, STRAP[1])

    # substrate ties under the row on a ground comb, which also takes the bottom plates
    tie_x = sorted(q4_x + n_junctions + [b_junction])
    gnd_left = xs[0] - PITCH / 2
    gnd_right = xs[-1] + 1.3
    span(top, METAL1, gnd_left, gnd_right, GND_TRACK)
    span(top, METAL3, gnd_left, gnd_right, GND_TRACK)
    for x in tie_x:
        top.add(gdstk.Reference(tie, (x - 0.5, TIE_ROW - 0.5)))
        top.add(gdstk.Reference(tie, (x - 0.5, sum(GND_TRACK) / 2 - 0.5)))
        column(top, METAL1, x, 0.3, GND_TRACK[1] - 0.6, TIE_ROW)
        under_plate = any(x0 + 3 < x < x0 + IBRF_PLATE - 3 for x0 in plates)
        if under_plate and x != island_x:
            drop_to(top, x, GND_TRACK, METAL5, half=1.5)
            rect(top, METAL5, x - 1.5, CAP_TOP, x + 1.5, GND_TRACK[1])
        else:
            drop_to(top, x, GND_TRACK, METAL3, half=1.5)

    island = (island_x - 1.3, STRAP[0] + 0.5, island_x + 1.3, STRAP[1] - 0.5)
    via_stack(top, *island, METAL4, METAL5)
    cut_array(top, TOPVIA1, *island, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)
    column(top, METAL4, island_x, 0.75, island[1], IBRF_TRACK[1])
    cut_array(top, VIA3, island_x - 0.75, IBRF_TRACK[0], island_x + 0.75, IBRF_TRACK[1])

    # b capacitors stacked beside the row, fed from qz1's leg
    b_plate_x = plates[3] + IBRF_PLATE + CAP_GAP
    b_top = ION_TRACK[1]
    b_lows = [b_top - B_PLATE, b_top - 2 * B_PLATE - CAP_GAP]
    for y0 in b_lows:
        top.add(gdstk.Reference(cap_b, (b_plate_x + 0.6, y0 + 0.6)))
    rect(top, METAL5, b_plate_x, b_lows[0] - CAP_GAP, b_plate_x + B_PLATE, b_lows[0])
    rect(top, METAL5, b_plate_x - CAP_GAP, max(plate_low, b_lows[1]), b_plate_x, CAP_TOP)
    rect(top, TOPMETAL1, b_plate_x + 20, b_lows[0] - CAP_GAP - 2, b_plate_x + 40, b_lows[0] + 2)

    b_island = (b_plate_x - 4.3, N_TRACK[0] - 0.5, b_plate_x - 1.5, N_TRACK[1] + 1.8)
    via_stack(top, *b_island, METAL2, METAL5)
    cut_array(top, TOPVIA1, *b_island, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)
    rect(top, TOPMETAL1, b_island[0] - 0.5, b_island[1] - 0.5, b_plate_x + 2, b_island[3] + 0.5)
    span(top, METAL2, xs[kinds.index("qz1")] - 0.5, b_island[2], N_TRACK)

    # ports
    label(top, "RFIN", METAL2, rz_x + 2.0, (rfin[1] + rfin[3]) / 2)
    label(top, "IOP", METAL3, q1_x[0], sum(IOP_TRACK) / 2)
    label(top, "ION", METAL3, min(ion_risers) + 0.5, sum(ION_TRACK) / 2)
    label(top, "IBRF", METAL3, ibrf_junctions[0], sum(IBRF_TRACK) / 2)
    label(top, "GND", METAL1, tie_x[0], sum(GND_TRACK) / 2)
    return top
