import re
from pathlib import Path

import gdstk

from kit import (
    CONT,
    GATPOLY,
    METAL1,
    METAL2,
    METAL3,
    METAL5,
    TOPMETAL1,
    TOPVIA1,
    TOPVIA_CUT,
    TOPVIA_SPACE,
    VIA1,
    VIA2,
    KitError,
    cut_array,
    label,
    rect,
    via_stack,
)

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "lo_buffer.spice"
SEGMENT = re.compile(r"^(xr[a-z]+?)(\d+) \S+ \S+ GND rsil w=0\.5u l=([0-9.]+)u$", re.MULTILINE)

# bottom up: mirror row, its tracks, HBT row, bus, resistor banks and capacitors. LOBP and
# LOBN leave on the right edge, which faces the quad's LO spines, and LOP and LON enter left.

# mirror row: 4u/1u units, the shift sinks and the reference in common centroid between the
# two halves of the tail
MOS_PITCH = 2.2
MOS_ORDER = "D" + "T" * 10 + "PNRnp" + "T" * 10 + "D"
MOS_CENTRE = MOS_ORDER.index("R")
MOS_NETS = {
    "T": ("TAIL", "GND"),
    "P": ("BASEP", "SHIFTP"),
    "N": ("BASEN", "SHIFTN"),
    "R": ("IBLO", "GND"),
    "n": ("SHIFTN", "GND"),
    "p": ("SHIFTP", "GND"),
}
MOS_HEIGHT = 4.0
GATE_LINE = (-0.68, -0.28)
STRIP_PAD = (4.3, 4.6)
GND_RAIL = (5.0, 6.4)
RAIL_SPAN = (-30.6, 33.8)

# mirror-row tracks, on Metal3
ROW_TRACKS = {
    "SHIFTP": (7.0, 7.4),
    "STACKOFF": (7.0, 7.4),
    "SHIFTN": (7.9, 8.3),
    "BASEN": (8.8, 9.2),
    "BASEP": (9.7, 10.1),
    "TAIL": (10.6, 11.6),
}

# off switch right of the row, its gate below
SWITCH_X = 31.0
SWITCH_Y = -6.0

# HBT row: the pair between tied dummies, then the diode stack. Nx=1 is the smallest unit, so
# the pair cannot be split into a common-centroid quad without doubling each side, which would
# halve its current density and slow the LO edges. Each side is one unit instead, mirrored about
# the row's centre with a tied dummy outside it, so both see the same surroundings.
HBT_Y = 16.5
HBT_PITCH = 6.7
HBT_UNITS = (
    ("dummy", -1.5 * HBT_PITCH, -1),
    ("qp", -0.5 * HBT_PITCH, -1),
    ("qn", 0.5 * HBT_PITCH, 1),
    ("dummy", 1.5 * HBT_PITCH, 1),
    ("stack0", 3.5 * HBT_PITCH, -1),
    ("stack1", 4.5 * HBT_PITCH, -1),
    ("stack2", 5.5 * HBT_PITCH, -1),
)
PAIR_NETS = {"qp": ("LOBN", "BASEP"), "qn": ("LOBP", "BASEN")}
# npn13G2 metal about the unit centre
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
LINK = (2.2, 2.7)
TIE_STRIP = (-4.9, -3.9)
TIE_SPAN = (-15.0, 40.6)
# the pair's base jogs line up with the shift sinks' drains below them
BASE_JOG = 0.36
COLLECTOR_JOG = 0.775
JOG_PAD = 2.3

# bus between the HBT row and the banks, on Metal3
# STACK sits 1.5 um below LOBP, because beside LOBN it loaded LOBN with 1.3 fF more than LOBP
BUS = {
    "STACK": (21.0, 21.4),
    "LOBP": (22.9, 23.4),
    "LOBN": (23.9, 24.4),
    "BASEN": (24.9, 25.3),
    "BASEP": (25.8, 26.2),
    "CMNODE": (26.7, 27.1),
    "LON": (27.6, 28.0),
    "LOP": (28.5, 28.9),
    "VSELF": (29.4, 29.8),
    "VCC": (30.3, 31.1),
}
LEFT_EDGE = -40.0
RIGHT_EDGE = 40.6

# resistor banks: 0.5 um rsil strips whose extension blocks merge at this pitch
BANK_Y = 32.5
STRIP_PITCH = 0.8
PAD_DEPTH = 0.45
LANE = (1.05, 1.35)

# Matched pairs are interdigitated and mirrored about the bank's centre, so each pair shares
# one centroid. Per bank: its first strip, the pattern, and each letter's device and nets.
BANKS = (
    (-12.0, "ABABABBABABA", {"A": ("xrshp", "LOP", "BASEP"), "B": ("xrshn", "LON", "BASEN")}),
    (-1.2, "ABABABABBABABABA", {"A": ("xrinp", "LOP", "VSELF"), "B": ("xrinn", "LON", "VSELF")}),
    (12.8, "A" * 16, {"A": ("xrself", "VCC", "VSELF")}),
    (26.8, "ABBA", {"A": ("xrtopp", "VCC", "LOBP"), "B": ("xrtopn", "VCC", "LOBN")}),
    (31.2, "BAAB", {"A": ("xrbotp", "LOBP", "CMNODE"), "B": ("xrbotn", "LOBN", "CMNODE")}),
    (35.6, "AA", {"A": ("xrcm", "CMNODE", "STACK")}),
)

# level-shift capacitors left of the banks: top plate on the pin, bottom plate on the base
CAPS = ((-39.4, "LOP", "BASEP"), (-25.65, "LON", "BASEN"))
CAP_Y = BANK_Y + 3.5
CAP_ISLAND = (0.2, -4.2, 3.6, -1.2)
CAP_TAP = (8.0, -4.2, 12.15, -0.6)
CAP_STACK = (8.6, -4.0, 11.6, -1.4)
CAP_STUB = (9.8, 10.4)

SPACE = 0.21


def segments(path=SCHEMATIC):
    """Each segmented rsil of the schematic as {name: (count, length)}."""
    found = {}
    for name, index, length in SEGMENT.findall(Path(path).read_text()):
        found.setdefault(name, []).append((int(index), float(length)))
    result = {}
    for name, parts in found.items():
        lengths = {length for _, length in parts}
        if sorted(index for index, _ in parts) != list(range(len(parts))) or len(lengths) != 1:
            raise KitError(f"{path}: {name} must be numbered segments of one length")
        result[name] = (len(parts), lengths.pop())
    return result


def pcell_name(length):
    return f"rsil_w0p5_l{length:g}".replace(".", "p")


class Wires:
    """Drawn metal with its net, so that two nets drawn too close stop the script."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def rect(self, layer, net, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def check(self):
        for index, (layer, net, a) in enumerate(self.shapes):
            for other_layer, other, b in self.shapes[index + 1:]:
                if other_layer != layer or other == net:
                    continue
                if a[0] < b[2] + SPACE and b[0] < a[2] + SPACE and a[1] < b[3] + SPACE and b[1] < a[3] + SPACE:
                    raise KitError(f"lo_buffer: {net} and {other} meet on layer {layer[0]} near "
                                   f"({max(a[0], b[0]):.2f}, {max(a[1], b[1]):.2f})")


class Tracks:
    """Horizontal Metal3 tracks, each as long as the drops that reach it."""

    def __init__(self, wires, spans):
        self.wires = wires
        self.spans = spans
        self.reach = {net: [] for net in spans}

    def drop(self, net, x0, x1, y):
        """Metal2 from y to the track, with a Via2 on it."""
        low, high = self.spans[net]
        self.wires.rect(METAL2, net, x0, min(y, low), x1, max(y, high))
        cut_array(self.wires.cell, VIA2, x0, low, x1, high)
        self.reach[net].append((x0, x1))

    def extend(self, net, x):
        self.reach[net].append((x, x))

    def draw(self):
        for net, (low, high) in self.spans.items():
            if not self.reach[net]:
                raise KitError(f"lo_buffer: nothing reaches the {net} track")
            left = min(x0 for x0, _ in self.reach[net])
            right = max(x1 for _, x1 in self.reach[net])
            self.wires.rect(METAL3, net, left, low, right, high)


def draw(kit):
    cell = kit.library.new_cell("lo_buffer")
    wires = Wires(cell)
    npn = kit.fixed("npn13G2")
    tie = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")
    unit = kit.pcell("nmosHV", "nmoshv_w4_l1", w="4u", l="1u", ng="1")
    switch = kit.pcell("nmosHV", "nmoshv_w10_l0p45", w="10u", l="0.45u", ng="1")
    capacitor = kit.pcell("cmim", "cmim_w11p55_l11p55", w="11.55u", l="11.55u")

    row_tracks = Tracks(wires, ROW_TRACKS)
    bus = Tracks(wires, BUS)

    draw_mirror_row(cell, wires, row_tracks, unit, tie)
    draw_switch(cell, wires, row_tracks, switch)
    draw_hbt_row(cell, wires, row_tracks, bus, npn, tie)

    lengths = segments()
    for x0, pattern, devices in BANKS:
        draw_bank(cell, wires, bus, kit, lengths, x0, pattern, devices)
    for x0, pin, base in CAPS:
        draw_capacitor(cell, wires, bus, row_tracks, capacitor, x0, pin, base)

    # pins on the edges
    for net in ("LOP", "LON"):
        bus.extend(net, LEFT_EDGE)
        label(cell, net, METAL3, LEFT_EDGE + 0.3, sum(BUS[net]) / 2)
    for net in ("LOBP", "LOBN"):
        bus.extend(net, RIGHT_EDGE)
        label(cell, net, METAL3, RIGHT_EDGE - 0.3, sum(BUS[net]) / 2)
    label(cell, "VCC", METAL3, BANKS[2][0] + 1.0, sum(BUS["VCC"]) / 2)

    row_tracks.draw()
    bus.draw()
    wires.check()
    return cell


def mos_x(index):
    return (index - MOS_CENTRE) * MOS_PITCH - 0.84


def draw_mirror_row(cell, wires, tracks, unit, tie):
    for index, kind in enumerate(MOS_ORDER):
        x = mos_x(index)
        cell.add(gdstk.Reference(unit, (x, 0)))
        rect(cell, GATPOLY, x + 0.34, -0.72, x + 1.34, 0)
        rect(cell, CONT, x + 0.76, -0.56, x + 0.92, -0.40)
        if kind == "D":
            # gate and both strips on a bar below, both strips up to the rail
            wires.rect(METAL1, "GND", x + 0.07, GATE_LINE[0], x + 1.61, GATE_LINE[1])
            for strip in (0.07, 1.45):
                wires.rect(METAL1, "GND", x + strip, GATE_LINE[1], x + strip + 0.16, 0)
                wires.rect(METAL1, "GND", x + strip, MOS_HEIGHT, x + strip + 0.16, GND_RAIL[0])
            continue
        wires.rect(METAL1, "IBLO", x + 0.64, GATE_LINE[0], x + 1.04, GATE_LINE[1])
        drain, source = MOS_NETS[kind]
        if drain == "IBLO":
            wires.rect(METAL1, "IBLO", x + 1.45, GATE_LINE[1], x + 1.61, 0)
        else:
            strip_up(cell, wires, tracks, drain, x + 1.38, x + 1.45)
        if source == "GND":
            wires.rect(METAL1, "GND", x + 0.07, MOS_HEIGHT, x + 0.23, GND_RAIL[0])
        else:
            strip_up(cell, wires, tracks, source, x, x + 0.07)

    # gate line and rail
    first, last = mos_x(1), mos_x(len(MOS_ORDER) - 2)
    wires.rect(METAL1, "IBLO", first + 0.64, GATE_LINE[0], last + 1.04, GATE_LINE[1])
    label(cell, "IBLO", METAL1, first + 0.84, sum(GATE_LINE) / 2)
    wires.rect(METAL1, "GND", RAIL_SPAN[0], GND_RAIL[0], RAIL_SPAN[1], GND_RAIL[1])
    label(cell, "GND", METAL1, RAIL_SPAN[0] + 0.5, sum(GND_RAIL) / 2)
    x = RAIL_SPAN[0] + 0.4
    while x < RAIL_SPAN[1] - 1.4:
        cell.add(gdstk.Reference(tie, (round(x, 3), GND_RAIL[0] + 0.2)))
        x += 6.0


def strip_up(cell, wires, tracks, net, pad_x, strip_x):
    """A strip carried above the Activ to a Via1 pad, then Metal2 up to its track."""
    wires.rect(METAL1, net, strip_x, MOS_HEIGHT, strip_x + 0.16, STRIP_PAD[1])
    wires.rect(METAL1, net, pad_x, STRIP_PAD[0], pad_x + 0.3, STRIP_PAD[1])
    cut_array(cell, VIA1, pad_x, STRIP_PAD[0], pad_x + 0.3, STRIP_PAD[1])
    tracks.drop(net, pad_x, pad_x + 0.3, STRIP_PAD[0])


def draw_switch(cell, wires, tracks, switch):
    x, y = SWITCH_X, SWITCH_Y
    cell.add(gdstk.Reference(switch, (x, y)))
    wires.rect(METAL1, "GND", x + 0.07, y + 10.0, x + 0.23, GND_RAIL[0])
    wires.rect(METAL1, "STACKOFF", x + 0.90, y + 10.0, x + 1.06, STRIP_PAD[1])
    wires.rect(METAL1, "STACKOFF", x + 0.83, STRIP_PAD[0], x + 1.13, STRIP_PAD[1])
    cut_array(cell, VIA1, x + 0.83, STRIP_PAD[0], x + 1.13, STRIP_PAD[1])
    tracks.drop("STACKOFF", x + 0.83, x + 1.13, STRIP_PAD[0])

    # gate contacted below
    rect(cell, GATPOLY, x + 0.34, y - 0.72, x + 0.79, y)
    rect(cell, CONT, x + 0.485, y - 0.56, x + 0.645, y - 0.40)
    wires.rect(METAL1, "ENABLE", x + 0.365, y - 0.68, x + 0.765, y - 0.28)
    label(cell, "ENABLE", METAL1, x + 0.565, y - 0.48)


def draw_hbt_row(cell, wires, row_tracks, bus, npn, tie):
    y = HBT_Y
    for kind, u, side in HBT_UNITS:
        cell.add(gdstk.Reference(npn, (u, y)))
        cell.add(gdstk.Reference(tie, (u - 0.5, y + TIE_STRIP[0])))
        if kind == "dummy":
            link(wires, "GND", u, side)
            x0, x1 = sorted((u + side * LINK[0], u + side * LINK[1]))
            wires.rect(METAL1, "GND", x0, y + TIE_STRIP[1], x1, y + BASE[0])
            wires.rect(METAL2, "GND", min(u, x0), y - 0.4, max(u, x1), y + 0.4)
            cut_array(cell, VIA1, x0, y - 0.4, x1, y + 0.4)
        elif kind in PAIR_NETS:
            collector, base = PAIR_NETS[kind]
            # emitter straight down to the tail track
            cut_array(cell, VIA2, u - 0.3, y - 0.45, u + 0.3, y + 0.45)
            wires.rect(METAL3, "TAIL", u - 0.3, ROW_TRACKS["TAIL"][1], u + 0.3, y + 0.45)
            row_tracks.extend("TAIL", u)
            # base down to its track, collector up to the bus, both on the outer side
            xb = u + side * BASE_JOG
            wires.rect(METAL1, base, xb - 0.15, y - JOG_PAD, xb + 0.15, y + BASE[0] + 0.1)
            cut_array(cell, VIA1, xb - 0.15, y - JOG_PAD, xb + 0.15, y - JOG_PAD + 0.4)
            row_tracks.drop(base, xb - 0.15, xb + 0.15, y - JOG_PAD + 0.4)
            xc = u + side * COLLECTOR_JOG
            wires.rect(METAL1, collector, xc - 0.15, y + COLLECTOR[0] + 0.1, xc + 0.15, y + JOG_PAD)
            cut_array(cell, VIA1, xc - 0.15, y + JOG_PAD - 0.4, xc + 0.15, y + JOG_PAD)
            bus.drop(collector, xc - 0.15, xc + 0.15, y + JOG_PAD - 0.4)
        else:
            number = int(kind[-1])
            node = "STACK" if number == 0 else f"STACK{number}"
            link(wires, node, u, side)
            x0, x1 = sorted((u + side * LINK[0], u + side * LINK[1]))
            if number == 0:
                wires.rect(METAL1, node, x0, y + COLLECTOR[1], x1, y + JOG_PAD)
                cut_array(cell, VIA1, x0, y + JOG_PAD - 0.4, x1, y + JOG_PAD)
                bus.drop(node, x0, x1, y + JOG_PAD - 0.4)
            else:
                # the emitter of the unit to the left lands on this one's link
                wires.rect(METAL2, node, u - HBT_PITCH, y - 0.4, x1, y + 0.4)
                cut_array(cell, VIA1, x0, y - 0.4, x1, y + 0.4)
            if number == 2:
                cut_array(cell, VIA2, u - 0.3, y - 0.45, u + 0.3, y + 0.45)
                wires.rect(METAL3, "STACKOFF", u - 0.3, ROW_TRACKS["STACKOFF"][0], u + 0.3, y + 0.45)
                row_tracks.extend("STACKOFF", u + 0.3)

    wires.rect(METAL1, "GND", TIE_SPAN[0], y + TIE_STRIP[0], TIE_SPAN[1], y + TIE_STRIP[1])
    # the tie strip down to the rail at both ends
    for x in (TIE_SPAN[0], RAIL_SPAN[1] - 0.6):
        wires.rect(METAL1, "GND", x, GND_RAIL[1], x + 0.6, y + TIE_STRIP[0])


def link(wires, net, u, side):
    """Collector strip to base strip through a Metal1 loop at one side of the unit."""
    y = HBT_Y
    x0, x1 = sorted((u + side * LINK[0], u + side * LINK[1]))
    wires.rect(METAL1, net, x0, y + BASE[0], x1, y + COLLECTOR[1])
    wires.rect(METAL1, net, min(u, x0), y + COLLECTOR[0], max(u, x1), y + COLLECTOR[1])
    wires.rect(METAL1, net, min(u, x0), y + BASE[0], max(u, x1), y + BASE[1])


def draw_bank(cell, wires, bus, kit, lengths, x0, pattern, devices):
    strips = {letter: [index for index, other in enumerate(pattern) if other == letter] for letter in devices}
    xs = [x0 + index * STRIP_PITCH for index in range(len(pattern))]
    for letter, (name, start, end) in devices.items():
        count, length = lengths[name]
        if len(strips[letter]) != count:
            raise KitError(f"lo_buffer: {name} has {count} segments, its bank {len(strips[letter])} strips")
        if count % 2:
            raise KitError(f"lo_buffer: {name} needs an even number of segments to end at the bus")
        part = kit.pcell("rsil", pcell_name(length), w="0.5u", l=f"{length:g}u")
        bottom, top = BANK_Y, BANK_Y + length
        for index in strips[letter]:
            cell.add(gdstk.Reference(part, (xs[index], bottom)))

        # ends: the first strip's and the last strip's lower heads
        for index, net in ((strips[letter][0], start), (strips[letter][-1], end)):
            x = xs[index]
            head_pad(cell, wires, net, x, bottom, -1)
            bus.drop(net, x + 0.1, x + 0.4, bottom - 0.07)

        # joints, alternately at the top and the bottom
        for joint, (a, b) in enumerate(zip(strips[letter], strips[letter][1:])):
            net = f"{name}.{joint + 1}"
            y, sign = (top, 1) if joint % 2 == 0 else (bottom, -1)
            edge = y + sign * 0.07
            if b == a + 1:
                wires.rect(METAL1, net, xs[a] + 0.02, edge, xs[b] + 0.48, y + sign * 0.33)
            elif letter == "A":
                lane = (y + sign * LANE[0], y + sign * LANE[1])
                for x in (xs[a], xs[b]):
                    wires.rect(METAL1, net, x + 0.02, edge, x + 0.48, lane[1])
                wires.rect(METAL1, net, xs[a] + 0.02, lane[0], xs[b] + 0.48, lane[1])
            else:
                for x in (xs[a], xs[b]):
                    head_pad(cell, wires, net, x, y, sign)
                wires.rect(METAL2, net, xs[a] + 0.02, edge, xs[b] + 0.48, y + sign * PAD_DEPTH)


def head_pad(cell, wires, net, x, y, sign):
    """The head's Metal1 grown to hold a Via1, with Metal2 over it."""
    box = (x + 0.02, y + sign * 0.07, x + 0.48, y + sign * PAD_DEPTH)
    wires.rect(METAL1, net, *box)
    cut_array(cell, VIA1, *box)
    wires.rect(METAL2, net, *box)


def draw_capacitor(cell, wires, bus, row_tracks, capacitor, x0, pin, base):
    y0 = CAP_Y
    cell.add(gdstk.Reference(capacitor, (x0, y0)))

    # top plate to a Metal5 island below the capacitor, then down to the pin's track
    island = (x0 + CAP_ISLAND[0], y0 + CAP_ISLAND[1], x0 + CAP_ISLAND[2], y0 + CAP_ISLAND[3])
    rect(cell, TOPMETAL1, island[0], island[1], island[2], y0 + 1.0)
    cut_array(cell, TOPVIA1, *island, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)
    via_stack(cell, *island, METAL2, METAL5)
    wires.shapes.append((METAL2, pin, island))
    middle = (island[0] + island[2]) / 2
    bus.drop(pin, middle - 0.3, middle + 0.3, island[1])

    # bottom plate widened into a tap, then down through the bus to the mirror-row track
    rect(cell, METAL5, x0 + CAP_TAP[0], y0 + CAP_TAP[1], x0 + CAP_TAP[2], y0 + CAP_TAP[3])
    stack = (x0 + CAP_STACK[0], y0 + CAP_STACK[1], x0 + CAP_STACK[2], y0 + CAP_STACK[3])
    via_stack(cell, *stack, METAL2, METAL5)
    wires.shapes.append((METAL2, base, stack))
    stub = (x0 + CAP_STUB[0], x0 + CAP_STUB[1])
    bus.drop(base, stub[0], stub[1], stack[1])
    low, high = BUS[base]
    row_tracks.drop(base, stub[0], stub[1], low)
