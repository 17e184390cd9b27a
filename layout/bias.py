import math

import gdstk

from kit import (
    CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2, VIA3,
    KitError, cut_array, label, rect, snap, via_stack,
)

# mirror row of 4u/2u units, a dummy at each end
# one IBRF unit sits inside the reference, because 13 units round the centre of an even
# reference cannot share its centroid; the two halves then mirror each other about it
UNIT_PITCH = 3.1
ROW_X = 2.4
ROW_ORDER = (
    "D"
    + "RILRILRILRILRILR"  # left half, outward to inward
    + "CMRMC"
    + "RLIRLIRLIRLIRLIRS"  # right half, inward to outward
    + "D"
)
UNIT_NET = {"M": "mirror", "C": "cascode", "R": "IBRF", "L": "IBLO", "I": "IBIF", "S": "sense"}
GATE_LINE = (4.32, 4.64)
VCC_RAIL = (-2.4, -1.0)
DRAIN_PAD = (-0.6, -0.3)

# bundle of horizontal Metal3 tracks under the mirror row, top to bottom
TRACKS = ("IBRF", "IBLO", "IBIF", "sense", "cascode", "EN", "disable", "enable", "kick", "mirror", "hold")
TRACK_TOP = -1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# enable and start-up pmos strip, in the same NWell below the bundle
STRIP_Y = -11.15
STRIP_RAIL = (STRIP_Y - 2.4, STRIP_Y - 1.0)
NWELL_BOTTOM = STRIP_Y - 2.7
NWELL_TOP = 5.2
VCC_LINK = (0.6, 1.6)

# nmos row on its substrate rail, then the HBT array beside the PTAT resistor
NMOS_Y = NWELL_BOTTOM - 5.5
GND_RAIL = (NMOS_Y - 2.2, NMOS_Y - 1.2)
ARRAY_X = 106.98
ARRAY_Y = NMOS_Y - 20.8
HBT_PITCH_X = 6.7
HBT_PITCH_Y = 7.11
HBT_HALF = (3.35, -3.33, 3.35, 3.78)  # left, bottom, right, top of the fixed cell about its centre
RING_GAP = 0.6
RING_WIDTH = 1.0
RESISTOR_PITCH = 2.0
RESISTOR_X = ARRAY_X - 6.15  # near heads of the PTAT segments
# base and collector columns in the array gaps, spread so that the cascodes above them
# keep their thick oxide 0.86 um apart (TGO.e)
GAP_COLUMNS = {"base_left": 1.55, "collector_left": 5.2, "base_right": 8.55, "collector_right": 11.85}

PAD = 0.4
TAB = 0.72


class Mos:
    """One HV MOS PCell with the strips and gate tab drawn round it."""

    def __init__(self, cell, device, x, y, w, l):
        cell.add(gdstk.Reference(device, (x, y)))
        self.cell = cell
        self.x = x
        self.y = y
        self.w = w
        self.l = l
        self.width = l + 0.68

    def strip(self, side):
        return snap(self.x + (0.15 if side == "left" else self.width - 0.15))

    def gate(self):
        return snap(self.x + 0.34 + self.l / 2)

    def gate_pad(self, above=True, centre=None):
        """Poly tab with one contact and a Metal1 pad; returns the pad box."""
        xc = self.gate() if centre is None else centre
        if centre is None:
            left, right = self.x + 0.34, self.x + 0.34 + self.l
        else:
            left, right = xc - 0.25, xc + 0.25
        if above:
            edge, sign = self.y + self.w, 1
        else:
            edge, sign = self.y, -1
        rect(self.cell, GATPOLY, left, edge, right, edge + sign * TAB)
        yc = edge + sign * 0.5
        rect(self.cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box = (xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
        rect(self.cell, METAL1, *box)
        return box

    def strip_pad(self, side, above=True):
        """The strip carried past the Activ to a Metal1 pad; returns the pad box."""
        xs = self.strip(side)
        if above:
            edge, far = self.y + self.w, self.y + self.w + 0.7
        else:
            edge, far = self.y, self.y - 0.7
        rect(self.cell, METAL1, xs - 0.08, edge, xs + 0.08, far)
        near = far - 0.4 if above else far + 0.4
        box = (xs - PAD / 2, min(near, far), xs + PAD / 2, max(near, far))
        rect(self.cell, METAL1, *box)
        return box

    def strip_to(self, side, y):
        xs = self.strip(side)
        edge = self.y if y < self.y else self.y + self.w
        rect(self.cell, METAL1, xs - 0.08, edge, xs + 0.08, y)


class Bundle:
    """Horizontal Metal3 tracks; drops from above on Metal2, rises from below on Metal4."""

    def __init__(self, cell):
        self.cell = cell
        self.y = {name: TRACK_TOP - index * TRACK_PITCH for index, name in enumerate(TRACKS)}
        self.reach = {name: [] for name in TRACKS}
        self.rises = []

    def span(self, net):
        y = self.y[net]
        return y - TRACK_WIDTH / 2, y + TRACK_WIDTH / 2

    def drop(self, net, x0, x1, top):
        """Metal2 from a Via1 pad that ends at top down to the track."""
        bottom, high = self.span(net)
        rect(self.cell, METAL2, x0, bottom, x1, top)
        cut_array(self.cell, VIA2, x0, bottom, x1, high)
        self.reach[net].append((x0, x1))

    def rise(self, net, pad):
        """A Metal1 pad stacked to Metal4, then Metal4 straight up to the track."""
        x0, y0, x1, y1 = pad
        bottom, top = self.span(net)
        via_stack(self.cell, x0, y0, x1, y1, METAL1, METAL4)
        for other_net, (left, low, right, high) in self.rises:
            if other_net != net and left < x1 + 0.21 and x0 < right + 0.21 and low < top and y0 < high:
                raise KitError(f"bias: Metal4 rises of {net} and {other_net} collide at x {x0:.2f}")
        rect(self.cell, METAL4, x0, y0, x1, top)
        cut_array(self.cell, VIA3, x0, bottom, x1, top)
        self.rises.append((net, (x0, y0, x1, top)))
        self.reach[net].append((x0, x1))

    def draw(self, ports):
        for net in TRACKS:
            if not self.reach[net]:
                raise KitError(f"bias: nothing reaches the {net} track")
            left = min(x0 for x0, _ in self.reach[net])
            right = max(x1 for _, x1 in self.reach[net])
            if net in ports:
                left = VCC_LINK[0]
            bottom, top = self.span(net)
            rect(self.cell, METAL3, left, bottom, right, top)
            if net in ports:
                label(self.cell, ports[net], METAL3, left + 0.3, self.y[net])


def ntaps(cell, tap, y, x0, x1, pitch=10.0):
    count = int((x1 - x0) // pitch) + 2
    step = (x1 - x0) / (count - 1)
    for index in range(count):
        cell.add(gdstk.Reference(tap, (snap(x0 + index * step), y)))


def draw(kit):
    cell = kit.library.new_cell("bias")

    npn = kit.fixed("npn13G2")
    unit = kit.pcell("pmosHV", "pmoshv_w4_l2", w="4u", l="2u", ng="1")
    long_pmos = kit.pcell("pmosHV", "pmoshv_w0p5_l60", w="0.5u", l="60u", ng="1")
    small_pmos = kit.pcell("pmosHV", "pmoshv_w1_l1", w="1u", l="1u", ng="1")
    cascode_nmos = kit.pcell("nmosHV", "nmoshv_w4_l1", w="4u", l="1u", ng="1")
    nmos_w1_l1 = kit.pcell("nmosHV", "nmoshv_w1_l1", w="1u", l="1u", ng="1")
    nmos_w1_l2 = kit.pcell("nmosHV", "nmoshv_w1_l2", w="1u", l="2u", ng="1")
    nmos_w0p5_l1 = kit.pcell("nmosHV", "nmoshv_w0p5_l1", w="0.5u", l="1u", ng="1")
    nmos_w0p5_l2 = kit.pcell("nmosHV", "nmoshv_w0p5_l2", w="0.5u", l="2u", ng="1")
    nmos_w2_l2 = kit.pcell("nmosHV", "nmoshv_w2_l2", w="2u", l="2u", ng="1")
    resistor = kit.pcell("rsil", "rsil_w1_l99p3", w="1u", l="99.3u")
    ptap = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")
    ntap = kit.pcell("ntap1", "ntap1_1u", w="1u", l="1u")

    bundle = Bundle(cell)

    # mirror row
    row_end = ROW_X + (len(ROW_ORDER) - 1) * UNIT_PITCH + 2.68
    for index, kind in enumerate(ROW_ORDER):
        x = snap(ROW_X + index * UNIT_PITCH)
        cell.add(gdstk.Reference(unit, (x, 0)))
        rect(cell, METAL1, x + 0.07, VCC_RAIL[1], x + 0.23, 0)
        if kind == "D":
            # dummy with its gate contacted below, tied into the rail by both strips
            rect(cell, GATPOLY, x + 0.34, -0.72, x + 2.34, 0)
            rect(cell, CONT, x + 1.26, -0.56, x + 1.42, -0.40)
            rect(cell, METAL1, x + 2.45, -0.3, x + 2.61, 0)
            rect(cell, METAL1, x + 0.07, VCC_RAIL[1], x + 2.61, -0.3)
            continue
        rect(cell, GATPOLY, x + 0.34, 4.0, x + 2.34, 4.70)
        rect(cell, CONT, x + 1.26, 4.40, x + 1.42, 4.56)
        rect(cell, METAL1, x + 2.45, DRAIN_PAD[0], x + 2.61, 0)
        drain = (x + 2.38, DRAIN_PAD[0], x + 2.68, DRAIN_PAD[1])
        rect(cell, METAL1, *drain)
        cut_array(cell, VIA1, *drain)
        net = UNIT_NET[kind]
        top = DRAIN_PAD[1]
        if net == "mirror":
            # the reference units' drains come up to the gate line as well
            top = GATE_LINE[1]
            cut_array(cell, VIA1, drain[0], GATE_LINE[0], drain[2], GATE_LINE[1])
        bundle.drop(net, drain[0], drain[2], top)
    # one pSD over the row, since the units' own implants stand closer than pSD.b allows
    rect(cell, PSD, ROW_X - 0.18, -0.4, row_end + 0.18, 4.4)
    first_gate = ROW_X + UNIT_PITCH + 0.34
    last_gate = ROW_X + (len(ROW_ORDER) - 2) * UNIT_PITCH + 2.34
    rect(cell, METAL1, first_gate, GATE_LINE[0], last_gate, GATE_LINE[1])

    # supply rails, their link and the well taps
    # the strip row's last device, the IBRF hold inverter, sits past the mirror row's end
    rail_end = row_end + 5.4
    rect(cell, METAL1, VCC_LINK[0], VCC_RAIL[0], row_end, VCC_RAIL[1])
    rect(cell, METAL1, VCC_LINK[0], STRIP_RAIL[0], rail_end, STRIP_RAIL[1])
    rect(cell, METAL1, VCC_LINK[0], STRIP_RAIL[0], VCC_LINK[1], VCC_RAIL[1])
    ntaps(cell, ntap, VCC_RAIL[0] + 0.2, ROW_X + 1.0, row_end - 2.0)
    ntaps(cell, ntap, STRIP_RAIL[0] + 0.2, ROW_X + 1.0, rail_end - 2.0)
    rect(cell, NWELL, 0, NWELL_BOTTOM, rail_end + 0.6, NWELL_TOP)
    label(cell, "VCC", METAL1, VCC_LINK[0] + 0.5, (VCC_RAIL[0] + VCC_RAIL[1]) / 2)

    # enable level shift and start-up pull-up, sources on the lower rail
    level_p = Mos(cell, long_pmos, 1.9, STRIP_Y, 0.5, 60)
    invert_p = Mos(cell, small_pmos, 63.2, STRIP_Y, 1, 1)
    off_mirror = Mos(cell, small_pmos, 65.5, STRIP_Y, 1, 1)
    kick_pullup = Mos(cell, long_pmos, 67.8, STRIP_Y, 0.5, 60)
    hold_p = Mos(cell, small_pmos, 129.1, STRIP_Y, 1, 1)
    rect(cell, PSD, level_p.x - 0.18, STRIP_Y - 0.4, hold_p.x + hold_p.width + 0.18, STRIP_Y + 1.4)
    level_p.strip_to("left", STRIP_RAIL[1])
    bundle.rise("disable", level_p.strip_pad("right"))
    bundle.rise("EN", level_p.gate_pad(centre=level_p.strip("right") - 0.69))
    invert_p.strip_to("left", STRIP_RAIL[1])
    bundle.rise("enable", invert_p.strip_pad("right"))
    bundle.rise("disable", invert_p.gate_pad())
    off_mirror.strip_to("left", STRIP_RAIL[1])
    bundle.rise("mirror", off_mirror.strip_pad("right"))
    bundle.rise("enable", off_mirror.gate_pad())
    kick_pullup.strip_to("right", STRIP_RAIL[1])
    bundle.rise("kick", kick_pullup.strip_pad("left"))
    bundle.rise("disable", kick_pullup.gate_pad(centre=kick_pullup.strip("left") + 0.70))
    hold_p.strip_to("left", STRIP_RAIL[1])
    bundle.rise("hold", hold_p.strip_pad("right"))
    bundle.rise("enable", hold_p.gate_pad())

    # nmos row over the resistor, sources on the substrate rail
    hold_n = Mos(cell, nmos_w1_l1, 58.0, NMOS_Y, 1, 1)
    off_ibrf = Mos(cell, nmos_w1_l1, 70.8, NMOS_Y, 1, 1)
    level_n = Mos(cell, nmos_w1_l2, 74.0, NMOS_Y, 1, 2)
    invert_n = Mos(cell, nmos_w1_l1, 78.5, NMOS_Y, 1, 1)
    off_cascode = Mos(cell, nmos_w1_l1, 81.7, NMOS_Y, 1, 1)
    off_kick = Mos(cell, nmos_w0p5_l1, 84.9, NMOS_Y, 0.5, 1)
    sense_diode = Mos(cell, nmos_w2_l2, 88.1, NMOS_Y, 2, 2)
    sense_sink = Mos(cell, nmos_w2_l2, 92.3, NMOS_Y, 2, 2)
    kick = Mos(cell, nmos_w0p5_l2, 96.5, NMOS_Y, 0.5, 2)
    for device, drain, gate in (
        (hold_n, "hold", "enable"),
        (off_ibrf, "IBRF", "hold"),
        (level_n, "disable", "EN"),
        (invert_n, "enable", "disable"),
        (off_cascode, "cascode", "disable"),
        (off_kick, "kick", "disable"),
        (sense_diode, "sense", "sense"),
        (sense_sink, "kick", "sense"),
    ):
        device.strip_to("left", GND_RAIL[1])
        bundle.rise(drain, device.strip_pad("right"))
        bundle.rise(gate, device.gate_pad())
    kick.strip_to("left", GND_RAIL[1])
    bundle.rise("kick", kick.gate_pad())
    # kick drain to the mirror track in one Metal4 wire
    bundle.rise("mirror", kick.strip_pad("right"))

    # cascodes and the base clamp straight over the array, down to its gap columns
    base_left = ARRAY_X + GAP_COLUMNS["base_left"]
    collector_left = ARRAY_X + GAP_COLUMNS["collector_left"]
    base_right = ARRAY_X + GAP_COLUMNS["base_right"]
    cascode1 = Mos(cell, cascode_nmos, snap(base_left - 0.15), NMOS_Y, 4, 1)
    cascode2 = Mos(cell, cascode_nmos, snap(collector_left - 0.15), NMOS_Y, 4, 1)
    off_base = Mos(cell, nmos_w1_l1, snap(base_right - 0.15), NMOS_Y, 1, 1)
    bundle.rise("cascode", cascode1.strip_pad("right"))
    bundle.rise("cascode", cascode1.gate_pad())
    bundle.rise("mirror", cascode2.strip_pad("right"))
    bundle.rise("cascode", cascode2.gate_pad())
    bundle.rise("disable", off_base.gate_pad())
    off_base.strip_to("right", GND_RAIL[1])
    down_pads = {}
    for name, device, side in (("base_left", cascode1, "left"), ("collector_left", cascode2, "left"),
                               ("base_right", off_base, "left")):
        pad = device.strip_pad(side, above=False)
        via_stack(cell, *pad, METAL1, METAL3)
        down_pads[name] = pad

    bundle.draw({"IBRF": "IBRF", "IBLO": "IBLO", "IBIF": "IBIF", "EN": "EN", "enable": "ENABLE"})

    # substrate rail and the ring round the array
    ring_left = ARRAY_X - HBT_HALF[0] - RING_GAP - RING_WIDTH
    ring_right = ARRAY_X + 2 * HBT_PITCH_X + HBT_HALF[2] + RING_GAP + RING_WIDTH
    ring_bottom = ARRAY_Y + HBT_HALF[1] - RING_GAP - RING_WIDTH
    rect(cell, METAL1, VCC_LINK[0], GND_RAIL[0], ring_right, GND_RAIL[1])
    rect(cell, METAL1, ring_left, ring_bottom, ring_left + RING_WIDTH, GND_RAIL[1])
    rect(cell, METAL1, ring_right - RING_WIDTH, ring_bottom, ring_right, GND_RAIL[1])
    rect(cell, METAL1, ring_left, ring_bottom, ring_right, ring_bottom + RING_WIDTH)
    for index in range(16):
        cell.add(gdstk.Reference(ptap, (snap(2.0 + index * 8.0), GND_RAIL[0])))
    for row in range(3):
        y = snap(ARRAY_Y + row * HBT_PITCH_Y - 0.5)
        cell.add(gdstk.Reference(ptap, (ring_left, y)))
        cell.add(gdstk.Reference(ptap, (ring_right - RING_WIDTH, y)))
    for column in range(3):
        cell.add(gdstk.Reference(ptap, (snap(ARRAY_X + column * HBT_PITCH_X - 0.5), ring_bottom)))
    label(cell, "GND", METAL1, VCC_LINK[0] + 0.5, (GND_RAIL[0] + GND_RAIL[1]) / 2)

    # delta-V_BE array with xq1 in the middle
    for row in range(3):
        for column in range(3):
            cell.add(gdstk.Reference(npn, (ARRAY_X + column * HBT_PITCH_X, ARRAY_Y + row * HBT_PITCH_Y)))
    xq1_x = ARRAY_X + HBT_PITCH_X
    xq1_y = ARRAY_Y + HBT_PITCH_Y
    columns_left = ARRAY_X - 0.975
    columns_right = ARRAY_X + 2 * HBT_PITCH_X + 0.975
    gaps = [ARRAY_X + 0.5 * HBT_PITCH_X, ARRAY_X + 1.5 * HBT_PITCH_X]
    verticals = {name: ARRAY_X + x for name, x in GAP_COLUMNS.items()}
    for row in range(3):
        yc = ARRAY_Y + row * HBT_PITCH_Y
        base_y = yc - 1.14
        collector_y = yc + 1.13
        rect(cell, METAL1, columns_left, yc - 1.26, columns_right, yc - 1.02)
        if row == 1:
            rect(cell, METAL1, ARRAY_X - 0.925, yc + 1.01, verticals["collector_left"] + PAD / 2, yc + 1.25)
            rect(cell, METAL1, verticals["collector_right"] - PAD / 2, yc + 1.01,
                 ARRAY_X + 2 * HBT_PITCH_X + 0.925, yc + 1.25)
        else:
            rect(cell, METAL1, ARRAY_X - 0.925, yc + 1.01, ARRAY_X + 2 * HBT_PITCH_X + 0.925, yc + 1.25)
        for name, x in verticals.items():
            y = base_y if name.startswith("base") else collector_y
            via_stack(cell, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, METAL1, METAL3)
        # emitter stubs on Metal2 from each xq2 to the gap columns
        if row == 1:
            rect(cell, METAL2, ARRAY_X, yc - 0.4, gaps[0], yc + 0.4)
            rect(cell, METAL2, gaps[1], yc - 0.4, ARRAY_X + 2 * HBT_PITCH_X, yc + 0.4)
        else:
            rect(cell, METAL2, ARRAY_X, yc - 0.4, ARRAY_X + 2 * HBT_PITCH_X, yc + 0.4)
    for x in gaps:
        rect(cell, METAL2, x - 0.4, ARRAY_Y - 0.4, x + 0.4, ARRAY_Y + 2 * HBT_PITCH_Y + 0.4)
    for name, x in verticals.items():
        top = ARRAY_Y + 2 * HBT_PITCH_Y + (-1.14 if name.startswith("base") else 1.13) + PAD / 2
        if name in down_pads:
            top = down_pads[name][3]
        bottom = ARRAY_Y + (-1.14 if name.startswith("base") else 1.13) - PAD / 2
        rect(cell, METAL3, x - PAD / 2, bottom, x + PAD / 2, top)

    # xq1 collector to its base inside the cell, emitter to the ring on Metal3
    for side in (-1, 1):
        rect(cell, METAL1, xq1_x + side * 0.6, xq1_y - 1.26, xq1_x + side * 0.85, xq1_y + 1.25)
    rect(cell, METAL3, xq1_x - PAD / 2, ring_bottom, xq1_x + PAD / 2, GND_RAIL[1])
    cut_array(cell, VIA2, xq1_x - PAD / 2, xq1_y - 0.5, xq1_x + PAD / 2, xq1_y + 0.5)
    via_stack(cell, xq1_x - PAD / 2, ring_bottom + 0.1, xq1_x + PAD / 2, ring_bottom + RING_WIDTH - 0.1,
              METAL1, METAL3)
    via_stack(cell, xq1_x - PAD / 2, GND_RAIL[0] + 0.1, xq1_x + PAD / 2, GND_RAIL[1] - 0.1, METAL1, METAL3)

    # PTAT segments side by side, joined at alternate ends
    heads = []
    for index in range(8):
        y = snap(ARRAY_Y + 2 * HBT_PITCH_Y - 0.5 - index * RESISTOR_PITCH)
        cell.add(gdstk.Reference(resistor, (RESISTOR_X, y), rotation=math.pi / 2))
        heads.append(y)
    near = (RESISTOR_X + 0.07, RESISTOR_X + 0.33)
    far = (RESISTOR_X - 99.63, RESISTOR_X - 99.37)
    for index in range(7):
        ends = far if index % 2 == 0 else near
        rect(cell, METAL1, ends[0], heads[index + 1] + 0.02, ends[1], heads[index] + 0.98)
    emitter_pad = (RESISTOR_X + 0.07, heads[0] + 0.3, RESISTOR_X + 0.47, heads[0] + 0.7)
    rect(cell, METAL1, *emitter_pad)
    via_stack(cell, *emitter_pad, METAL1, METAL2)
    row2 = ARRAY_Y + 2 * HBT_PITCH_Y
    rect(cell, METAL2, RESISTOR_X + 0.07, row2 - 0.4, ARRAY_X, row2 + 0.4)
    rect(cell, METAL1, RESISTOR_X + 0.07, heads[7] + 0.3, ring_left, heads[7] + 0.7)

    # tied dummy segments at both ends of the row, the upper one to the substrate rail and
    # the lower one to the ring's bottom bar, carried out under the whole row
    upper = snap(heads[0] + RESISTOR_PITCH)
    lower = snap(heads[7] - RESISTOR_PITCH)
    for y in (upper, lower):
        cell.add(gdstk.Reference(resistor, (RESISTOR_X, y), rotation=math.pi / 2))
    rect(cell, METAL1, far[0], ring_bottom, ring_left, ring_bottom + RING_WIDTH)
    for ends in (near, far):
        rect(cell, METAL1, ends[0], upper + 0.02, ends[1], GND_RAIL[0])
        rect(cell, METAL1, ends[0], ring_bottom, ends[1], lower + 0.98)

    return cell
