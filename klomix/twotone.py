import math
import sys

import numpy as np

from .cli import print_figures, run
from .record import ExtractionError, read_record
from .spectrum import Frame, db

TWO_TONE_PERIOD = 200e-9
TONE_LEVEL_DBM = -25.0
LEVEL_TOLERANCE_DB = 0.5
SOURCE_OHMS = 50.0
RF_TONES = (900e6, 905e6)
IF_TONES = (100e6, 105e6)
IM3_LINES = (95e6, 110e6)
LO_FREQUENCY = 800e6
FLOOR_BAND = (5e6, 400e6)
FLOOR_GRID = 5e6
FLOOR_MARGIN_DB = 10.0
RECORD_FILE = "twotone.dat"
RECORD_COLUMNS = ("v_if", "v_rf", "i_vcc", "v_core", "v_src")

# quad held: the collectors carry the rf tones themselves
HELD_IM3_LINES = (895e6, 910e6)
HELD_FLOOR_BAND = (700e6, 1100e6)
HELD_RECORD_FILE = "held.dat"
HELD_RECORD_COLUMNS = ("v_rf", "v_core", "v_src")


def available_dbm(emf):
    """Available power in dBm of a 50 ohm source of peak EMF emf, -inf for zero."""
    return db(emf) - 10 * math.log10(8 * SOURCE_OHMS * 1e-3)


def _mhz(frequency):
    return f"{frequency / 1e6:g} MHz"


def source_levels(frame, level_dbm):
    """Available power of each tone from the source EMF v_src, checked against level_dbm."""
    levels = {frequency: available_dbm(frame.amplitude("v_src", frequency)) for frequency in RF_TONES}
    listed = ", ".join(f"{level:.2f} dBm at {_mhz(frequency)}" for frequency, level in levels.items())

    first, second = levels.values()
    if not abs(first - second) <= LEVEL_TOLERANCE_DB:
        raise ExtractionError(
            f"{frame.source}: the v_src tones differ by {abs(first - second):.2f} dB ({listed}), "
            f"at most {LEVEL_TOLERANCE_DB:g} dB allowed")
    for frequency, level in levels.items():
        if not abs(level - level_dbm) <= LEVEL_TOLERANCE_DB:
            raise ExtractionError(
                f"{frame.source}: the v_src tone at {_mhz(frequency)} is {level:.2f} dBm, "
                f"{level - level_dbm:+.2f} dB from the intended {level_dbm:g} dBm "
                f"(at most {LEVEL_TOLERANCE_DB:g} dB allowed)")

    frame.check_tones("v_src", RF_TONES)
    return levels


class FloorError(ExtractionError):
    """IM3 lines too close to the record's floor to be read."""


def floor_dbv(frame, name, tones=IF_TONES, im3=IM3_LINES, band=FLOOR_BAND):
    """Median of the 5 MHz grid of a column across band, the tones and IM3 lines left out."""
    lines = frame.spectrum(name)
    steps = range(round(band[0] / FLOOR_GRID), round(band[1] / FLOOR_GRID) + 1)
    used = {frame.bin(frequency) for frequency in tones + im3}
    bins = [index for index in (frame.bin(step * FLOOR_GRID) for step in steps) if index not in used]
    return db(float(np.median(lines[bins])))


def _lines(frame, name, frequencies):
    levels = {}
    for frequency in frequencies:
        amplitude = frame.amplitude(name, frequency)
        if amplitude == 0:
            raise ExtractionError(f"{frame.source}: {name} has no line at {_mhz(frequency)}")
        levels[frequency] = db(amplitude)
    return levels


def products(frame, name, tones=IF_TONES, im3=IM3_LINES, band=FLOOR_BAND):
    """Tones and IM3 lines of a column in dBV, refused unless the IM3 lines clear the floor."""
    frame.check_tones(name, tones)
    levels = _lines(frame, name, tones + im3)

    floor = floor_dbv(frame, name, tones, im3, band)
    for frequency in im3:
        margin = levels[frequency] - floor
        if not margin >= FLOOR_MARGIN_DB:
            raise FloorError(
                f"{frame.source}: the {name} IM3 line at {_mhz(frequency)} stands {margin:.1f} dB above the "
                f"floor of {floor:.1f} dBV ({band[0] / 1e6:g} to {band[1] / 1e6:g} MHz median), "
                f"at least {FLOOR_MARGIN_DB:g} dB needed")
    return levels


def intercept_dbm(levels, input_dbm, tones=IF_TONES, im3=IM3_LINES):
    fundamental = min(levels[frequency] for frequency in tones)
    intermodulation = max(levels[frequency] for frequency in im3)
    return input_dbm + (fundamental - intermodulation) / 2


def _drive(frame, level_dbm):
    """Checked source tones, their mean level in dBm and the v_rf lines."""
    sources = source_levels(frame, level_dbm)
    frame.check_tones("v_rf", RF_TONES)
    return sources, float(np.mean(list(sources.values()))), _lines(frame, "v_rf", RF_TONES)


def measure(record, level_dbm=TONE_LEVEL_DBM, period=TWO_TONE_PERIOD):
    """Conversion gain, IIP3, supply current and the lines used, in dB relative to 1 V peak.

    The input level of the intercept is the mean available power of the two tones of v_src.
    """
    frame = Frame(record, period)
    sources, input_dbm, rf = _drive(frame, level_dbm)
    output = products(frame, "v_if")

    # gain and intercept
    gain = output[IF_TONES[0]] - rf[RF_TONES[0]]
    iip3 = intercept_dbm(output, input_dbm)

    # supply current
    idd = frame.mean("i_vcc")
    if not idd > 0:
        raise ExtractionError(
            f"{record.source}: mean supply current is {idd * 1e3:.4g} mA, must be positive (current drawn from VCC)")

    # lo feedthrough at the if pins, which shows how well the layout keeps the quad balanced
    (feedthrough,) = _lines(frame, "v_if", (LO_FREQUENCY,)).values()

    levels = {f"p_if{frequency / 1e6:g}_dbv": output[frequency] for frequency in IF_TONES + IM3_LINES}
    levels.update({f"p_rf{frequency / 1e6:g}_dbv": rf[frequency] for frequency in RF_TONES})
    levels.update({f"p_src{frequency / 1e6:g}_dbm": sources[frequency] for frequency in RF_TONES})
    return {"gain_db": gain, "iip3_dbm": iip3, "idd_ma": idd * 1e3, "lo_feedthrough_dbv": feedthrough, **levels}


def measure_core(record, level_dbm=TONE_LEVEL_DBM, period=TWO_TONE_PERIOD):
    """Gain and IIP3 at the quad collectors (v_core), defined as for the IF output."""
    frame = Frame(record, period)
    _, input_dbm, rf = _drive(frame, level_dbm)
    core = products(frame, "v_core")
    return {"gain_core_db": core[IF_TONES[0]] - rf[RF_TONES[0]], "iip3_core_dbm": intercept_dbm(core, input_dbm)}


def measure_held(record, level_dbm=TONE_LEVEL_DBM, period=TWO_TONE_PERIOD):
    """Gain and IIP3 at the quad collectors with the quad held, read at the rf tones."""
    frame = Frame(record, period)
    _, input_dbm, rf = _drive(frame, level_dbm)
    core = products(frame, "v_core", RF_TONES, HELD_IM3_LINES, HELD_FLOOR_BAND)
    return {"gain_held_db": core[RF_TONES[0]] - rf[RF_TONES[0]],
            "iip3_held_dbm": intercept_dbm(core, input_dbm, RF_TONES, HELD_IM3_LINES)}


def measure_all(record):
    """The IF figures and, where its IM3 lines clear the floor, the core's; and a note.

    A core so linear that its IM3 lines sink into the record's floor has no figure to give:
    gain_core_db and iip3_core_dbm are then left out, so that a row judging them at that run
    finds no value and fails, and the note says why. Any other refusal stands.
    """
    figures = measure(record)
    try:
        figures.update(measure_core(record))
    except FloorError as error:
        return figures, f"no core figures: {error}"
    return figures, None


def _main(folder):
    figures, note = measure_all(read_record(folder / RECORD_FILE, RECORD_COLUMNS))
    print_figures(figures)
    if note:
        print(f"klomix.twotone: {note}", file=sys.stderr)


def _main_held(folder):
    print_figures(measure_held(read_record(folder / HELD_RECORD_FILE, HELD_RECORD_COLUMNS)))


if __name__ == "__main__":
    if sys.argv[1:] == ["held"]:
        sys.exit(run(_main_held, "klomix.twotone held"))
    if sys.argv[1:]:
        print(f"klomix.twotone: unknown arguments {' '.join(sys.argv[1:])} (none, or held)", file=sys.stderr)
        sys.exit(2)
    sys.exit(run(_main, "klomix.twotone"))
