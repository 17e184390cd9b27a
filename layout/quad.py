import gdstk

from kit import METAL1, METAL2, METAL3, VIA1, VIA2, cut_array, label, rect

# collector, base and emitter of each device
TERMINALS = {
    "qm1": ("CP", "LOBP", "IOP"),
    "qm2": ("CN", "LOBN", "IOP"),
    "qm3": ("CP", "LOBN", "ION"),
    "qm4": ("CN", "LOBP", "ION"),
}

# unit array, bottom row first: every row and every column holds each device once
PLACEMENT = (
    ("qm1", "qm2", "qm3", "qm4"),
    ("qm3", "qm4", "qm1", "qm2"),
    ("qm4", "qm3", "qm2", "qm1"),
    ("qm2", "qm1", "qm4", "qm3"),
)
COLUMN_PITCH = 6.7
ROW_PITCH = 7.11
CELL_BOTTOM = -3.33
CELL_TOP = 3.78

# both nets of a pair take tracks mirrored about the unit centre, with the second net's tap
# and bus one bus pitch further along y, which gives both nets the same tree. Collector and
# base jogs pass under the tracks on their own side, and mirroring those pairs in half the
# columns puts every device's jogs under each net of the other pairs equally often.
COLLECTOR_MIRRORED = (True, False, True, False)
BASE_MIRRORED = (False, True, True, False)

# column tracks (x from the unit centre)
EMITTER_TRACK = {"IOP": (-1.12, -0.12), "ION": (0.12, 1.12)}
COLLECTOR_TRACK = {"CP": (-2.36, -1.36), "CN": (1.36, 2.36)}
BASE_TRACK = {"LOBP": (-3.1, -2.7), "LOBN": (2.7, 3.1)}

# taps as (x0, x1, y0, y1) from the unit centre
EMITTER_VIA = {"IOP": (-0.92, -0.12, 0.48, 0.77), "ION": (0.12, 0.92, -0.785, -0.495)}
COLLECTOR_VIA = {"CP": (-0.925, -0.1, 2.27, 3.27), "CN": (0.1, 0.925, 1.02, 2.02)}
COLLECTOR_JOG = {"CP": (-2.36, -0.1, 2.27, 3.27), "CN": (0.1, 2.36, 1.02, 2.02)}
BASE_JOG = {"LOBP": (-3.1, 0.0, -1.42, -1.02), "LOBN": (0.0, 3.1, -2.26, -1.86)}

# metal1 that every unit gets, whatever it connects to
COLLECTOR_PLATE = (-0.925, 0.925, 1.01, 3.27)
BASE_PLATE = (-0.975, 0.975, -2.26, -1.02)

TIE = 1.0
TIE_SPACE = 0.5


def mirror(shape, mirrored):
    if not mirrored:
        return shape
    return (-shape[1], -shape[0]) + tuple(shape[2:])


def draw(kit):
    cell = kit.library.new_cell("quad")
    npn = kit.fixed("npn13G2")
    tie = kit.pcell("ptap1", "ptap1_1u", w="1u", l="1u")

    columns = [column * COLUMN_PITCH for column in range(len(PLACEMENT[0]))]
    rows = [row * ROW_PITCH for row in range(len(PLACEMENT))]
    left, right = columns[0], columns[-1]
    bottom, top = rows[0] + CELL_BOTTOM, rows[-1] + CELL_TOP

    # buses (y spans)
    emitter_bus = {"IOP": (bottom - 1.22, bottom - 0.2), "ION": (bottom - 2.485, bottom - 1.465)}
    collector_bus = {"CN": (top + 0.2, top + 1.2), "CP": (top + 1.45, top + 2.45)}
    base_bus = {"LOBN": (top + 3.45, top + 4.05), "LOBP": (top + 4.29, top + 4.89)}

    # units and their taps
    for row, y in zip(PLACEMENT, rows):
        for column, (device, x) in enumerate(zip(row, columns)):
            cell.add(gdstk.Reference(npn, (x, y)))
            draw_taps(cell, x, y, device, COLLECTOR_MIRRORED[column], BASE_MIRRORED[column])

    # column tracks
    for column, x in enumerate(columns):
        for net, track in EMITTER_TRACK.items():
            x0, x1 = track
            y0, y1 = emitter_bus[net]
            rect(cell, METAL3, x + x0, y0, x + x1, rows[-1] + EMITTER_VIA[net][3])
            cut_array(cell, VIA2, x + x0, y0, x + x1, y1)
        for net, track in COLLECTOR_TRACK.items():
            x0, x1 = mirror(track, COLLECTOR_MIRRORED[column])
            y0, y1 = collector_bus[net]
            rect(cell, METAL2, x + x0, rows[0] + COLLECTOR_JOG[net][2], x + x1, y1)
            cut_array(cell, VIA2, x + x0, y0, x + x1, y1)
        for net, track in BASE_TRACK.items():
            x0, x1 = mirror(track, BASE_MIRRORED[column])
            y0, y1 = base_bus[net]
            rect(cell, METAL1, x + x0, rows[0] + BASE_JOG[net][2], x + x1, y1)
            cut_array(cell, VIA1, x + x0, y0, x + x1, y1)

    # buses and ports
    for net, (y0, y1) in emitter_bus.items():
        x0, x1 = EMITTER_TRACK[net]
        rect(cell, METAL2, left + x0, y0, right + x1, y1)
        label(cell, net, METAL2, left + x0 + 0.5, (y0 + y1) / 2)
    for net, (y0, y1) in collector_bus.items():
        x0, x1 = COLLECTOR_TRACK["CP"][0], COLLECTOR_TRACK["CN"][1]
        rect(cell, METAL3, left + x0, y0, right + x1, y1)
        label(cell, net, METAL3, left + x0 + 0.5, (y0 + y1) / 2)
    for net, (y0, y1) in base_bus.items():
        x0, x1 = BASE_TRACK["LOBP"][0], BASE_TRACK["LOBN"][1]
        rect(cell, METAL2, left + x0, y0, right + x1, y1)
        label(cell, net, METAL2, left + x0 + 0.2, (y0 + y1) / 2)

    # substrate ties
    tie_left = left - COLUMN_PITCH / 2 - TIE_SPACE - TIE
    tie_right = right + COLUMN_PITCH / 2 + TIE_SPACE
    tie_low = emitter_bus["ION"][0] - TIE_SPACE - TIE
    for y in rows:
        cell.add(gdstk.Reference(tie, (tie_left, y - TIE / 2)))
        cell.add(gdstk.Reference(tie, (tie_right, y - TIE / 2)))
    for x in columns:
        cell.add(gdstk.Reference(tie, (x - TIE / 2, tie_low)))
    rect(cell, METAL1, tie_left, tie_low, tie_right + TIE, tie_low + TIE)
    rect(cell, METAL1, tie_left, tie_low, tie_left + TIE, rows[-1] + TIE / 2)
    rect(cell, METAL1, tie_right, tie_low, tie_right + TIE, rows[-1] + TIE / 2)
    label(cell, "GND", METAL1, tie_left + TIE / 2, tie_low + TIE / 2)

    return cell


def draw_taps(cell, x, y, device, collector_mirrored, base_mirrored):
    collector, base, emitter = TERMINALS[device]

    def box(layer, shape):
        rect(cell, layer, x + shape[0], y + shape[2], x + shape[1], y + shape[3])

    def cuts(layer, shape):
        cut_array(cell, layer, x + shape[0], y + shape[2], x + shape[1], y + shape[3])

    # emitter: via2 from the unit's own metal2 pad into the track
    cuts(VIA2, EMITTER_VIA[emitter])

    # collector
    box(METAL1, COLLECTOR_PLATE)
    box(METAL2, mirror(COLLECTOR_JOG[collector], collector_mirrored))
    cuts(VIA1, mirror(COLLECTOR_VIA[collector], collector_mirrored))

    # base
    box(METAL1, BASE_PLATE)
    box(METAL1, mirror(BASE_JOG[base], base_mirrored))
