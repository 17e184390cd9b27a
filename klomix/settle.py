import sys
from pathlib import Path

import numpy as np

from .cli import print_figures, run
from .record import NUMBER, ExtractionError, read_record
from .vce import LIVE_IZ_UA

TOLERANCE = 0.02
LIVE_FILE = "startup_live.txt"
RUNS_FILE = "startup_runs.txt"
OFF_FILE = "startup_off.txt"
OFF_SAMPLES = 10


def settle_time(record, event):
    """Time after the event from which the supply current stays within 2 % of its final value."""
    time = record.time
    current = record["i_vcc"]
    if event < time[0] or event >= time[-1]:
        raise ExtractionError(f"{record.source}: event at {event:g} s lies outside the record")
    final = current[-1]
    if not final > 0:
        raise ExtractionError(f"{record.source}: final supply current {final:g} A is not positive")
    outside = np.flatnonzero(np.abs(current - final) > TOLERANCE * final)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the moment the error crosses the band between the last sample outside and the next
    error = np.abs(current[last:last + 2] - final) - TOLERANCE * final
    crossing = time[last] + (time[last + 1] - time[last]) * error[0] / (error[0] - error[1])
    return max(0.0, crossing - event)


def off_current(record, start, stop):
    """Mean supply current over a window that lies wholly before the enable step, in A."""
    time = record.time
    if not start < stop:
        raise ExtractionError(f"{record.source}: off window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ExtractionError(f"{record.source}: off window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < OFF_SAMPLES:
        raise ExtractionError(f"{record.source}: only {np.count_nonzero(inside)} points in the off window")
    # trapezoidal mean, since the time steps are uneven
    window = time[inside]
    return float(np.trapezoid(record["i_vcc"][inside], window) / (window[-1] - window[0]))


def _read_rows(path, what, width):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read {what} ({error.strerror})") from None
    pairs = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width or not all(NUMBER.fullmatch(word) for word in words[1:]):
            expected = " ".join(["NAME"] + ["NUMBER"] * (width - 1))
            raise ExtractionError(f"{path}:{number}: expected '{expected}', got {line.strip()!r}")
        pairs.append((words[0], *map(float, words[1:])))
    if not pairs:
        raise ExtractionError(f"{path}: empty {what}")
    return pairs


def measure(live, runs):
    """Settling figures, or none with the reason when either run ends away from the live point.

    live: {"iz_ua": ..., "i_vcc": ...} of an operating point; runs: (record, event time, stop time).
    """
    for key in ("iz_ua", "i_vcc"):
        if key not in live:
            raise ExtractionError(f"live operating point has no {key}")
    if live["iz_ua"] < LIVE_IZ_UA:
        return {}, [f"the reference operating point is not live (I_Z {live['iz_ua']:.3g} uA), so no start-up figure"]
    figures = {}
    notes = []
    settled = []
    for record, event, stop in runs:
        if record.time[-1] < stop * (1 - 1e-6):
            raise ExtractionError(f"{record.source}: ends at {record.time[-1]:g} s, the run was to reach {stop:g} s")
        final = record["i_vcc"][-1]
        name = Path(record.source).stem
        figures[f"{name}_final_ma"] = final * 1e3
        if abs(final - live["i_vcc"]) > TOLERANCE * live["i_vcc"]:
            notes.append(f"{name} ends at {final * 1e3:.4g} mA, not within 2 % of the live "
                         f"{live['i_vcc'] * 1e3:.4g} mA, so no start-up figure")
            continue
        figures[f"{name}_us"] = settle_time(record, event) * 1e6
        settled.append(figures[f"{name}_us"])
    figures["live_idd_ma"] = live["i_vcc"] * 1e3
    if len(settled) == len(runs):
        figures["settle_us"] = max(settled)
    return figures, notes


def _main(folder):
    live = dict(_read_rows(folder / LIVE_FILE, "live operating point", 2))
    runs = [(read_record(folder / name, columns=("i_vcc",)), event, stop)
            for name, event, stop in _read_rows(folder / RUNS_FILE, "run list", 3)]
    figures, notes = measure(live, runs)
    windows = _read_rows(folder / OFF_FILE, "off window", 3)
    if len(windows) != 1:
        raise ExtractionError(f"{folder / OFF_FILE}: expected one off window, found {len(windows)}")
    name, start, stop = windows[0]
    off = off_current(read_record(folder / name, columns=("i_vcc",)), start, stop)
    figures["idd_off_ua"] = off * 1e6
    for note in notes:
        print(note)
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.settle"))
