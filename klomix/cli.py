import os
import sys
from pathlib import Path

from .record import ExtractionError


def signoff_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def run(measure, program):
    """Run a measurement, turning a refusal into a message on stderr and exit status 1."""
    try:
        measure(signoff_dir())
    except ExtractionError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
