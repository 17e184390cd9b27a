"""Area estimate of a block from its schematic: the sum of its devices' footprints.

Footprints are drawn sizes plus the kit's heads and enclosures, with no wiring or spacing:
npn13G2 is the kit's fixed cell, rsil adds its two Metal1 heads, cap_cmim the bottom plate's
enclosure of the top plate, and the HV MOS its source, drain and gate contact. The drawn
blocks, run through the same sum, show how much wiring and spacing add (make area).
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NPN_CELL_UM2 = 6.7 * 7.11
RSIL_HEAD_UM = 1.0
MIM_ENCLOSURE_UM = 0.6
MOS_DIFFUSION_UM = 0.6
MOS_GATE_CONTACT_UM = 0.5

SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")
MULTIPLIER = re.compile(r"\b(?:Nx|ng)=(\d+)\b")


def footprint_um2(line):
    """Footprint of the device on one instance line, or None for a line that is no device."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    model = next((field for field in fields if field in ("npn13G2", "rsil", "cap_cmim", "sg13_hv_nmos",
                                                           "sg13_hv_pmos", "cparasitic")), None)
    if model is None:
        raise ValueError(f"unknown device: {line.strip()}")
    if model == "cparasitic":
        return 0.0
    if model == "npn13G2":
        count = MULTIPLIER.search(line)
        return NPN_CELL_UM2 * (int(count[1]) if count else 1)

    size = dict(SIZE.findall(line))
    if "w" not in size or "l" not in size:
        raise ValueError(f"no w and l: {line.strip()}")
    width, length = float(size["w"]), float(size["l"])
    if model == "rsil":
        return width * (length + 2 * RSIL_HEAD_UM)
    if model == "cap_cmim":
        return (width + 2 * MIM_ENCLOSURE_UM) * (length + 2 * MIM_ENCLOSURE_UM)
    fingers = MULTIPLIER.search(line)
    fingers = int(fingers[1]) if fingers else 1
    return width * (fingers * (length + MOS_DIFFUSION_UM) + MOS_DIFFUSION_UM + MOS_GATE_CONTACT_UM)


def estimate(block):
    path = ROOT / "spice" / f"{block}.spice"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SystemExit(f"estimate: {path} does not exist") from None
    total = 0.0
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside and line.strip() and not line.startswith("*"):
            try:
                area = footprint_um2(line)
            except ValueError as error:
                raise SystemExit(f"estimate: {path}: {error}") from None
            if area is not None:
                total += area
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="+")
    arguments = parser.parse_args(argv)
    for block in arguments.blocks:
        print(f"{block} devices_um2 = {estimate(block):.0f}")


if __name__ == "__main__":
    sys.exit(main())
