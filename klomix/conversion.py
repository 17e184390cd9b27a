import sys

from .cli import print_figures, run
from .p1db import single_tone_gain
from .record import read_record

RECORD_FILE = "conversion.dat"


def _main(folder):
    print_figures({"gain_db": single_tone_gain(read_record(folder / RECORD_FILE))})


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.conversion"))
