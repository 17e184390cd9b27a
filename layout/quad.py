import gdstk

from kit import METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, cut_array, label, rect, via_stack

# collector, base and emitter of each device
TERMINALS = {
    "qm1": ("CP", "LOBP", "IOP"),
    "qm2": ("CN", "LOBN", "IOP"),
    "qm3": ("CP", "LOBN", "ION"),
    "qm4": ("CN", "LOBP", "ION"),
}

# unit array, bottom row first. Each column carries one emitter net (IOP on the outer two,
# ION on the inner two), each row holds every device once, and every device has its
# centroid at the array's centre.
PLACEMENT = (
    ("qm1", "qm3", "qm4", "qm2"),
    ("qm2", "qm4", "qm3", "qm1"),
    ("qm1", "qm3", "qm4", "qm2"),
    ("qm2", "qm4", "qm3", "qm1"),
)

# Rows alternate upright and mirrored, so that two rows share each channel of collector
# tracks (and of base tracks) and every emitter pad sees collector metal on one side only.
# The pitches let the units' cells abut.
COLUMN_PITCH = 6.7
COLLECTOR_PITCH = 7.56
BASE_PITCH = 6.66
HALF_WIDTH = 3.35

# unit metal (y from the unit centre, upright)
COLLECTOR_STRIP = 1.01
BASE_STRIP = 1.26
EMITTER_VIA = (-0.3, -0.45, 0.3, 0.45)

# taps (x from the unit centre): collector jog right of the emitter column, base jog left,
# both out at the strips' ends, away from the emitter
COLLECTOR_JOG = (0.7, 1.15)
BASE_JOG = (-1.15, -0.7)

# tracks: narrow metal2, two nets a channel, set apart about its middle. The outer base channels
# hold one row's bases and start BASE_CLEARANCE beyond the strip.
COLLECTOR_TRACK = 0.3
BASE_TRACK = 0.3
TRACK_SPACE = 0.6
BASE_CLEARANCE = 0.95

# emitter columns and straps, on metal4 so that they cross the tracks with little overlap
EMITTER_METAL = METAL4
EMITTER_COLUMN = 0.3
STRAP_GAP = 0.8
STRAP_WIDTH = 0.8

# spines (x from the array edge): collectors leave on the right, the lo on the left
SPINE_WIDTH = 0.8
SPINE_OFFSET = (2.25, 3.65)
TIE = 1.0
TIE_GAP = 0.5


def row_positions():
    """Centre y and orientation (+1 upright, -1 mirrored) of each row, bottom first."""
    rows = []
    y = 0.0
    for index in range(len(PLACEMENT)):
        orientation = 1 if index % 2 == 0 else -1
        rows.append((y, orientation))
        y += COLLECTOR_PITCH if orientation > 0 else BASE_PITCH
    return rows


def channels():
    """Tracks as {(kind, row): {net: (y0, y1)}}, where kind is "collector" or "base".

    Each row's strip of that kind meets the tracks of the channel on its side. Nets swap
    places from one channel of a kind to the next.
    """
    rows = row_positions()
    tracks = {}

    def pair(centre, nets, width):
        low = (centre - TRACK_SPACE / 2 - width, centre - TRACK_SPACE / 2)
        high = (centre + TRACK_SPACE / 2, centre + TRACK_SPACE / 2 + width)
        return {nets[0]: low, nets[1]: high}

    collector_nets = [("CP", "CN"), ("CN", "CP")]
    base_nets = [("LOBP", "LOBN"), ("LOBN", "LOBP")]
    for index in range(0, len(rows), 2):
        (y_up, _), (y_down, _) = rows[index], rows[index + 1]
        shared = pair((y_up + y_down) / 2, collector_nets[index // 2 % 2], COLLECTOR_TRACK)
        tracks[("collector", index)] = tracks[("collector", index + 1)] = shared

    # outer base channels, one row each; inner ones shared by a mirrored row and the next
    first, last = rows[0][0], rows[-1][0]
    outer = BASE_STRIP + BASE_CLEARANCE + TRACK_SPACE / 2 + BASE_TRACK
    tracks[("base", 0)] = pair(first - outer, base_nets[0], BASE_TRACK)
    tracks[("base", len(rows) - 1)] = pair(last + outer, base_nets[0], BASE_TRACK)
    for index in range(1, len(rows) - 1, 2):
        (y_down, _), (y_up, _) = rows[index], rows[index + 1]
        shared = pair((y_down + y_up) / 2, base_nets[(index // 2 + 1) % 2], BASE_TRACK)
        tracks[("base", index)] = tracks[("base", index + 1)] = shared
    return tracks


def straps():
    """The emitter straps, IOP above the array and ION below it, as (y0, y1)."""
    tracks = channels()
    highest = max(y1 for nets in tracks.values() for _, y1 in nets.values())
    lowest = min(y0 for nets in tracks.values() for y0, _ in nets.values())
    return {"IOP": (highest + STRAP_GAP, highest + STRAP_GAP + STRAP_WIDTH),
            "ION": (lowest - STRAP_GAP - STRAP_WIDTH, lowest - STRAP_GAP)}


def pins():
    """Centres of the IOP and ION straps, where the RF stage's buses meet them."""
    centre = (len(PLACEMENT[0]) - 1) * COLUMN_PITCH / 2
    return {net: (centre, (y0 + y1) / 2) for net, (y0, y1) in straps().items()}


def draw(kit):
    cell = kit.library.new_cell("quad")
    npn = kit.fixed("npn13G2")
    tie = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")

    columns = [column * COLUMN_PITCH for column in range(len(PLACEMENT[0]))]
    rows = row_positions()
    tracks = channels()
    left = columns[0] - HALF_WIDTH
    right = columns[-1] + HALF_WIDTH

    emitters = [TERMINALS[device][2] for device in PLACEMENT[0]]
    for devices in PLACEMENT:
        if [TERMINALS[device][2] for device in devices] != emitters:
            raise ValueError("every column of the quad must carry one emitter net")

    collector_spine = {net: (right + offset, right + offset + SPINE_WIDTH)
                       for net, offset in zip(("CP", "CN"), SPINE_OFFSET)}
    base_spine = {net: (left - offset - SPINE_WIDTH, left - offset)
                  for net, offset in zip(("LOBP", "LOBN"), SPINE_OFFSET)}

    # units and their taps
    for index, (devices, (y, orientation)) in enumerate(zip(PLACEMENT, rows)):
        for device, x in zip(devices, columns):
            collector, base, _ = TERMINALS[device]
            cell.add(gdstk.Reference(npn, (x, y), x_reflection=orientation < 0))
            via_stack(cell, x + EMITTER_VIA[0], y + EMITTER_VIA[1], x + EMITTER_VIA[2], y + EMITTER_VIA[3],
                      METAL2, EMITTER_METAL)
            for jog, strip, net, kind in ((COLLECTOR_JOG, COLLECTOR_STRIP, collector, "collector"),
                                          (BASE_JOG, -BASE_STRIP, base, "base")):
                # a mirrored row takes its jogs on the other side, clear of the jogs that
                # the facing row brings into the same channel
                jog0, jog1 = sorted((orientation * jog[0], orientation * jog[1]))
                y0, y1 = tracks[(kind, index)][net]
                start = y + orientation * strip
                end = y1 if y0 > start else y0
                rect(cell, METAL1, x + jog0, start, x + jog1, end)
                cut_array(cell, VIA1, x + jog0, y0, x + jog1, y1)

    # tracks and spines
    drawn = set()
    spans = {net: [] for net in list(collector_spine) + list(base_spine)}
    for (kind, _), nets in tracks.items():
        for net, (y0, y1) in nets.items():
            if (net, y0) in drawn:
                continue
            drawn.add((net, y0))
            if kind == "collector":
                x0, x1 = collector_spine[net]
                rect(cell, METAL2, columns[0] - COLLECTOR_JOG[1] - 0.2, y0, x1, y1)
            else:
                x0, x1 = base_spine[net]
                rect(cell, METAL2, x0, y0, columns[-1] - BASE_JOG[0] + 0.2, y1)
            cut_array(cell, VIA2, x0, y0, x1, y1)
            spans[net] += [y0, y1]
    for net, (x0, x1) in {**collector_spine, **base_spine}.items():
        rect(cell, METAL3, x0, min(spans[net]), x1, max(spans[net]))
        label(cell, net, METAL3, (x0 + x1) / 2, min(spans[net]) + 0.25)

    # emitter columns, joined by their straps
    bottom = rows[0][0] + EMITTER_VIA[1]
    top = rows[-1][0] + EMITTER_VIA[3]
    for net, (y0, y1) in straps().items():
        xs = [x for x, emitter in zip(columns, emitters) if emitter == net]
        for x in xs:
            rect(cell, EMITTER_METAL, x - EMITTER_COLUMN, min(y0, bottom), x + EMITTER_COLUMN, max(y1, top))
        rect(cell, EMITTER_METAL, xs[0] - EMITTER_COLUMN, y0, xs[-1] + EMITTER_COLUMN, y1)
        label(cell, net, EMITTER_METAL, (xs[0] + xs[-1]) / 2, (y0 + y1) / 2)

    # substrate ties beside every row, joined below the ion strap
    tie_left = left - TIE_GAP - TIE
    tie_right = right + TIE_GAP
    ground = straps()["ION"][0] - STRAP_GAP
    for y, _ in rows:
        cell.add(gdstk.Reference(tie, (tie_left, y - TIE / 2)))
        cell.add(gdstk.Reference(tie, (tie_right, y - TIE / 2)))
    rect(cell, METAL1, tie_left, ground - TIE, tie_left + TIE, rows[-1][0] + TIE / 2)
    rect(cell, METAL1, tie_right, ground - TIE, tie_right + TIE, rows[-1][0] + TIE / 2)
    rect(cell, METAL1, tie_left, ground - TIE, tie_right + TIE, ground)
    label(cell, "GND", METAL1, tie_left + TIE / 2, ground - TIE / 2)

    # grounded metal3 over both tie columns, between the array and the spines
    for x in (tie_left, tie_right):
        for y, _ in rows:
            via_stack(cell, x, y - TIE / 2, x + TIE, y + TIE / 2, METAL1, METAL3)
        rect(cell, METAL3, x, rows[0][0] - TIE / 2, x + TIE, rows[-1][0] + TIE / 2)

    return cell
