import sys
from pathlib import Path

import numpy as np

from .cli import print_figures, run
from .record import _NAME, NUMBER, ExtractionError, read_record
from .settle import _read_rows
from .vce import DECK_FILE, LIVE_IZ_UA, _voltage, find_hbts

ON_FILE = "powerdown_on.txt"
RUN_FILE = "powerdown_run.txt"
NODES_FILE = "powerdown_nodes.dat"
CONDUCTING_VBE = 0.3
LOOKS = (5e-6, 20e-6, 50e-6, 100e-6)


def read_last_state(path):
    """Every vector of a wrdata file (wr_singlescale, wr_vecnames) at its last time point."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read node record ({error.strerror})") from None
    if len(lines) < 2:
        raise ExtractionError(f"{path}: needs a header and at least one row")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ExtractionError(f"{path}: line 1 must be a header starting with 'time'")
    for name in names:
        if not _NAME.fullmatch(name):
            raise ExtractionError(f"{path}: line 1 has {name!r}, which is not a vector name")
    fields = lines[-1].split()
    if len(fields) != len(names):
        raise ExtractionError(f"{path}: line {len(lines)} has {len(fields)} fields, header has {len(names)} columns")
    state = {}
    for name, token in zip(names, fields):
        if not NUMBER.fullmatch(token):
            raise ExtractionError(f"{path}: line {len(lines)} has non-numeric field {token!r} for {name}")
        name, value = name.lower(), float(token)
        # 'all' repeats the scale among the vectors
        if name in state and state[name] != value:
            raise ExtractionError(f"{path}: column {name} appears twice with different values")
        state[name] = value
    return state


def conducting_hbts(hbts, state, source="node record"):
    """(V_BE, V_CE, path) of every HBT whose V_BE exceeds the conduction threshold."""
    found = []
    for hbt in hbts:
        emitter = _voltage(state, hbt.emitter, source)
        vbe = _voltage(state, hbt.base, source) - emitter
        if vbe > CONDUCTING_VBE:
            found.append((vbe, _voltage(state, hbt.collector, source) - emitter, hbt.path))
    return found


def measure(live, record, fall, end, hbts, state):
    """Off-state figures after EN falls, or none with the reason when the on state was not live.

    live: the on state's iz_ua and i_vcc; record: i_vcc and v_ibrf over the run; hbts and
    state: every HBT of the netlist and every node voltage at the end of the run.
    """
    for key in ("iz_ua", "i_vcc"):
        if key not in live:
            raise ExtractionError(f"on state has no {key}")
    record.require(("i_vcc", "v_ibrf"))
    if not record.time[0] <= fall < end:
        raise ExtractionError(f"{record.source}: EN falls at {fall:g} s, outside the run to {end:g} s")
    if record.time[-1] < end * (1 - 1e-6):
        raise ExtractionError(f"{record.source}: ends at {record.time[-1]:g} s, the run was to reach {end:g} s")
    if abs(state.get("time", -1.0) - record.time[-1]) > 1e-3 * end:
        raise ExtractionError(f"node record ends at {state.get('time', float('nan')):g} s, "
                              f"the supply record at {record.time[-1]:g} s")
    if live["iz_ua"] < LIVE_IZ_UA:
        return {}, [f"the on state is not live (I_Z {live['iz_ua']:.3g} uA), so no off-state figure"]

    figures = {"on_idd_ma": live["i_vcc"] * 1e3}
    for look in LOOKS:
        if fall + look < end:
            current = np.interp(fall + look, record.time, record["i_vcc"])
            figures[f"idd_{look * 1e6:.0f}us_ua"] = current * 1e6
    figures["idd_off_ua"] = record["i_vcc"][-1] * 1e6
    figures["ibrf_off_v"] = record["v_ibrf"][-1]

    conducting = conducting_hbts(hbts, state)
    figures["hbts_on"] = len(conducting)
    notes = [f"{(end - fall) * 1e6:.0f} us after EN falls: {figures['idd_off_ua']:.4g} uA, "
             f"IBRF at {figures['ibrf_off_v']:.3f} V"]
    if conducting:
        vbe, vce, path = max(conducting, key=lambda item: item[1])
        figures["vce_on_max_v"] = vce
        notes.append(f"{len(conducting)} HBTs with V_BE over {CONDUCTING_VBE} V, highest V_CE "
                     f"{vce:.4f} V at {path} (V_BE {vbe:.3f} V)")
    else:
        # no HBT conducts, so none can conduct at a high V_CE
        figures["vce_on_max_v"] = 0.0
        highest = max(_voltage(state, hbt.base, "node record") - _voltage(state, hbt.emitter, "node record")
                      for hbt in hbts)
        notes.append(f"no HBT has V_BE over {CONDUCTING_VBE} V (highest {highest:.3f} V), "
                     f"so vce_on_max_v is 0")
    return figures, notes


def _main(folder):
    live = dict(_read_rows(folder / ON_FILE, "on state", 2))
    runs = _read_rows(folder / RUN_FILE, "run list", 3)
    if len(runs) != 1:
        raise ExtractionError(f"{folder / RUN_FILE}: expected one run, found {len(runs)}")
    name, fall, end = runs[0]
    record = read_record(folder / name, columns=("i_vcc", "v_ibrf"))
    figures, notes = measure(live, record, fall, end, find_hbts(folder / DECK_FILE),
                             read_last_state(folder / NODES_FILE))
    for note in notes:
        print(note)
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.powerdown"))
