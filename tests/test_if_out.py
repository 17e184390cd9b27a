import re
from collections import Counter
from pathlib import Path

import pytest

import if_out

SCHEMATIC = (Path(__file__).resolve().parent.parent / "spice" / "if_out.spice").read_text()


def centroid(row, kind):
    places = [index for index, unit in enumerate(row) if unit == kind]
    return sum(places) / len(places)


def schematic_count(pattern):
    return len(re.findall(pattern, SCHEMATIC, re.MULTILINE))


@pytest.mark.parametrize("row", [if_out.FOLLOWERS, if_out.SINKS])
def test_both_sides_share_one_centroid(row):
    assert row == row[::-1]
    assert centroid(row, "P") == pytest.approx(centroid(row, "N"))
    assert row[0] == row[-1] == "D" and "D" not in row[1:-1]


def test_rows_hold_the_schematic_units():
    followers = Counter(if_out.FOLLOWERS)
    assert followers["P"] == schematic_count(r"^xqfp\w VCC CP IFP GND npn13G2 Nx=1$")
    assert followers["N"] == schematic_count(r"^xqfn\w VCC CN IFN GND npn13G2 Nx=1$")
    assert followers["D"] == schematic_count(r"^xqfd\d GND GND GND GND npn13G2 Nx=1$")

    sinks = Counter(if_out.SINKS)
    unit = r"sg13_hv_nmos w=10u l=1u ng=1"
    assert sinks["P"] == schematic_count(rf"^xmsp\d+ IFP IBIF GND GND {unit}")
    assert sinks["N"] == schematic_count(rf"^xmsn\d+ IFN IBIF GND GND {unit}")
    assert sinks["R"] == schematic_count(rf"^xmref IBIF IBIF GND GND {unit}")
    assert sinks["D"] == schematic_count(rf"^xmsd\d GND GND GND GND {unit}")


def test_sink_unit_is_the_schematic_unit():
    unit = f"sg13_hv_nmos w={if_out.SINK_W:g}u l={if_out.SINK_L:g}u ng=1"
    assert schematic_count(rf"^xm\w+ \S+ \S+ GND GND {unit} ") == len(if_out.SINKS)


def test_unequal_halves_are_refused(tmp_path):
    path = tmp_path / "if_out.spice"
    path.write_text(SCHEMATIC.replace("xrln TOP CN GND rsil w=2u l=77.10u", "xrln TOP CN GND rsil w=2u l=70u"))
    with pytest.raises(if_out.KitError, match="xrlp and xrln differ"):
        if_out.schematic_sizes(path)
