import sys

from .cli import print_figures, run
from .record import ExtractionError, read_record
from .spectrum import Frame, db

TWO_TONE_PERIOD = 200e-9
TONE_LEVEL_DBM = -25.0
RF_TONES = (900e6, 905e6)
IF_TONES = (100e6, 105e6)
IM3_LINES = (95e6, 110e6)
RECORD_FILE = "twotone.dat"


def measure(record, level_dbm=TONE_LEVEL_DBM, period=TWO_TONE_PERIOD):
    """Conversion gain, IIP3, supply current and the lines used, in dB relative to 1 V peak."""
    frame = Frame(record, period)

    # driven lines must sit on their bins
    frame.check_tones("v_rf", RF_TONES)
    frame.check_tones("v_if", IF_TONES)

    levels = {}
    for name, prefix, frequencies in (("v_if", "p_if", IF_TONES + IM3_LINES), ("v_rf", "p_rf", RF_TONES)):
        for frequency in frequencies:
            amplitude = frame.amplitude(name, frequency)
            if amplitude == 0:
                raise ExtractionError(f"{record.source}: {name} has no line at {frequency / 1e6:g} MHz")
            levels[f"{prefix}{frequency / 1e6:g}_dbv"] = db(amplitude)

    # gain and intercept
    fundamental = min(levels["p_if100_dbv"], levels["p_if105_dbv"])
    intermodulation = max(levels["p_if95_dbv"], levels["p_if110_dbv"])
    gain = levels["p_if100_dbv"] - levels["p_rf900_dbv"]
    iip3 = level_dbm + (fundamental - intermodulation) / 2

    # supply current
    idd = frame.mean("i_vcc")
    if not idd > 0:
        raise ExtractionError(
            f"{record.source}: mean supply current is {idd * 1e3:.4g} mA, must be positive (current drawn from VCC)")

    return {"gain_db": gain, "iip3_dbm": iip3, "idd_ma": idd * 1e3, **levels}


def _main(folder):
    print_figures(measure(read_record(folder / RECORD_FILE)))


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.twotone"))
