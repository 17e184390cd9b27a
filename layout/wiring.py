"""Wiring capacitance of the quad's emitter nodes, from extracted netlists (make wiring).

Sums the capacitors of each netlist by net pair and prints, for IOP and ION, the share of
every cell, the estimated route load that spice/klomixcore.spice adds, and the total, held
against the layout budget. Each quad collector's coupling to LOBP and to LOBN is held equal,
so that the differential LO does not reach it. Exits 1 when a budget limit is exceeded, 2
when an input cannot be read.
"""
import argparse
import re
import sys
from pathlib import Path

NETS = ("IOP", "ION")
COLUMNS = ("GND", "other", "C3", "CP", "CN")
TOTAL_LIMIT = 37.0
TOTAL_TARGET = 14.0
PAIR_LIMIT = 7.0
COLLECTOR_LIMIT = 1.0
# largest difference of a collector's couplings to LOBP and LOBN, over their mean
LO_BALANCE = 0.02

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)


class WiringError(Exception):
    """A netlist that cannot be read as intended."""


def value(text, source):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"{source}: {text!r} is not a number")
    number, unit = float(match.group(1)), match.group(2).lower()
    if unit and unit[0] not in SUFFIX:
        raise WiringError(f"{source}: {text!r} has an unknown unit")
    return number * SUFFIX.get(unit[:1], 1.0)


def read_netlist(path):
    """(cell name, {frozenset of two nets: farads}) of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    cell = None
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".subckt":
            if cell is not None:
                raise WiringError(f"{path}:{number}: a second subcircuit, {words[1]}")
            cell = words[1]
            ports = {word.upper() for word in words[2:]}
            continue
        if words[0][0] not in "cC":
            continue
        if cell is None:
            raise WiringError(f"{path}:{number}: a capacitor before the .subckt line")
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor line needs name, two nets and a value: {text!r}")
        first, second = words[1].upper(), words[2].upper()
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value(words[3], f"{path}:{number}")
    if cell is None:
        raise WiringError(f"{path}: no .subckt line")
    if not pairs:
        raise WiringError(f"{path}: no capacitors (not an extracted netlist?)")
    missing = [net for net in NETS if net not in ports]
    if missing:
        raise WiringError(f"{path}: {cell} has no port {', '.join(missing)}")
    return cell, pairs


def route_loads(path):
    """{net: farads} of the estimated wire loads from IOP and ION to ground in the top netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    loads = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) < 5 or words[3].lower() != "cparasitic":
            continue
        nets = {words[1].upper(), words[2].upper()}
        for net in NETS:
            if nets == {net, "GND"}:
                if not words[4].lower().startswith("c="):
                    raise WiringError(f"{path}:{number}: no c= on {words[0]}")
                loads[net] = loads.get(net, 0.0) + value(words[4][2:], f"{path}:{number}")
    return loads


def shares(pairs, net):
    """A net's capacitance split into the report's columns, and the rest."""
    other = NETS[1 - NETS.index(net)]
    split = dict.fromkeys(COLUMNS + ("rest",), 0.0)
    for key, farads in pairs.items():
        if net not in key or len(key) != 2:
            continue
        (partner,) = key - {net}
        column = "other" if partner == other else partner
        split[column if column in COLUMNS else "rest"] += farads
    return split


def report(netlists, route):
    """The printed lines and whether every budget limit holds."""
    cells = [read_netlist(path) for path in netlists]
    loads = route_loads(route)
    names = [cell for cell, _ in cells]
    if len(set(names)) != len(names):
        raise WiringError(f"one cell given twice: {', '.join(names)}")
    if "quad" not in names:
        raise WiringError("no quad netlist given, so its collector-emitter couplings cannot be judged")

    lines = [f"{'net':4} {'part':18}" + "".join(f"{column:>8}" for column in COLUMNS) + f"{'rest':>8}{'total':>8}  (fF)"]
    held = True
    for net in NETS:
        total = 0.0
        for cell, pairs in cells:
            split = shares(pairs, net)
            lines.append(f"{net:4} {cell:18}" + "".join(f"{split[column] * 1e15:8.2f}" for column in COLUMNS)
                         + f"{split['rest'] * 1e15:8.2f}{sum(split.values()) * 1e15:8.2f}")
            total += sum(split.values())
        load = loads.get(net, 0.0)
        lines.append(f"{net:4} {'route (estimate)':18}{load * 1e15:8.2f}" + " " * 8 * len(COLUMNS) + f"{load * 1e15:8.2f}")
        total += load
        verdict = "within the target" if total * 1e15 <= TOTAL_TARGET else (
            "over the target" if total * 1e15 <= TOTAL_LIMIT else "OVER THE LIMIT")
        held &= total * 1e15 <= TOTAL_LIMIT
        lines.append(f"{net:4} {'total':18}{total * 1e15:>56.2f}  {verdict} "
                     f"(limit {TOTAL_LIMIT:g} fF, target {TOTAL_TARGET:g} fF)")

    coupling = sum(pairs.get(frozenset(NETS), 0.0) for _, pairs in cells)
    held &= coupling * 1e15 < PAIR_LIMIT
    lines.append(f"IOP-ION coupling {coupling * 1e15:.2f} fF (under {PAIR_LIMIT:g} fF)"
                 + ("" if coupling * 1e15 < PAIR_LIMIT else ": OVER THE LIMIT"))

    quad = dict(cells)["quad"]
    for collector in ("CP", "CN"):
        for net in NETS:
            farads = quad.get(frozenset((collector, net)), 0.0)
            held &= farads * 1e15 < COLLECTOR_LIMIT
            lines.append(f"quad {collector}-{net} {farads * 1e15:.2f} fF (under {COLLECTOR_LIMIT:g} fF)"
                         + ("" if farads * 1e15 < COLLECTOR_LIMIT else ": OVER THE LIMIT"))

    for collector in ("CP", "CN"):
        positive, negative = (quad.get(frozenset((collector, net)), 0.0) for net in ("LOBP", "LOBN"))
        if not (positive > 0 and negative > 0):
            raise WiringError(f"quad: no coupling of {collector} to LOBP or to LOBN, so the lo balance cannot be judged")
        imbalance = abs(positive - negative) / ((positive + negative) / 2)
        held &= imbalance <= LO_BALANCE
        lines.append(f"quad {collector}-LOBP {positive * 1e15:.4f} fF, {collector}-LOBN {negative * 1e15:.4f} fF, "
                     f"{100 * imbalance:.2f} % apart (at most {100 * LO_BALANCE:g} %)"
                     + ("" if imbalance <= LO_BALANCE else ": OVER THE LIMIT"))
    return lines, held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", help="extracted netlists, one subcircuit each")
    parser.add_argument("--route", default="spice/klomixcore.spice", help="top netlist with the estimated route loads")
    args = parser.parse_args(argv)
    try:
        lines, held = report(args.netlists, args.route)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
