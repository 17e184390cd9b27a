import shutil
from pathlib import Path

import pytest

from klomix import ExtractionError
from klomix.vce import find_hbts, measure, read_states

CASES = Path(__file__).resolve().parent / "cases" / "vce"


def copy_case(tmp_path):
    for name in ("run.sp", "cells.spice", "op_a.txt", "op_b.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_hbts_are_flattened_with_ngspice_names():
    hbts = {hbt.path: (hbt.collector, hbt.base, hbt.emitter) for hbt in find_hbts(CASES / "run.sp")}
    assert hbts == {
        "xdut.xa.xq1": ("vcc", "xdut.xa.in", "xdut.xa.e"),
        "xdut.xa.xq2": ("xdut.mid", "xdut.xa.in", "0"),
        "xdut.xb.xq1": ("xdut.mid", "xdut.xb.in", "xdut.xb.e"),
        "xdut.xb.xq2": ("out", "xdut.xb.in", "0"),
    }


def test_highest_vce_over_states_and_blocks():
    states = [("hot", "a", CASES / "op_a.txt"), ("hot", "b", CASES / "op_b.txt")]
    figures, notes = measure(CASES / "run.sp", states)
    # state a: xa.xq1 3.5 V; state b: xa.xq2 2.4 V, xb.xq1 1.9 V
    assert figures["vce_max_v"] == pytest.approx(3.5)
    assert figures["vce_max_a_v"] == pytest.approx(3.5)
    assert figures["vce_max_b_v"] == pytest.approx(1.9)
    assert figures["iz_ua"] == pytest.approx(640)
    assert "xdut.xa.xq1" in notes[0] and "state a" in notes[0]


def test_order_of_states_does_not_matter():
    forward = [("hot", "a", CASES / "op_a.txt"), ("hot", "b", CASES / "op_b.txt")]
    figures_forward, _ = measure(CASES / "run.sp", forward)
    figures_reverse, _ = measure(CASES / "run.sp", forward[::-1])
    assert figures_forward == figures_reverse


def test_sets_get_their_own_figures():
    states = [("hot", "a", CASES / "op_a.txt"), ("cold", "b", CASES / "op_b.txt")]
    figures, _ = measure(CASES / "run.sp", states)
    assert figures["vce_max_v"] == pytest.approx(3.5)
    assert figures["vce_max_cold_v"] == pytest.approx(2.4)


def test_dead_bias_gives_no_figure(tmp_path):
    copy_case(tmp_path)
    text = (tmp_path / "op_b.txt").read_text().replace("iz_ua = 6.4000000000e+02", "iz_ua = 1.0000000000e-03")
    (tmp_path / "op_b.txt").write_text(text)
    states = [("hot", "a", tmp_path / "op_a.txt"), ("hot", "b", tmp_path / "op_b.txt")]
    figures, notes = measure(tmp_path / "run.sp", states)
    assert "vce_max_v" not in figures
    assert "zero current" in notes[0]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("xdut.xb.e = 5.0000000000e-01\n", ""), "no voltage for node xdut.xb.e"),
    (lambda text: text.replace("iz_ua = 6.5000000000e+02\n", ""), "no iz_ua"),
    (lambda text: text.replace("out = 1.2000000000e+00", "out = 1.2.0"), "not a 'name = number'"),
    (lambda text: "", "empty operating point"),
])
def test_damaged_operating_point_fails(tmp_path, damage, message):
    copy_case(tmp_path)
    path = tmp_path / "op_a.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ExtractionError, match=message):
        measure(tmp_path / "run.sp", [("hot", "a", path)])


def test_missing_files_fail(tmp_path):
    copy_case(tmp_path)
    with pytest.raises(ExtractionError, match="cannot read operating point"):
        measure(tmp_path / "run.sp", [("hot", "a", tmp_path / "missing.txt")])
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ExtractionError, match="cannot read netlist"):
        measure(tmp_path / "run.sp", [("hot", "a", tmp_path / "op_a.txt")])


def test_netlist_errors_fail(tmp_path):
    copy_case(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace(".ends stage", ""))
    with pytest.raises(ExtractionError, match="no .ends"):
        find_hbts(tmp_path / "run.sp")
    copy_case(tmp_path)
    cells.write_text(cells.read_text().replace("xb MID OUT GND", "xb MID OUT"))
    with pytest.raises(ExtractionError, match="ports"):
        find_hbts(tmp_path / "run.sp")


def test_state_list(tmp_path):
    (tmp_path / "states.txt").write_text("hot self op_a.txt\ncold plus op_b.txt\n")
    assert read_states(tmp_path / "states.txt") == [("hot", "self", tmp_path / "op_a.txt"),
                                                   ("cold", "plus", tmp_path / "op_b.txt")]
    (tmp_path / "states.txt").write_text("hot self\n")
    with pytest.raises(ExtractionError, match="SET LABEL FILE"):
        read_states(tmp_path / "states.txt")
    with pytest.raises(ExtractionError, match="cannot read state list"):
        read_states(tmp_path / "none.txt")
