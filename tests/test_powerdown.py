import shutil
from pathlib import Path

import numpy as np
import pytest

from klomix import ExtractionError, Record
from klomix.powerdown import _main, measure, read_last_state
from klomix.vce import find_hbts
from synthetic import write_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "vce"
LIVE = {"iz_ua": 650.0, "i_vcc": 5.5e-3}
FALL = 5e-6
END = 205e-6


def off_record(held=0.2e-6, end=END, source="powerdown.dat"):
    time = np.linspace(0, end, 4101)
    current = np.where(time < FALL, 5.5e-3, held + 1e-6 * np.exp(-np.clip(time - FALL, 0, None) / 5e-6))
    ibrf = np.where(time < FALL, 1.6, 0.0)
    return Record(time, {"i_vcc": current, "v_ibrf": ibrf}, source=source)


def state(**voltages):
    nodes = {"time": END, "vcc": 3.6, "xdut.mid": 2.0, "out": 1.2,
             "xdut.xa.e": 0.1, "xdut.xa.in": 0.2, "xdut.xb.e": 0.5, "xdut.xb.in": 0.25}
    nodes.update(voltages)
    return nodes


def test_off_current_is_read_at_the_end_and_along_the_way():
    figures, notes = measure(LIVE, off_record(), FALL, END, find_hbts(CASES / "run.sp"), state())
    assert figures["idd_off_ua"] == pytest.approx(0.2, abs=1e-6)
    assert figures["idd_5us_ua"] == pytest.approx(0.2 + np.exp(-1.0), rel=1e-3)
    assert figures["on_idd_ma"] == pytest.approx(5.5)
    assert figures["ibrf_off_v"] == 0.0
    assert "200 us after EN falls" in notes[0]


def test_only_conducting_hbts_set_the_vce_figure():
    # xa.xq1 has the highest V_CE (3.5 V) but only 0.1 V of V_BE; xb.xq2 conducts at 1.2 V
    nodes = state(**{"xdut.xb.in": 0.7})
    figures, notes = measure(LIVE, off_record(), FALL, END, find_hbts(CASES / "run.sp"), nodes)
    assert figures["hbts_on"] == 1
    assert figures["vce_on_max_v"] == pytest.approx(1.2)
    assert "xdut.xb.xq2" in notes[1]


def test_held_on_state_is_reported():
    # q1 of block a conducting hard at 3.5 V of V_CE, as a latched rf stage would
    nodes = state(**{"xdut.xa.in": 0.85})
    figures, _ = measure(LIVE, off_record(held=315e-6), FALL, END, find_hbts(CASES / "run.sp"), nodes)
    assert figures["idd_off_ua"] == pytest.approx(315, rel=1e-6)
    assert figures["vce_on_max_v"] == pytest.approx(3.5)
    assert figures["hbts_on"] == 2


def test_no_conducting_hbt_reads_zero_with_a_note():
    figures, notes = measure(LIVE, off_record(), FALL, END, find_hbts(CASES / "run.sp"), state())
    assert figures["hbts_on"] == 0
    assert figures["vce_on_max_v"] == 0.0
    assert "no HBT has V_BE over 0.3 V" in notes[1]


def test_dead_on_state_gives_no_figure():
    figures, notes = measure({"iz_ua": 0.01, "i_vcc": 1e-9}, off_record(), FALL, END,
                             find_hbts(CASES / "run.sp"), state())
    assert figures == {}
    assert "not live" in notes[0]


def test_short_record_fails():
    with pytest.raises(ExtractionError, match="the run was to reach"):
        measure(LIVE, off_record(end=100e-6), FALL, END, find_hbts(CASES / "run.sp"), state())


def test_node_record_from_another_time_fails():
    with pytest.raises(ExtractionError, match="node record ends at"):
        measure(LIVE, off_record(), FALL, END, find_hbts(CASES / "run.sp"), state(time=100e-6))


def test_missing_node_fails():
    nodes = state()
    del nodes["xdut.xb.in"]
    with pytest.raises(ExtractionError, match="no voltage for node xdut.xb.in"):
        measure(LIVE, off_record(), FALL, END, find_hbts(CASES / "run.sp"), nodes)


def write_nodes(path, rows, names=("time", "vcc", "xdut.mid", "time")):
    lines = ["".join(f" {name:<20}" for name in names)]
    lines += ["".join(f" {value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_last_state_takes_the_last_row_and_a_repeated_scale(tmp_path):
    path = write_nodes(tmp_path / "nodes.dat", [(204e-6, 3.6, 2.1, 204e-6), (205e-6, 3.6, 2.0, 205e-6)])
    assert read_last_state(path) == {"time": 205e-6, "vcc": 3.6, "xdut.mid": 2.0}


@pytest.mark.parametrize("rows, message", [
    ([(204e-6, 3.6, 2.1, 204e-6), (205e-6, 3.6)], "has 2 fields"),
    ([(205e-6, 3.6, "nan", 205e-6)], "non-numeric"),
    ([(205e-6, 3.6, 2.0, 204e-6)], "appears twice"),
    ([], "needs a header"),
])
def test_damaged_node_record_fails(tmp_path, rows, message):
    path = tmp_path / "nodes.dat"
    header = "".join(f" {name:<20}" for name in ("time", "vcc", "xdut.mid", "time"))
    body = ["".join(f" {value}" if isinstance(value, str) else f" {value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join([header, *body]) + "\n")
    with pytest.raises(ExtractionError, match=message):
        read_last_state(path)


def test_missing_node_record_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read node record"):
        read_last_state(tmp_path / "missing.dat")


def copy_run(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "powerdown_on.txt").write_text("iz_ua 650.0\ni_vcc 0.0055\n")
    (tmp_path / "powerdown_run.txt").write_text(f"powerdown.dat {FALL} {END}\n")
    write_wrdata(tmp_path / "powerdown.dat", off_record())
    nodes = state(**{"xdut.xb.in": 0.7})
    names = list(nodes)
    write_nodes(tmp_path / "powerdown_nodes.dat", [[nodes[name] for name in names]], names)
    return tmp_path


def test_whole_run_prints_its_figures(tmp_path, capsys):
    _main(copy_run(tmp_path))
    out = capsys.readouterr().out
    assert "idd_off_ua = 0.2000" in out
    assert "vce_on_max_v = 1.2000" in out


def test_run_without_its_node_record_fails(tmp_path):
    copy_run(tmp_path)
    (tmp_path / "powerdown_nodes.dat").unlink()
    with pytest.raises(ExtractionError, match="cannot read node record"):
        _main(tmp_path)
