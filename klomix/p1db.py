import sys

from .cli import print_figures, run
from .record import NUMBER, ExtractionError, read_record
from .spectrum import Frame, db

SINGLE_TONE_PERIOD = 10e-9
RF_TONE = 900e6
IF_TONE = 100e6
REFERENCE_DBM = -30.0
GAIN_CHANGE_DB = 1.0
LEVELS_FILE = "p1db_levels.txt"


def single_tone_gain(record, period=SINGLE_TONE_PERIOD):
    """The 100 MHz line of v_if over the 900 MHz line of v_rf, in dB."""
    frame = Frame(record, period)
    # only the drive is checked: in a 10 ns window the IF's neighbours at 200 and 300 MHz
    # are real mixing products, which a broken mixer can make stronger than 100 MHz
    frame.check_tones("v_rf", (RF_TONE,))
    output = frame.amplitude("v_if", IF_TONE)
    source = frame.amplitude("v_rf", RF_TONE)
    if output == 0 or source == 0:
        raise ExtractionError(f"{record.source}: no line at {IF_TONE / 1e6:g} or {RF_TONE / 1e6:g} MHz")
    return db(output) - db(source)


def gain_change_point(points, reference_dbm=REFERENCE_DBM, change_db=GAIN_CHANGE_DB):
    """Lowest input level at which the gain has moved change_db either way from the first point.

    points are (available input power in dBm, gain in dB), the first at reference_dbm and the
    rest in rising order. The level is interpolated linearly between the last point inside and
    the first outside. None is returned when no point leaves the band.
    """
    if len(points) < 2:
        raise ExtractionError(f"needs the {reference_dbm:g} dBm reference and at least one more level")
    levels = [level for level, _ in points]
    if abs(levels[0] - reference_dbm) > 1e-9:
        raise ExtractionError(f"the first level must be the {reference_dbm:g} dBm reference, got {levels[0]:g} dBm")
    for lower, upper in zip(levels, levels[1:]):
        if not upper > lower:
            raise ExtractionError(f"levels must rise: {upper:g} dBm follows {lower:g} dBm")

    reference = points[0][1]
    previous_level, previous_change = points[0][0], 0.0
    for level, gain in points[1:]:
        change = gain - reference
        if abs(change) >= change_db:
            target = change_db if change > 0 else -change_db
            fraction = (target - previous_change) / (change - previous_change)
            return previous_level + fraction * (level - previous_level)
        previous_level, previous_change = level, change
    return None


def measure(entries, reference_dbm=REFERENCE_DBM):
    """Reference gain and 1 dB point of a list of (level in dBm, single-tone record)."""
    points = [(float(level), single_tone_gain(record)) for level, record in entries]
    crossing = gain_change_point(points, reference_dbm)
    return {"gain_db": points[0][1], "ip1db_dbm": crossing, "points": points}


def read_levels(path):
    """Lines of 'FILE LEVEL_DBM', blank lines skipped. Files are relative to the list's folder."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None

    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
            raise ExtractionError(f"{path}: line {number} must be 'FILE LEVEL_DBM', found {line.strip()[:60]!r}")
        entries.append((path.parent / fields[0], float(fields[1])))
    if not entries:
        raise ExtractionError(f"{path}: no levels")
    return entries


def _main(folder):
    entries = read_levels(folder / LEVELS_FILE)
    result = measure([(level, read_record(file)) for file, level in entries])

    for level, gain in result["points"]:
        print(f"{level:+.2f} dBm: gain {gain:.4f} dB")
    figures = {"gain_db": result["gain_db"]}
    if result["ip1db_dbm"] is not None:
        figures["ip1db_dbm"] = result["ip1db_dbm"]
    print_figures(figures)
    if result["ip1db_dbm"] is None:
        print(f"no {GAIN_CHANGE_DB:g} dB gain change up to {result['points'][-1][0]:+g} dBm, so no 1 dB point")


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.p1db"))
