import math
import re
from pathlib import Path

import gdstk

from kit import (
    CONT,
    GATPOLY,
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
    KitError,
    cut_array,
    label,
    rect,
    via_stack,
)

THICK_OXIDE = (44, 0)

# The block is mirrored about x = 0, the axis between CP and CN. The quad's collectors arrive
# at the bottom edge and the IF outputs leave at the top. Bottom to top: the r_l pair over
# r_cm, the capacitors, the follower row between its base and IF tracks, the sink row.

# follower and sink rows: P, N, R (reference), D (tied dummy); every row reads the same
# both ways, so both sides share one centroid
FOLLOWERS = "D" + "PNPNNPNP" + "D"
SINKS = "D" + "PN" * 14 + "R" + "NP" * 14 + "D"

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "if_out.spice"
PASSIVE = re.compile(r"^(x\w+) \S+ \S+ (?:GND rsil|cap_cmim) w=([0-9.]+)u l=([0-9.]+)u$", re.MULTILINE)


def schematic_sizes(path=SCHEMATIC):
    """(w, l) in um of the loads and capacitors, read from the schematic, so that the drawing
    follows a change of R_L or of the IF pole without a second copy of the numbers."""
    sizes = {name: (float(w), float(l)) for name, w, l in PASSIVE.findall(Path(path).read_text())}
    names = ("xrcm", "xrlp", "xrln", "xcif", "xccmp", "xccmn")
    if sorted(sizes) != sorted(names):
        raise KitError(f"{path} must hold the passives {', '.join(names)} (found {', '.join(sorted(sizes))})")
    for left, right in (("xrlp", "xrln"), ("xccmp", "xccmn")):
        if sizes[left] != sizes[right]:
            raise KitError(f"{path}: {left} and {right} differ, so the block cannot be drawn symmetric")
    return sizes


SIZES = schematic_sizes()

# loads
R_L = SIZES["xrlp"]
R_CM = SIZES["xrcm"]
TOP_LINE = (1.0, 1.6)
R_CM_Y = 2.8
R_L_Y = R_CM_Y + R_CM[0] + 2.0
INNER_END = 3.4
SPINE = (1.2, 3.2)
HEAD_PAD = 1.0

# capacitors: C_IF on the axis, the common-mode pair beside it, all as (w, l) = (x, y)
C_IF = SIZES["xcif"]
C_CM = SIZES["xccmp"]
CAP_GAP = 4.0
PLATE_RIM = 0.6
ISLAND = 2.0
ISLAND_GAP = 1.0
CAP_Y = R_L_Y + R_L[0] + 1.0 + ISLAND + ISLAND_GAP + PLATE_RIM
VCC_X = 36.0

# follower row, y from the row's centre
FOLLOWER_PITCH = 6.7
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
BASE_PAD = (-2.4, -1.8)
TIE_STRIP = (-4.9, -3.9)
CN_TRACK = (-6.4, -5.8)
CP_TRACK = (-7.6, -7.0)
VCC_RAIL = (4.3, 5.5)
IFP_TRACK = (6.3, 7.1)
IFN_TRACK = (7.7, 8.5)
LINK = (2.2, 2.7)
EMITTER = 0.3
BASE_JOG = 0.4

# sink row, y from the bottom of the units' Activ
SINK_PITCH = 2.2
SINK_W = 10.0
SINK_L = 1.0
SINK_ABOVE_FOLLOWERS = 10.5
SOURCE_STRIP = (0.07, 0.23)
DRAIN_STRIP = (1.45, 1.61)
DRAIN_PAD = (-1.3, -0.7)
GATE_TAB = 0.72
IBIF_LINE = (11.1, 11.7)
GND_RAIL = (12.4, 13.6)
SINK_TIE_EVERY = 5
GND_X = 67.0
PIN_METAL5 = 2.0


def pcell_name(kind, width, length):
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


def centred(count, pitch):
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


def draw(kit):
    top = kit.library.new_cell("if_out")
    npn = kit.fixed("npn13G2")
    tie = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")
    load = kit.pcell("rsil", pcell_name("rsil", *R_L), w=f"{R_L[0]:g}u", l=f"{R_L[1]:g}u")
    common = kit.pcell("rsil", pcell_name("rsil", *R_CM), w=f"{R_CM[0]:g}u", l=f"{R_CM[1]:g}u")
    filter_cap = kit.pcell("cmim", pcell_name("cmim", *C_IF), w=f"{C_IF[0]:g}u", l=f"{C_IF[1]:g}u")
    cm_cap = kit.pcell("cmim", pcell_name("cmim", *C_CM), w=f"{C_CM[0]:g}u", l=f"{C_CM[1]:g}u")
    sink = kit.pcell("nmosHV", pcell_name("nmoshv", SINK_W, SINK_L), w=f"{SINK_W:g}u", l=f"{SINK_L:g}u", ng="1")

    follower_y = CAP_Y + C_IF[1] + PLATE_RIM + ISLAND_GAP + ISLAND + 0.5 - CP_TRACK[0]
    sink_y = follower_y + SINK_ABOVE_FOLLOWERS
    draw_loads(top, load, common)
    draw_capacitors(top, filter_cap, cm_cap, follower_y)
    draw_followers(top, npn, tie, follower_y)
    draw_sinks(top, sink, tie, sink_y, follower_y)

    # ground: the follower ties' strip and the sink rail, joined outside both rows
    for side in (-1, 1):
        x0, x1 = sorted((side * GND_X, side * (GND_X + 1.0)))
        rect(top, METAL1, x0, follower_y + TIE_STRIP[0], x1, sink_y + GND_RAIL[1])
    rect(top, METAL1, -GND_X - 1.0, follower_y + TIE_STRIP[0], GND_X + 1.0, follower_y + TIE_STRIP[1])
    return top


def draw_loads(top, load, common):
    width, length = R_L
    # r_lp turned to run left from the axis, r_ln its mirror image
    top.add(gdstk.Reference(load, (-INNER_END, R_L_Y), rotation=math.pi / 2))
    top.add(gdstk.Reference(load, (INNER_END, R_L_Y), rotation=math.pi / 2, x_reflection=True))
    top.add(gdstk.Reference(common, (R_CM[1] / 2, R_CM_Y), rotation=math.pi / 2))

    # inner heads: cp and cn climb on metal4 from the bottom edge to the capacitors
    spine_top = CAP_Y - PLATE_RIM - ISLAND_GAP
    for side, net in ((-1, "CP"), (1, "CN")):
        head = side * (INNER_END - 0.07)
        x0, x1 = sorted((head, side * SPINE[0]))
        rect(top, METAL1, x0, R_L_Y + 0.02, x1, R_L_Y + width - 0.02)
        s0, s1 = sorted((side * SPINE[0], side * SPINE[1]))
        via_stack(top, s0, R_L_Y + 0.2, s1, R_L_Y + width - 0.2, METAL1, METAL4)
        rect(top, METAL4, s0, 0, s1, spine_top)
        label(top, net, METAL4, side * sum(SPINE) / 2, 0.5)

    # outer heads of r_l and the top head of r_cm meet on the top line
    far = INNER_END + length + 0.07
    for side in (-1, 1):
        x0, x1 = sorted((side * far, side * (far + HEAD_PAD)))
        rect(top, METAL1, x0, R_L_Y + 0.02, x1, R_L_Y + width - 0.02)
        cut_array(top, VIA1, x0, R_L_Y + 0.3, x1, R_L_Y + width - 0.3)
        rect(top, METAL2, x0, TOP_LINE[0], x1, R_L_Y + width - 0.3)
    rect(top, METAL2, -far - HEAD_PAD, TOP_LINE[0], far + HEAD_PAD, TOP_LINE[1])
    common_head = R_CM[1] / 2 + 0.07
    rect(top, METAL1, -common_head - HEAD_PAD, R_CM_Y + 0.02, -common_head, R_CM_Y + R_CM[0] - 0.02)
    cut_array(top, VIA1, -common_head - HEAD_PAD, R_CM_Y + 0.3, -common_head, R_CM_Y + R_CM[0] - 0.3)
    rect(top, METAL2, -common_head - HEAD_PAD, TOP_LINE[0], -common_head, R_CM_Y + R_CM[0] - 0.3)

    # r_cm's supply head to the right-hand vcc column
    rect(top, METAL1, common_head, R_CM_Y + 0.02, common_head + HEAD_PAD, R_CM_Y + R_CM[0] - 0.02)
    cut_array(top, VIA1, common_head, R_CM_Y + 0.3, common_head + HEAD_PAD, R_CM_Y + R_CM[0] - 0.3)
    rect(top, METAL2, common_head, R_CM_Y + 0.3, VCC_X + 1.0, R_CM_Y + R_CM[0] - 0.3)


def draw_capacitors(top, filter_cap, cm_cap, follower_y):
    half = C_IF[0] / 2
    top.add(gdstk.Reference(filter_cap, (-half, CAP_Y)))
    cm_inner = half + CAP_GAP
    cm_outer = cm_inner + C_CM[0]
    top.add(gdstk.Reference(cm_cap, (-cm_outer, CAP_Y)))
    top.add(gdstk.Reference(cm_cap, (cm_inner, CAP_Y)))

    # islands below and above c_if: cp from its top plate through topvia1, cn from its
    # bottom plate, each over its own metal4 column
    below = (CAP_Y - PLATE_RIM - ISLAND_GAP - ISLAND, CAP_Y - PLATE_RIM - ISLAND_GAP)
    above = (CAP_Y + C_IF[1] + PLATE_RIM + ISLAND_GAP, CAP_Y + C_IF[1] + PLATE_RIM + ISLAND_GAP + ISLAND)
    cp = (-SPINE[1], -SPINE[0])
    cn = (SPINE[0], SPINE[1])
    for y0, y1 in (below, above):
        via_stack(top, cp[0], y0, cp[1], y1, METAL4, METAL5)
        topvia(top, cp[0], y0, cp[1], y1)
        via_stack(top, cn[0], y0, cn[1], y1, METAL4, METAL5)
    rect(top, TOPMETAL1, cp[0], below[0], cp[1], CAP_Y + 2.0)
    rect(top, TOPMETAL1, cp[0], CAP_Y + C_IF[1] - 2.0, cp[1], above[1])
    rect(top, METAL5, cn[0], below[0], cn[1], CAP_Y)
    rect(top, METAL5, cn[0], CAP_Y + C_IF[1], cn[1], above[1])

    # common-mode pair: top plates to the islands below c_if, bottom plates to vcc
    leg = (cm_inner + C_CM[0] / 2 - 1.0, cm_inner + C_CM[0] / 2 + 1.0)
    for side, island in ((-1, cp), (1, cn)):
        x0, x1 = sorted((side * leg[0], side * leg[1]))
        rect(top, TOPMETAL1, x0, below[0], x1, CAP_Y + 2.0)
        b0, b1 = sorted((side * leg[1], island[1] if side < 0 else island[0]))
        rect(top, TOPMETAL1, b0, below[0], b1, below[1])
        if side > 0:
            topvia(top, cn[0], below[0], cn[1], below[1])
        rim = cm_outer + PLATE_RIM
        t0, t1 = sorted((side * (rim - 0.5), side * (VCC_X + 1.0)))
        rect(top, METAL5, t0, CAP_Y + 2.0, t1, CAP_Y + 4.0)
        v0, v1 = sorted((side * (VCC_X - 1.0), side * (VCC_X + 1.0)))
        via_stack(top, v0, CAP_Y + 2.0, v1, CAP_Y + 4.0, METAL2, METAL5)
        bottom = R_CM_Y + 0.3 if side > 0 else CAP_Y + 2.0
        rect(top, METAL2, v0, bottom, v1, follower_y + VCC_RAIL[1])
        cut_array(top, VIA1, v0, follower_y + VCC_RAIL[0], v1, follower_y + VCC_RAIL[1])

    # risers from the upper islands to the follower row's base tracks
    rect(top, METAL4, cp[0], above[0], cp[1], follower_y + CP_TRACK[1])
    cut_array(top, VIA3, cp[0], follower_y + CP_TRACK[0], cp[1], follower_y + CP_TRACK[1])
    rect(top, METAL4, cn[0], above[0], cn[1], follower_y + CN_TRACK[1])
    cut_array(top, VIA3, cn[0], follower_y + CN_TRACK[0], cn[1], follower_y + CN_TRACK[1])


def topvia(cell, x0, y0, x1, y1):
    cut_array(cell, TOPVIA1, x0, y0, x1, y1, cut=TOPVIA_CUT, space=TOPVIA_SPACE, enclosure=0.42)


def draw_followers(top, npn, tie, y):
    xs = centred(len(FOLLOWERS), FOLLOWER_PITCH)
    tracks = {"P": (CP_TRACK, IFP_TRACK), "N": (CN_TRACK, IFN_TRACK)}
    for kind, x in zip(FOLLOWERS, xs):
        top.add(gdstk.Reference(npn, (x, y)))
        top.add(gdstk.Reference(tie, (x - 0.5, y + TIE_STRIP[0])))
        if kind == "D":
            # collector and base to the tie strip, the emitter down to it through via1
            side = -1 if x < 0 else 1
            l0, l1 = sorted((x + side * LINK[0], x + side * LINK[1]))
            rect(top, METAL1, l0, y + TIE_STRIP[1] - 0.1, l1, y + COLLECTOR[1])
            rect(top, METAL1, min(x, l0), y + COLLECTOR[0], max(x, l1), y + COLLECTOR[1])
            rect(top, METAL1, min(x, l0), y + BASE[0], max(x, l1), y + BASE[1])
            rect(top, METAL2, x - EMITTER, y + TIE_STRIP[0], x + EMITTER, y)
            cut_array(top, VIA1, x - EMITTER, y + TIE_STRIP[0], x + EMITTER, y + TIE_STRIP[1])
            continue
        base_track, if_track = tracks[kind]

        # collector up to the vcc rail
        rect(top, METAL1, x - 0.925, y + COLLECTOR[0], x + 0.925, y + VCC_RAIL[1])

        # base down to its track
        rect(top, METAL1, x - BASE_JOG, y + BASE_PAD[0], x + BASE_JOG, y + BASE[1])
        cut_array(top, VIA1, x - BASE_JOG, y + BASE_PAD[0], x + BASE_JOG, y + BASE_PAD[1])
        rect(top, METAL2, x - BASE_JOG, y + base_track[0], x + BASE_JOG, y + BASE_PAD[1])
        cut_array(top, VIA2, x - BASE_JOG, y + base_track[0], x + BASE_JOG, y + base_track[1])

        # emitter up to its if track
        rect(top, METAL2, x - EMITTER, y, x + EMITTER, y + if_track[1])
        cut_array(top, VIA2, x - EMITTER, y + if_track[0], x + EMITTER, y + if_track[1])

    active = [x for kind, x in zip(FOLLOWERS, xs) if kind != "D"]
    for track in (CP_TRACK, CN_TRACK):
        rect(top, METAL3, active[0] - 1.0, y + track[0], active[-1] + 1.0, y + track[1])
    rect(top, METAL1, -VCC_X - 1.0, y + VCC_RAIL[0], VCC_X + 1.0, y + VCC_RAIL[1])
    label(top, "VCC", METAL1, -VCC_X, y + sum(VCC_RAIL) / 2)


def draw_sinks(top, sink, tie, y, follower_y):
    units = centred(len(SINKS), SINK_PITCH)
    # each unit's origin is its Activ corner, half its width left of the unit's centre
    half_width = (SINK_L + 0.68) / 2
    origins = [x - half_width for x in units]
    tracks = {"P": IFP_TRACK, "N": IFN_TRACK}
    stubs = []
    for kind, x in zip(SINKS, origins):
        top.add(gdstk.Reference(sink, (x, y)))
        source = (x + SOURCE_STRIP[0], x + SOURCE_STRIP[1])
        drain = (x + DRAIN_STRIP[0], x + DRAIN_STRIP[1])
        gate = x + 0.34 + SINK_L / 2

        # gate tab above the Activ with its contact
        rect(top, GATPOLY, x + 0.34, y + SINK_W, x + 0.34 + SINK_L, y + SINK_W + GATE_TAB)
        contact_y = y + SINK_W + 0.5
        rect(top, CONT, gate - 0.08, contact_y - 0.08, gate + 0.08, contact_y + 0.08)
        rect(top, METAL1, source[0], y + SINK_W, source[1], y + GND_RAIL[1])
        if kind == "D":
            rect(top, METAL1, gate - 0.2, contact_y - 0.2, gate + 0.2, y + GND_RAIL[1])
            rect(top, METAL1, drain[0], y + SINK_W, drain[1], y + GND_RAIL[1])
            continue
        rect(top, METAL1, gate - 0.2, contact_y - 0.2, gate + 0.2, y + IBIF_LINE[1])
        cut_array(top, VIA1, gate - 0.2, y + IBIF_LINE[0], gate + 0.2, y + IBIF_LINE[1])
        if kind == "R":
            rect(top, METAL1, drain[0], y + SINK_W, drain[1], y + IBIF_LINE[0])
            rect(top, METAL1, drain[0] - 0.12, y + IBIF_LINE[0], drain[1] + 0.12, y + IBIF_LINE[1])
            cut_array(top, VIA1, drain[0] - 0.12, y + IBIF_LINE[0], drain[1] + 0.12, y + IBIF_LINE[1])
            continue

        # drain down to its if track on metal4
        centre = (drain[0] + drain[1]) / 2
        pad = (centre - 0.25, y + DRAIN_PAD[0], centre + 0.25, y + DRAIN_PAD[1])
        rect(top, METAL1, drain[0], pad[1], drain[1], y)
        via_stack(top, *pad, METAL1, METAL4)
        track = tracks[kind]
        rect(top, METAL4, pad[0], follower_y + track[0], pad[2], pad[3])
        cut_array(top, VIA3, pad[0], follower_y + track[0], pad[2], follower_y + track[1])
        stubs.append((pad[0], pad[2]))

    # one thick-oxide shape over the row, so that the units can stand closer than TGO.e
    rect(top, THICK_OXIDE, origins[0] - 0.27, y - 0.52, origins[-1] + SINK_L + 0.68 + 0.27, y + SINK_W + 0.52)

    # ibif line over the gate contacts, ground rail with its ties
    gates = [x + 0.34 + SINK_L / 2 for kind, x in zip(SINKS, origins) if kind != "D"]
    rect(top, METAL2, gates[0] - 1.0, y + IBIF_LINE[0], gates[-1] + 0.3, y + IBIF_LINE[1])
    label(top, "IBIF", METAL2, gates[0] - 0.6, y + sum(IBIF_LINE) / 2)
    rect(top, METAL1, -GND_X - 1.0, y + GND_RAIL[0], GND_X + 1.0, y + GND_RAIL[1])
    label(top, "GND", METAL1, -GND_X - 0.5, y + sum(GND_RAIL) / 2)
    for index in range(0, len(SINKS), SINK_TIE_EVERY):
        top.add(gdstk.Reference(tie, (units[index] - 0.5, y + GND_RAIL[0] + 0.1)))
    top.add(gdstk.Reference(tie, (units[-1] - 0.5, y + GND_RAIL[0] + 0.1)))

    # if tracks under the row, and the pins up over it on metal5 between two drain stubs
    left = min(x0 for x0, _ in stubs) - 0.5
    right = max(x1 for _, x1 in stubs) + 0.5
    pin_top = y + GND_RAIL[1] + 0.9
    for net, track, side in (("IFP", IFP_TRACK, -1), ("IFN", IFN_TRACK, 1)):
        rect(top, METAL3, left, follower_y + track[0], right, follower_y + track[1])
        gap = between_stubs(stubs, side * 20.0)
        x0, x1 = gap - 0.4, gap + 0.4
        via_stack(top, x0, follower_y + track[0], x1, follower_y + track[1], METAL3, METAL5)
        rect(top, METAL5, gap - PIN_METAL5 / 2, follower_y + track[0], gap + PIN_METAL5 / 2, pin_top)
        label(top, net, METAL5, gap, pin_top - 0.5)


def between_stubs(stubs, near):
    """The middle of the gap between two drain stubs that lies nearest to x = near."""
    edges = sorted(stubs)
    gaps = [((a[1] + b[0]) / 2, b[0] - a[1]) for a, b in zip(edges, edges[1:])]
    wide = [centre for centre, room in gaps if room >= 1.6]
    if not wide:
        raise KitError("if_out: no room between the sink drain stubs for an IF pin")
    return min(wide, key=lambda centre: abs(centre - near))
