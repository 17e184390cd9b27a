import pytest

from wiring import WiringError, main, read_netlist, report

QUAD = """* extracted
.subckt quad CP CN LOBP LOBN IOP ION GND
C0 IOP GND 5f
C1 GND IOP 1.5f
C2 ION IOP 0.25f
C3 IOP ION 0.25f
C4 CP IOP 0.4f
C5 ION CN 0.6f
C6 ION GND 4.0f
C7 LOBP ION 0.2f
C8 CP LOBP 0.2f
C9 LOBN CP 0.2f
C10 CN LOBP 0.19f
C11 CN LOBN 0.19f
.ends
"""

RF_STAGE = """.subckt rf_stage RFIN IOP ION C3 GND
C0 IOP GND 3f
C1 IOP C3 1f
C2 ION GND 2f
C3 ION IOP 1e-15
.ends
"""

TOP = """xwiop IOP GND cparasitic c=0.2f
xwion ION GND cparasitic c=0.3f
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_pairs_summed_in_either_order(tmp_path):
    cell, pairs = read_netlist(write(tmp_path, "quad.spice", QUAD))
    assert cell == "quad"
    assert pairs[frozenset(("IOP", "GND"))] == pytest.approx(6.5e-15)
    assert pairs[frozenset(("IOP", "ION"))] == pytest.approx(0.5e-15)


def test_totals_add_cells_and_route(tmp_path):
    lines, held = report([write(tmp_path, "quad.spice", QUAD), write(tmp_path, "rf.spice", RF_STAGE)],
                         write(tmp_path, "top.spice", TOP))
    assert held
    totals = [line for line in lines if line.split()[1] == "total"]
    # iop: 6.5 + 0.5 + 0.4 (quad) + 3 + 1 + 1 (rf_stage) + 0.2 (route)
    assert "12.60" in totals[0] and totals[0].startswith("IOP")
    # ion: 4 + 0.5 + 0.6 + 0.2 (quad) + 2 + 1 (rf_stage) + 0.3 (route)
    assert "8.60" in totals[1] and totals[1].startswith("ION")
    assert any(line.startswith("IOP-ION coupling 1.50 fF") for line in lines)


def test_collector_coupling_over_limit_fails(tmp_path):
    text = QUAD.replace("C4 CP IOP 0.4f", "C4 CP IOP 1.2f")
    assert main([str(write(tmp_path, "quad.spice", text)), "--route", str(write(tmp_path, "top.spice", TOP))]) == 1


def test_total_over_limit_fails(tmp_path):
    text = QUAD.replace("C0 IOP GND 5f", "C0 IOP GND 40f")
    assert main([str(write(tmp_path, "quad.spice", text)), "--route", str(write(tmp_path, "top.spice", TOP))]) == 1


def test_missing_file_is_an_error(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), "--route", str(write(tmp_path, "top.spice", TOP))]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_value_is_an_error(tmp_path):
    with pytest.raises(WiringError, match="not a number"):
        read_netlist(write(tmp_path, "quad.spice", QUAD.replace("0.6f", "0..6f")))


def test_truncated_capacitor_line_is_an_error(tmp_path):
    with pytest.raises(WiringError, match="two nets and a value"):
        read_netlist(write(tmp_path, "quad.spice", QUAD.replace("C5 ION CN 0.6f", "C5 ION CN")))


def test_missing_port_is_an_error(tmp_path):
    with pytest.raises(WiringError, match="no port ION"):
        read_netlist(write(tmp_path, "rf.spice", RF_STAGE.replace("IOP ION C3", "IOP C3")))


def test_netlist_without_capacitors_is_an_error(tmp_path):
    with pytest.raises(WiringError, match="no capacitors"):
        read_netlist(write(tmp_path, "rf.spice", ".subckt rf_stage IOP ION GND\n.ends\n"))


def test_no_quad_netlist_is_an_error(tmp_path, capsys):
    # without the quad the collector-emitter budget cannot be judged, so it is not passed
    assert main([str(write(tmp_path, "rf.spice", RF_STAGE)), "--route", str(write(tmp_path, "top.spice", TOP))]) == 2
    assert "no quad netlist" in capsys.readouterr().err


def test_lo_imbalance_at_a_collector_fails(tmp_path, capsys):
    text = QUAD.replace("C11 CN LOBN 0.19f", "C11 CN LOBN 0.18f")
    assert main([str(write(tmp_path, "quad.spice", text)), "--route", str(write(tmp_path, "top.spice", TOP))]) == 1
    assert "quad CN-LOBP 0.1900 fF, CN-LOBN 0.1800 fF, 5.41 % apart" in capsys.readouterr().out


def test_missing_lo_coupling_is_an_error(tmp_path, capsys):
    text = QUAD.replace("C9 LOBN CP 0.2f\n", "")
    assert main([str(write(tmp_path, "quad.spice", text)), "--route", str(write(tmp_path, "top.spice", TOP))]) == 2
    assert "no coupling of CP to LOBP or to LOBN" in capsys.readouterr().err
