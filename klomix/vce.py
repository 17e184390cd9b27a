import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .cli import print_figures, run
from .record import NUMBER, ExtractionError

HBT_MODELS = {"npn13g2"}
GROUND = {"0", "gnd"}
DECK_FILE = "run.sp"
STATES_FILE = "vce_states.txt"
LIVE_IZ_UA = 65.0


@dataclass
class Hbt:
    path: str
    collector: str
    base: str
    emitter: str

    @property
    def block(self):
        parts = self.path.split(".")
        name = parts[1] if len(parts) > 2 else parts[0]
        return name[1:] if name.startswith("x") else name


def _logical_lines(path, seen):
    """Lines of a SPICE file with continuations joined, comments dropped and includes followed."""
    path = Path(path)
    if path in seen:
        raise ExtractionError(f"{path}: included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read netlist ({error.strerror})") from None

    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    out = []
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            out.extend(_logical_lines(target, seen))
        else:
            out.append(line)
    return out


def read_netlist(deck):
    """Subcircuit bodies and top-level instance lines of a deck, all in lower case."""
    subckts = {}
    top = []
    current = None
    for line in _logical_lines(deck, set()):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise ExtractionError(f"{deck}: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ExtractionError(f"{deck}: .ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)
    if current is not None:
        raise ExtractionError(f"{deck}: .subckt {current} has no .ends")
    return subckts, top


def _instance(words):
    # drop parameters, including the spaced form "nx = 1"
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    plain = [word for word in text.split() if "=" not in word]
    if len(plain) < 2:
        raise ExtractionError(f"instance without a subcircuit: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def find_hbts(deck):
    """Every npn13G2 instance in the deck, with its flattened node names as ngspice prints them."""
    subckts, top = read_netlist(deck)
    hbts = []

    def walk(lines, prefix, mapping):
        for words in lines:
            name, nodes, model = _instance(words)
            path = f"{prefix}{name}"
            nets = [mapping.get(node, node if node in GROUND or not prefix else f"{prefix}{node}") for node in nodes]
            if model in HBT_MODELS:
                if len(nets) < 3:
                    raise ExtractionError(f"{path}: an HBT needs collector, base and emitter")
                hbts.append(Hbt(path, *nets[:3]))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise ExtractionError(f"{path}: {len(nets)} nodes for {model}, which has {len(ports)} ports")
                walk(body, f"{path}.", dict(zip(ports, nets)))

    walk(top, "", {})
    if not hbts:
        raise ExtractionError(f"{deck}: no npn13G2 instance found")
    return hbts


def read_operating_point(path):
    """Node voltages and vectors from ngspice's 'print all' of an operating point."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read operating point ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        value = value.strip()
        if not equals or not NUMBER.fullmatch(value):
            raise ExtractionError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        values[name.strip().lower()] = float(value)
    if not values:
        raise ExtractionError(f"{path}: empty operating point")
    return values


def _voltage(values, node, source):
    if node in GROUND:
        return 0.0
    try:
        return values[node]
    except KeyError:
        raise ExtractionError(f"{source}: no voltage for node {node}") from None


def vce_by_device(hbts, values, source="operating point"):
    return {hbt.path: _voltage(values, hbt.collector, source) - _voltage(values, hbt.emitter, source) for hbt in hbts}


def measure(deck, states):
    """Highest V_CE over the static states, per set and per block.

    states: (set name, label, operating point file) for each state. A set whose bias cell sits
    at zero current in any state gets no figure, only the reason.
    """
    hbts = find_hbts(deck)
    blocks = {hbt.path: hbt.block for hbt in hbts}
    figures = {}
    notes = []
    for set_name in dict.fromkeys(name for name, _, _ in states):
        worst = {}
        iz = []
        for _, label, path in (state for state in states if state[0] == set_name):
            values = read_operating_point(path)
            if "iz_ua" not in values:
                raise ExtractionError(f"{path}: no iz_ua in the operating point")
            iz.append(values["iz_ua"])
            for device, vce in vce_by_device(hbts, values, path).items():
                if device not in worst or vce > worst[device][0]:
                    worst[device] = (vce, label)
        suffix = "" if set_name == "hot" else f"_{set_name}"
        figures[f"iz_ua{suffix}"] = min(iz)
        if min(iz) < LIVE_IZ_UA:
            notes.append(f"{set_name}: bias cell at zero current (I_Z {min(iz):.3g} uA), no V_CE figure")
            continue
        device, (vce, label) = max(worst.items(), key=lambda item: item[1][0])
        figures[f"vce_max{suffix}_v"] = vce
        notes.append(f"{set_name}: highest V_CE {vce:.4f} V at {device}, state {label}")
        for block in dict.fromkeys(blocks.values()):
            figures[f"vce_max_{block}{suffix}_v"] = max(worst[d][0] for d in worst if blocks[d] == block)
    return figures, notes


def read_states(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read state list ({error.strerror})") from None
    states = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise ExtractionError(f"{path}:{number}: expected 'SET LABEL FILE', got {line.strip()!r}")
        states.append((words[0], words[1], path.parent / words[2]))
    if not states:
        raise ExtractionError(f"{path}: no states")
    return states


def _main(folder):
    figures, notes = measure(folder / DECK_FILE, read_states(folder / STATES_FILE))
    for note in notes:
        print(note)
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.vce"))
