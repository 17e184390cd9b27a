import sys
from collections import defaultdict
from pathlib import Path

from .cli import print_figures, run
from .record import NUMBER, ExtractionError

PARTS_FILE = "noise_parts.txt"
PREFIX = "onoise_total_"
BENCH_GROUPS = {"rsrc": "source", "rload": "load"}
RESISTOR_PROBE = "n.xdut.xrf.xrz."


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


def group_of(device):
    fields = device.split(".")
    if len(fields) > 2 and fields[1] == "xdut":
        return fields[2][1:] if fields[2].startswith("x") else fields[2]
    return BENCH_GROUPS.get(device.split("_")[0], "bench")


def measure(parts):
    """Share of the output noise power by block, from the leaves of the summary (a device's
    total is left out where its own sources are listed beside it)."""
    total = [value for name, value in parts if name == "onoise_total"]
    if len(total) != 1:
        raise ExtractionError(f"noise summary has {len(total)} onoise_total lines, expected one")
    total_power = total[0] ** 2
    names = [name[len(PREFIX):] for name, _ in parts if name.startswith(PREFIX)]
    if not names:
        raise ExtractionError("noise summary lists no contributions")
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}

    shares = defaultdict(float)
    probe = 0.0
    for name, value in parts:
        if not name.startswith(PREFIX):
            continue
        device = name[len(PREFIX):]
        if device in parents:
            continue
        shares[group_of(device)] += value ** 2
        if device.startswith(RESISTOR_PROBE):
            probe += value ** 2

    leaves = sum(shares.values())
    if abs(leaves - total_power) > 0.02 * total_power:
        raise ExtractionError(f"contributions add to {leaves:.4g} V^2, the total is {total_power:.4g} V^2")
    figures = {f"noise_{group}_pct": 100 * power / total_power for group, power in sorted(shares.items())}
    figures["noise_rz_pct"] = 100 * probe / total_power
    return figures


def _main(folder):
    print_figures(measure(read_parts(folder / PARTS_FILE)))


if __name__ == "__main__":
    sys.exit(run(_main, "klomix.noise"))
