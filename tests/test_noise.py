import pytest

from klomix import ExtractionError
from klomix.noise import find_resistor, measure, read_parts, resistor_probe

SCHEMATIC = """\
.subckt rf_stage RFIN IOP ION IBRF GND
* tee pad
xrz RFIN N GND rsil w=4u l=10.17u
xq1a IOP IBRF E1A GND npn13G2 Nx=1
xrp1a E1A N GND rsil w=1u l=23.45u
xcb IBRF GND cap_cmim w=70.5u l=70.5u
.ends rf_stage
"""

EXTRACTED = """\
* rf_stage, extracted
.subckt quad IOP ION LOP LON CP CN GND
X0 RFIN N GND rsil l=1u w=1u
.ends quad
.SUBCKT rf_stage RFIN IOP ION IBRF GND
X4 IBRF GND cap_cmim l=70.5u w=70.5u
X9 e1b n GND rsil l=23.45u w=1u
X5 n RFIN
+ GND rsil l=10.17u w=4u
X51 RFIN IBRF GND rsil l=10.17u w=4u
X12 e1b n GND
+ npn13G2 Nx = 1
.ENDS rf_stage
"""


def cells(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def summary(rf=3.0e-6, load=1.0e-6, source=2.0e-6, rz=1.0e-6, resistor="xrz"):
    """A noise summary as ngspice prints it: device totals beside their own sources."""
    rf_q = (rf ** 2 - rz ** 2) ** 0.5
    total = (rf ** 2 + load ** 2 + source ** 2) ** 0.5
    return [
        ("onoise_total", total),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2", rf_q),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2_ic", rf_q * 0.8),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2_rbi", rf_q * 0.6),
        (f"onoise_total_n.xdut.xrf.{resistor}.nr1", rz),
        (f"onoise_total_n.xdut.xrf.{resistor}.nr1_body thermal noise", rz),
        ("onoise_total_rload", load),
        ("onoise_total_rload_thermal", load),
        ("onoise_total_rsrc", source),
        ("onoise_total_rsrc_thermal", source),
        ("onoise_total_rsrc_1overf", 0.0),
    ]


def test_shares_by_block():
    figures = measure(summary(), "n.xdut.xrf.xrz.")
    assert figures["noise_rf_pct"] == pytest.approx(100 * 9 / 14)
    assert figures["noise_load_pct"] == pytest.approx(100 * 1 / 14)
    assert figures["noise_source_pct"] == pytest.approx(100 * 4 / 14)
    assert figures["noise_rz_pct"] == pytest.approx(100 * 1 / 14)


def test_unequal_blocks_in_both_orders():
    one = measure(summary(rf=3e-6, load=1e-6), "n.xdut.xrf.xrz.")
    other = measure(summary(rf=1.5e-6, load=3e-6, rz=0.5e-6), "n.xdut.xrf.xrz.")
    assert one["noise_rf_pct"] > one["noise_load_pct"]
    assert other["noise_rf_pct"] < other["noise_load_pct"]


def test_parts_that_do_not_add_up_fail():
    parts = summary()
    parts[0] = ("onoise_total", parts[0][1] * 2)
    with pytest.raises(ExtractionError, match="add to"):
        measure(parts, "n.xdut.xrf.xrz.")


def test_missing_total_fails():
    with pytest.raises(ExtractionError, match="onoise_total"):
        measure(summary()[1:], "n.xdut.xrf.xrz.")


def test_read_parts(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text("onoise_total = 3.0e-06\nonoise_total_rsrc = 3.0e-06\n")
    assert read_parts(path) == [("onoise_total", 3e-6), ("onoise_total_rsrc", 3e-6)]
    path.write_text("onoise_total = 3.0e-06\nonoise_total_rsrc 3.0e-06\n")
    with pytest.raises(ExtractionError, match="not a 'name = number'"):
        read_parts(path)
    with pytest.raises(ExtractionError, match="cannot read"):
        read_parts(tmp_path / "missing.txt")


# R_Z by its nodes

def test_resistor_in_schematic(tmp_path):
    assert find_resistor(cells(tmp_path, SCHEMATIC)) == "xrz"


def test_resistor_in_extracted_netlist(tmp_path):
    name = find_resistor(cells(tmp_path, EXTRACTED))
    assert name == "x5"
    figures = measure(summary(rz=1.0e-6, resistor="x5"), resistor_probe(name))
    assert figures["noise_rz_pct"] == pytest.approx(100 * 1 / 14)
    assert figures["noise_rf_pct"] == pytest.approx(100 * 9 / 14)


def test_probe_takes_no_neighbour(tmp_path):
    parts = summary(rz=1.0e-6, resistor="x5") + [("onoise_total_n.xdut.xrf.x51.nr1", 0.5e-6)]
    parts[0] = ("onoise_total", (parts[0][1] ** 2 + 0.25e-12) ** 0.5)
    figures = measure(parts, resistor_probe("x5"))
    assert figures["noise_rz_pct"] == pytest.approx(100 * 1 / 14.25)


def test_missing_cells_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cells.spice: no such file"):
        find_resistor(tmp_path / "cells.spice")


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("xrz RFIN N", "xrz RFIN M"), "0 rsil instances between RFIN and N"),
    (SCHEMATIC.replace("xrz RFIN N GND rsil", "xrz RFIN N GND rppd"), "0 rsil instances"),
    (SCHEMATIC.replace("xrp1a E1A N", "xrp1a N RFIN"), r"2 rsil instances between RFIN and N in rf_stage \(xrz, xrp1a\)"),
    (SCHEMATIC.replace("rf_stage", "rf_core"), "no .subckt rf_stage"),
])
def test_resistor_not_found_fails(tmp_path, text, message):
    with pytest.raises(ExtractionError, match=message):
        find_resistor(cells(tmp_path, text))


def test_probe_matching_nothing_fails():
    with pytest.raises(ExtractionError, match=r"no contribution of n\.xdut\.xrf\.x5\."):
        measure(summary(), resistor_probe("x5"))


def test_top_cell_routes_are_their_own_group():
    parts = summary() + [("onoise_total_r.xdut.rwiop_thermal", 0.0), ("onoise_total_r.xdut.rwion_thermal", 0.0)]
    figures = measure(parts, "n.xdut.xrf.xrz.")
    assert figures["noise_routes_pct"] == 0.0
    assert not any(name.startswith("noise_rwio") for name in figures)
