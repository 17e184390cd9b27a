import re
import sys
from collections import defaultdict
from pathlib import Path

from .cli import print_figures, run
from .record import NUMBER, ExtractionError
from .vce import read_netlist

PARTS_FILE = "noise_parts.txt"
CELLS_FILE = "cells.spice"
PREFIX = "onoise_total_"
BENCH_GROUPS = {"rsrc": "source", "rload": "load"}
RF_CELL = "rf_stage"
RF_PATH = "n.xdut.xrf."
RESISTOR_MODEL = "rsil"
RESISTOR_NODES = {"rfin", "n"}


def read_parts(path):
    """(name, integrated output noise in V rms) of every line of ngspice's 'print all' of a noise summary."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read noise summary ({error.strerror})") from None
    parts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        value = value.strip()
        if not equals or not NUMBER.fullmatch(value):
            raise ExtractionError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        parts.append((name.strip().lower(), float(value)))
    return parts


def find_resistor(path):
    """Name, in lower case, of the one rsil of rf_stage between RFIN and N (R_Z).

    The extracted netlist renames the devices, so R_Z is found by its nodes.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file, needed to find R_Z by its nodes")
    subckts, _ = read_netlist(path)
    if RF_CELL not in subckts:
        raise ExtractionError(f"{path}: no .subckt {RF_CELL}")

    found = []
    for words in subckts[RF_CELL][1]:
        plain = [word for word in re.sub(r"\s*=\s*", "=", " ".join(words)).split() if "=" not in word]
        if plain[-1] == RESISTOR_MODEL and len(plain) >= 4 and set(plain[1:3]) == RESISTOR_NODES:
            found.append(plain[0])
    if len(found) != 1:
        listed = f" ({', '.join(found)})" if found else ""
        raise ExtractionError(
            f"{path}: {len(found)} {RESISTOR_MODEL} instances between RFIN and N in {RF_CELL}{listed}, "
            f"expected one (R_Z)")
    return found[0]


def resistor_probe(name):
    return f"{RF_PATH}{name}."


def group_of(device):
    fields = device.split(".")
    if len(fields) > 2 and fields[1] == "xdut":
        # the top cell's own elements are the route models between its blocks
        return fields[2][1:] if fields[2].startswith("x") else "routes"
    return BENCH_GROUPS.get(device.split("_")[0], "bench")


def measure(parts, probe):
    """Share of the output noise power by block, from the leaves of the summary (a device's
    total is left out where its own sources are listed beside it), and of the devices whose
    names start with probe (R_Z)."""
    total = [value for name, value in parts if name == "onoise_total"]
    if len(total) != 1:
        raise ExtractionError(f"noise summary has {len(total)} onoise_total lines, expected one")
    total_power = total[0] ** 2
    names = [name[len(PREFIX):] for name, _ in parts if name.startswith(PREFIX)]
    if not names:
        raise ExtractionError("noise summary lists no contributions")
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}

    shares = defaultdict(float)
    probed = []
    for name, value in parts:
        if not name.startswith(PREFIX):
            continue
        device = name[len(PREFIX):]
        if device in parents:
            continue
        shares[group_of(device)] += value ** 2
        if device.startswith(probe):
            probed.append(value ** 2)
    if not probed:
        raise ExtractionError(f"noise summary has no contribution of {probe}*")

    leaves = sum(shares.values())
    if abs(leaves - total_power) > 0.02 * total_power:
        raise ExtractionError(f"contributions add to {leaves:.4g} V^2, the total is {total_power:.4g} V^2")
    figures = {f"noise_{group}_pct": 100 * power / total_power for group, power in sorted(shares.items())}
    figures["noise_rz_pct"] = 100 * sum(probed) / total_power
    return figures


def _main(folder):
    probe = resistor_probe(find_resistor(folder / CELLS_FILE))
    print_figures(measure(read_parts(folder / PARTS_FILE), probe))


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.noise"))
