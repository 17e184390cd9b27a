import re
from pathlib import Path

import gdstk

import quad
from kit import (
    KitError,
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
    cut_array,
    label,
    rect,
    via_stack,
)

PITCH = 6.7
HALF = PITCH / 2

# Two rows face a channel that holds the quad: Q1 in the middle of the upper row sends IOP
# down into it, Q4 in the middle of the lower row sends ION up. The Q2/Q3 mirror fills the
# flanks of both rows in common centroid (the lower row is the upper one turned about the
# channel's centre), and tied dummies end the rows. QZ1 and QZ2 sit at the lower row's left.
UPPER_FLANKS = (("q2", "q3", "q2", "q3", "q2"), ("q3", "q2", "q3", "q2", "q3"))
LOWER_FLANKS = (("q3", "q2", "q3", "q2", "q3"), ("q2", "q3", "q2", "q3", "q2"))
UPPER_ENDS = (("d", "d", "d"), ("d",))
LOWER_ENDS = (("d", "qz2", "qz1"), ("d",))

# Each row is drawn in its own frame: u along the row, v from the unit centre towards the
# channel. npn13G2 terminals there: collector strip, base strip (Metal1).
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
BASE = (-0.975, -1.26, 0.975, -1.02)
EMITTER_TAP = (-0.3, -0.45, 0.3, 0.45)

# inner side: the emitter-node bus (IOP, ION) or a flank's C3 strap, reached by a narrow jog
BUS = (2.3, 2.7)
BUS_METAL = METAL3
JOG = 0.2

# outer side, from the row outwards
C3_TRACK = (-3.2, -2.4)
TIE_STRIP = (-4.9, -3.9)
IBRF_TRACK = (-6.2, -5.0)
JUNCTION_PAD = -1.8
LEG_TOP = -7.0
HEAD = (0.07, 0.33)

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "rf_stage.spice"
LEG = re.compile(r"^xr(?:p\d\w|z\d) \S+ \S+ GND rsil w=1u l=([0-9.]+)u$", re.MULTILINE)
TEE = re.compile(r"^xrz RFIN N GND rsil w=4u l=([0-9.]+)u$", re.MULTILINE)


def schematic_lengths(path=SCHEMATIC):
    """The emitter legs' and the tee's rsil lengths in um, read from the schematic, so that the
    drawing follows a change of R_Z = R_P without a second copy of the numbers."""
    text = Path(path).read_text()
    legs, tee = set(LEG.findall(text)), TEE.findall(text)
    if len(LEG.findall(text)) != 32 or len(legs) != 1 or len(tee) != 1:
        raise KitError(f"{path} must hold 32 emitter legs of one length and one tee "
                       f"(found {len(LEG.findall(text))} legs of lengths {sorted(legs)} and {len(tee)} tees)")
    return float(legs.pop()), float(tee[0])


LEG_LENGTH, TEE_LENGTH = schematic_lengths()
LEG_BOTTOM = LEG_TOP - LEG_LENGTH
# the n and ground tracks keep their distance from the legs' feet
N_TRACK = (LEG_BOTTOM - 2.55, LEG_BOTTOM - 1.35)
GND_TRACK = (LEG_BOTTOM - 5.35, LEG_BOTTOM - 3.55)

# a diode's or a dummy's own link from collector to base, inside its cell
LINK = (2.2, 2.7)

# the channel: the quad with this much clear above and below
CHANNEL_GAP = 1.0

# the N and C3 crossings of the channel, one a flank: a boundary of the N junctions and an
# offset over a lower-row Q3
N_CROSSING = (3, 21)
C3_CROSSING = ((5, 1.8), (19, -1.8))

# decoupling: IBRF to the right of the rows, B to the left
CAP_GAP = 1.0
IBRF_PLATE = 71.7
B_PLATE = 59.2
BANK_GAP = 8.0
SPINE = (2.0, 3.5)
ISLAND = 2.8


def pcell_name(width, length):
    return f"rsil_w{width:g}_l{length:g}".replace(".", "p")


class Frame:
    """One row's frame: u along the row from x0, v towards the channel from the row's centre."""

    def __init__(self, cell, x0, y, inward):
        self.cell = cell
        self.x0 = x0
        self.y = y
        self.inward = inward

    def point(self, u, v):
        return self.x0 + u, self.y + self.inward * v

    def rect(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        rect(self.cell, layer, x0, y0, x1, y1)

    def cuts(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        cut_array(self.cell, layer, x0, y0, x1, y1)

    def stack(self, u0, v0, u1, v1, bottom, top):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        via_stack(self.cell, x0, y0, x1, y1, bottom, top)

    def place(self, part, u, v):
        self.cell.add(gdstk.Reference(part, self.point(u, v), x_reflection=self.inward < 0))

    def label(self, text, metal, u, v):
        label(self.cell, text, metal, *self.point(u, v))


def rows():
    """The two rows' units as (kind, letter), left to right; both rows have one length."""
    centre = {"upper": "q1", "lower": "q4"}
    flanks = {"upper": UPPER_FLANKS, "lower": LOWER_FLANKS}
    ends = {"upper": UPPER_ENDS, "lower": LOWER_ENDS}
    letters = {}
    units = {}
    for row in ("upper", "lower"):
        kinds = list(ends[row][0]) + list(flanks[row][0]) + [centre[row]] * 10 + list(flanks[row][1])
        kinds += list(ends[row][1])
        named = []
        for kind in kinds:
            if kind in ("d", "qz1", "qz2"):
                named.append((kind, ""))
                continue
            index = letters.get(kind, 0)
            letters[kind] = index + 1
            named.append((kind, "abcdefghij"[index]))
        units[row] = named
    if len(units["upper"]) != len(units["lower"]):
        raise ValueError("the two rows of the RF stage must have one length")
    return units


def channel_height():
    """Clear height between the rows' cells: the quad and a gap on each side."""
    low, high = quad_extent()
    return high - low + 2 * CHANNEL_GAP


def quad_extent():
    """Lowest and highest y of the quad's own drawing, from its strap and tie geometry."""
    straps = quad.straps()
    bottom = straps["ION"][0] - quad.STRAP_GAP - quad.TIE
    return bottom, straps["IOP"][1]


def placement():
    """Where the quad's origin goes in rf_stage's coordinates, so that it fills the channel."""
    units = rows()["upper"]
    first = [kind for kind, _ in units].index("q1")
    centre = (first + 4.5) * PITCH
    low, _ = quad_extent()
    quad_centre = (len(quad.PLACEMENT[0]) - 1) * quad.COLUMN_PITCH / 2
    return centre - quad_centre, HALF_CELL_TOP + CHANNEL_GAP - low


# the npn13G2 cell reaches 3.78 um from its centre on the collector side
HALF_CELL_TOP = 3.78


def draw(kit):
    top = kit.library.new_cell("rf_stage")
    parts = {
        "npn": kit.fixed("npn13G2"),
        "leg": kit.pcell("rsil", pcell_name(1, LEG_LENGTH), w="1u", l=f"{LEG_LENGTH:g}u"),
        "tie": kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u"),
    }
    rz = kit.pcell("rsil", pcell_name(4, TEE_LENGTH), w="4u", l=f"{TEE_LENGTH:g}u")
    cap_ibrf = kit.pcell("cmim", "cmim_w70p5_l70p5", w="70.5u", l="70.5u")
    cap_b = kit.pcell("cmim", "cmim_w58_l58", w="58u", l="58u")

    units = rows()
    lower_y = 0.0
    upper_y = lower_y + 2 * HALF_CELL_TOP + channel_height()
    frames = {"lower": Frame(top, 0.0, lower_y, 1), "upper": Frame(top, 0.0, upper_y, -1)}
    buses = {"upper": "IOP", "lower": "ION"}
    last = len(units["upper"]) - 1
    row_right = last * PITCH + HALF

    for row, frame in frames.items():
        draw_row(frame, units[row], parts, buses[row])

    # the channel crossings: N at a junction of each flank, C3 from the upper strap over a
    # lower Q3 to the lower row's C3 track
    for index in N_CROSSING:
        x = index * PITCH + HALF
        rect(top, METAL2, x - 0.5, lower_y + COLLECTOR[3], x + 0.5, upper_y - COLLECTOR[3])
    for index, offset in C3_CROSSING:
        x = index * PITCH + offset
        rect(top, METAL3, x - JOG, lower_y + C3_TRACK[0], x + JOG, upper_y - BUS[0])

    # ibrf: both rows' tracks to a spine right of the rows, then to the capacitors
    spine = (row_right + SPINE[0], row_right + SPINE[1])
    for frame in frames.values():
        frame.rect(METAL3, row_right - 0.5, IBRF_TRACK[0], spine[1], IBRF_TRACK[1])
        frame.cuts(VIA3, spine[0], IBRF_TRACK[0], spine[1], IBRF_TRACK[1])
    spine_low = frames["lower"].point(0, IBRF_TRACK[0])[1]
    spine_high = frames["upper"].point(0, IBRF_TRACK[0])[1]
    rect(top, METAL4, spine[0], spine_low, spine[1], spine_high)
    label(top, "IBRF", METAL4, sum(spine) / 2, (spine_low + spine_high) / 2)

    middle = (lower_y + upper_y) / 2
    bank_left = spine[1] + BANK_GAP
    ibrf_plates = [(bank_left + column * (IBRF_PLATE + CAP_GAP), middle + offset)
                   for column in range(2) for offset in (CAP_GAP / 2, -CAP_GAP / 2 - IBRF_PLATE)]
    for x0, y0 in ibrf_plates:
        top.add(gdstk.Reference(cap_ibrf, (x0 + 0.6, y0 + 0.6)))
    bank_right = bank_left + 2 * IBRF_PLATE + CAP_GAP
    bank_low = middle - CAP_GAP / 2 - IBRF_PLATE
    bank_high = middle + CAP_GAP / 2 + IBRF_PLATE
    # bottom plates merged into one ground plate; top plates joined across the gaps
    rect(top, METAL5, bank_left, bank_low, bank_right, bank_high)
    rect(top, TOPMETAL1, bank_left + IBRF_PLATE - 2, middle - 10, bank_left + IBRF_PLATE + CAP_GAP + 2, middle + 10)
    island = (spine[0] - 0.3, middle - ISLAND / 2 - 0.5, spine[1] + 0.3, middle + ISLAND / 2 + 0.5)
    via_stack(top, *island, METAL4, METAL5)
    cut_array(top, TOPVIA1, *island, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)
    rect(top, TOPMETAL1, island[0] - 0.5, island[1] - 0.5, bank_left + 10, island[3] + 0.5)

    # b: the qz branch's node, to two capacitors left of the rows
    b_right = -HALF - BANK_GAP
    b_plates = [(b_right - B_PLATE, middle + CAP_GAP / 2), (b_right - B_PLATE, middle - CAP_GAP / 2 - B_PLATE)]
    for x0, y0 in b_plates:
        top.add(gdstk.Reference(cap_b, (x0 + 0.6, y0 + 0.6)))
    rect(top, METAL5, b_right - B_PLATE, middle - CAP_GAP / 2 - B_PLATE, b_right, middle + CAP_GAP / 2 + B_PLATE)
    rect(top, TOPMETAL1, b_right - 40, middle - CAP_GAP / 2 - 2, b_right - 20, middle + CAP_GAP / 2 + 2)
    lower = frames["lower"]
    b_island = (-HALF - 4.5, N_TRACK[0] - 0.6, -HALF - 1.5, N_TRACK[1] + 0.6)
    lower.stack(*b_island, METAL2, METAL5)
    (x0, y0), (x1, y1) = lower.point(b_island[0], b_island[1]), lower.point(b_island[2], b_island[3])
    cut_array(top, TOPVIA1, x0, y0, x1, y1, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)
    rect(top, TOPMETAL1, b_right - 10, min(y0, y1) - 0.5, max(x0, x1) + 0.5, max(y0, y1) + 0.5)
    lower.rect(METAL2, b_island[0], N_TRACK[0], 2 * PITCH + 0.5, N_TRACK[1])

    # ground: both rows' tracks run under both banks' bottom plates and climb to them
    for frame in frames.values():
        frame.rect(METAL1, b_right - B_PLATE + 2, GND_TRACK[0], bank_left + 12, GND_TRACK[1])
    for x in (b_right - B_PLATE / 2, bank_left + 8):
        for frame in frames.values():
            frame.stack(x - 2, GND_TRACK[0], x + 2, GND_TRACK[1], METAL1, METAL5)

    # the tee: r_z left of the upper row, rfin on its outer head
    upper = frames["upper"]
    rz_u = -HALF - 2.6 - 4.0
    upper.place(rz, rz_u, LEG_BOTTOM)
    upper.rect(METAL1, rz_u + 0.02, N_TRACK[0], rz_u + 3.98, LEG_BOTTOM - HEAD[0])
    upper.cuts(VIA1, rz_u + 0.02, N_TRACK[0], rz_u + 3.98, N_TRACK[1])
    rz_top = LEG_BOTTOM + TEE_LENGTH
    rfin = (rz_u + 0.02, rz_top + HEAD[0], rz_u + 3.98, rz_top + 1.0)
    upper.rect(METAL1, *rfin)
    upper.rect(METAL2, *rfin)
    upper.cuts(VIA1, *rfin)
    upper.rect(METAL2, rz_u, N_TRACK[0], 0, N_TRACK[1])
    upper.label("RFIN", METAL2, rz_u + 2.0, (rfin[1] + rfin[3]) / 2)
    return top


def draw_row(frame, units, parts, bus_net):
    kinds = [kind for kind, _ in units]
    xs = [index * PITCH for index in range(len(units))]
    last = len(units) - 1

    def boundary(index):
        return xs[index] + HALF

    for (kind, letter), u in zip(units, xs):
        frame.place(parts["npn"], u, 0)
        frame.place(parts["tie"], u - 0.5, TIE_STRIP[0])
        draw_emitter(frame, kind, letter, u, parts["leg"])

    # tie strip, reaching the ground track beyond both row ends
    frame.rect(METAL1, xs[0] - HALF - 1.6, TIE_STRIP[0], xs[-1] + HALF + 1.6, TIE_STRIP[1])
    for u in (xs[0] - HALF - 1.6, xs[-1] + HALF + 1.0):
        frame.rect(METAL1, u, GND_TRACK[0], u + 0.6, TIE_STRIP[1])
    frame.label("GND", METAL1, xs[0] - HALF - 1.3, (TIE_STRIP[0] + TIE_STRIP[1]) / 2)

    # base junctions on cell boundaries: IBRF between centre units, N between Q2 and Q3
    centre = "q1" if bus_net == "IOP" else "q4"
    ibrf, n_junctions = [], []
    for index in range(last):
        pair = {kinds[index], kinds[index + 1]}
        if pair == {centre}:
            ibrf.append(index)
        elif pair == {"q2", "q3"}:
            n_junctions.append(index)
    for index in ibrf + n_junctions:
        edge = boundary(index)
        for neighbour in (index, index + 1):
            frame.rect(METAL1, xs[neighbour], BASE[1], edge, BASE[3])
    for index in ibrf:
        edge = boundary(index)
        frame.rect(METAL1, edge - 0.3, JUNCTION_PAD, edge + 0.3, BASE[3])
        frame.cuts(VIA1, edge - 0.3, JUNCTION_PAD, edge + 0.3, BASE[1])
        frame.rect(METAL2, edge - 0.3, IBRF_TRACK[0], edge + 0.3, BASE[1])
        frame.cuts(VIA2, edge - 0.3, IBRF_TRACK[0], edge + 0.3, IBRF_TRACK[1])
    ibrf_edges = [boundary(index) for index in ibrf]

    # q2's diode link to a junction beside it, q3 and q2 bases meet there, and the junction
    # falls to the n track
    for index, kind in enumerate(kinds):
        if kind != "q2":
            continue
        edge = boundary(index) if index in n_junctions else boundary(index - 1)
        frame.rect(METAL1, xs[index], COLLECTOR[1], edge, COLLECTOR[3])
    for index in n_junctions:
        edge = boundary(index)
        frame.rect(METAL1, edge - 0.5, BASE[1], edge + 0.5, COLLECTOR[3])
        frame.cuts(VIA1, edge - 0.5, BASE[1], edge + 0.5, COLLECTOR[3])
        frame.rect(METAL2, edge - 0.5, N_TRACK[0], edge + 0.5, COLLECTOR[3])

    # n track: under every q1 foot and across each flank's junctions
    groups = []
    for index in n_junctions:
        if groups and index - groups[-1][-1] == 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    for group in groups:
        frame.rect(METAL2, boundary(group[0]) - 0.5, N_TRACK[0], boundary(group[-1]) + 0.5, N_TRACK[1])
    if centre == "q1":
        frame.rect(METAL2, xs[0], N_TRACK[0], boundary(groups[-1][-1]) + 0.5, N_TRACK[1])

    # inner side: the bus over the centre units, a c3 strap over each flank's q3 units
    for index, kind in enumerate(kinds):
        u = xs[index]
        if kind in (centre, "q3"):
            frame.rect(METAL1, u - JOG, COLLECTOR[1], u + JOG, BUS[1])
            frame.stack(u - JOG, BUS[0], u + JOG, BUS[1], METAL1, BUS_METAL if kind == centre else METAL3)
    centre_x = [u for u, kind in zip(xs, kinds) if kind == centre]
    frame.rect(BUS_METAL, centre_x[0] - JOG, BUS[0], centre_x[-1] + JOG, BUS[1])
    frame.label(bus_net, BUS_METAL, (centre_x[0] + centre_x[-1]) / 2, sum(BUS) / 2)
    crossings = [index * PITCH + shift for index, shift in C3_CROSSING]
    first = kinds.index(centre)
    for flank in (range(first), range(first + len(centre_x), len(kinds))):
        q3 = [xs[index] for index in flank if kinds[index] == "q3"]
        q3 += [x for x in crossings if xs[flank[0]] - HALF <= x <= xs[flank[-1]] + HALF]
        frame.rect(METAL3, min(q3) - JOG, BUS[0], max(q3) + JOG, BUS[1])

    # outer side of the lower row: q4 emitters to the c3 track, joined to the flank crossings
    if centre == "q4":
        frame.rect(METAL3, crossings[0] - JOG, C3_TRACK[0], crossings[-1] + JOG, C3_TRACK[1])

    # ibrf track from the centre units to the row's right end
    frame.rect(METAL3, ibrf_edges[0] - 0.3, IBRF_TRACK[0], xs[-1] + HALF, IBRF_TRACK[1])

    # ground track
    frame.rect(METAL1, xs[0] - HALF - 1.6, GND_TRACK[0], xs[-1] + HALF + 1.6, GND_TRACK[1])

    # qz1 (collector and base on ibrf) and qz2 (on b) link inside their cells
    for index, kind in enumerate(kinds):
        u = xs[index]
        if kind == "qz1":
            link_to(frame, u, 1)
            frame.rect(METAL1, u + LINK[0], JUNCTION_PAD, u + LINK[1], BASE[1])
            frame.cuts(VIA1, u + LINK[0], JUNCTION_PAD, u + LINK[1], BASE[1])
            frame.rect(METAL2, u + LINK[0], IBRF_TRACK[0], u + LINK[1], BASE[1])
            frame.cuts(VIA2, u + LINK[0], IBRF_TRACK[0], u + LINK[1], IBRF_TRACK[1])
            frame.rect(METAL3, u + LINK[0], IBRF_TRACK[0], ibrf_edges[0], IBRF_TRACK[1])
        elif kind == "qz2":
            link_to(frame, u, -1)
            frame.rect(METAL1, u - LINK[1], JUNCTION_PAD, u - LINK[0], BASE[1])
            frame.cuts(VIA1, u - LINK[1], JUNCTION_PAD, u - LINK[0], BASE[1])
            frame.rect(METAL2, u - LINK[1], N_TRACK[0], u - LINK[0], BASE[1])
        elif kind == "d":
            # collector and base to the tie strip, the emitter pad to it through via1
            link_to(frame, u, 1)
            frame.rect(METAL1, u + LINK[0], TIE_STRIP[1], u + LINK[1], BASE[1])
            frame.rect(METAL2, u - JOG, TIE_STRIP[0], u + JOG, 0)
            frame.cuts(VIA1, u - JOG, TIE_STRIP[0], u + JOG, TIE_STRIP[1])


def link_to(frame, u, side):
    """Collector strip to base strip through a metal1 loop at one side of the unit."""
    x0, x1 = sorted((u + side * LINK[0], u + side * LINK[1]))
    frame.rect(METAL1, x0, BASE[1], x1, COLLECTOR[3])
    frame.rect(METAL1, min(u, x0), COLLECTOR[1], max(u, x1), COLLECTOR[3])
    frame.rect(METAL1, min(u, x0), BASE[1], max(u, x1), BASE[3])


def draw_emitter(frame, kind, letter, u, leg):
    if kind == "d":
        return
    if kind == "q4":
        frame.stack(u + EMITTER_TAP[0], EMITTER_TAP[1], u + EMITTER_TAP[2], EMITTER_TAP[3], METAL2, METAL3)
        frame.rect(METAL3, u + EMITTER_TAP[0], C3_TRACK[0], u + EMITTER_TAP[2], EMITTER_TAP[3])
        return

    # an rsil leg hangs outwards from every other emitter
    frame.place(leg, u - 0.5, LEG_BOTTOM)
    name = {"qz1": "EZ1", "qz2": "EZ2"}.get(kind, f"E{kind[1:]}{letter}".upper())
    # the units are interchangeable, so LVS pairs them by these net names, which keeps the
    # schematic's instance names (and the benches' probes) in the extraction
    frame.label(name, METAL2, u, -3.0)
    head = LEG_TOP + HEAD[0]
    frame.rect(METAL2, u - 0.5, head, u + 0.5, 0)
    frame.rect(METAL1, u - 0.48, head, u + 0.48, head + 0.75)
    frame.cuts(VIA1, u - 0.48, head, u + 0.48, head + 0.75)

    foot = LEG_BOTTOM - HEAD[0]
    if kind in ("q2", "q3", "qz2"):
        frame.rect(METAL1, u - 0.48, GND_TRACK[1] - 0.6, u + 0.48, foot)
    else:
        frame.rect(METAL1, u - 0.48, N_TRACK[0], u + 0.48, foot)
        frame.cuts(VIA1, u - 0.48, N_TRACK[0], u + 0.48, N_TRACK[1])
