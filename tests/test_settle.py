import numpy as np
import pytest

from klomix import ExtractionError, Record
from klomix.settle import measure, settle_time
from synthetic import write_wrdata

LIVE = {"iz_ua": 650.0, "i_vcc": 5.0e-3}


def exponential_start(event, tau, final=5.0e-3, stop=12e-6, source="run.dat"):
    time = np.linspace(0, stop, 6001)
    current = np.where(time < event, 1e-9, final * (1 - np.exp(-np.clip(time - event, 0, None) / tau)))
    return Record(time, {"i_vcc": current}, source=source)


def test_exponential_settles_at_ln50_tau():
    # 2 % of final is reached ln(50) time constants after the step
    record = exponential_start(1e-6, 0.5e-6)
    assert settle_time(record, 1e-6) == pytest.approx(np.log(50) * 0.5e-6, rel=2e-3)


def test_overshoot_counts_until_it_is_back_inside():
    time = np.linspace(0, 10e-6, 10001)
    current = np.full_like(time, 5e-3)
    current[(time > 2e-6) & (time < 4e-6)] = 5.5e-3
    record = Record(time, {"i_vcc": current})
    assert settle_time(record, 1e-6) == pytest.approx(3e-6, abs=2e-9)


def test_later_run_sets_the_figure_in_either_order():
    fast = exponential_start(1e-6, 0.2e-6, source="startup_en.dat")
    slow = exponential_start(10e-6, 0.4e-6, stop=21e-6, source="startup_ramp.dat")
    for runs in ([(fast, 1e-6, 12e-6), (slow, 10e-6, 21e-6)], [(slow, 10e-6, 21e-6), (fast, 1e-6, 12e-6)]):
        figures, notes = measure(LIVE, runs)
        assert figures["settle_us"] == pytest.approx(np.log(50) * 0.4, rel=5e-3)
        assert figures["startup_en_us"] < figures["startup_ramp_us"]
        assert notes == []


def test_dead_run_gives_no_figure():
    # the cell never starts: the current sits at leakage, which is its own final value
    time = np.linspace(0, 21e-6, 2101)
    dead = Record(time, {"i_vcc": np.full_like(time, 2e-6)}, source="startup_ramp.dat")
    live = exponential_start(1e-6, 0.2e-6, source="startup_en.dat")
    figures, notes = measure(LIVE, [(live, 1e-6, 12e-6), (dead, 10e-6, 21e-6)])
    assert "settle_us" not in figures
    assert "startup_ramp" in notes[0]


def test_dead_reference_gives_no_figure():
    figures, notes = measure({"iz_ua": 0.0, "i_vcc": 1e-9}, [(exponential_start(1e-6, 0.2e-6), 1e-6, 12e-6)])
    assert "settle_us" not in figures
    assert "not live" in notes[0]


def test_event_outside_record_fails():
    with pytest.raises(ExtractionError, match="outside the record"):
        settle_time(exponential_start(1e-6, 0.2e-6), 20e-6)


def test_missing_and_truncated_files_fail(tmp_path):
    from klomix.settle import _main
    (tmp_path / "startup_live.txt").write_text("iz_ua 650\ni_vcc 5e-3\n")
    (tmp_path / "startup_runs.txt").write_text("startup_en.dat 1e-6 12e-6\n")
    with pytest.raises(ExtractionError, match="no such file"):
        _main(tmp_path)
    record = exponential_start(1e-6, 0.2e-6)
    write_wrdata(tmp_path / "startup_en.dat", record)
    text = (tmp_path / "startup_en.dat").read_text()
    (tmp_path / "startup_en.dat").write_text(text[: len(text) // 2 - 7])
    with pytest.raises(ExtractionError, match="the run was to reach"):
        _main(tmp_path)
    (tmp_path / "startup_live.txt").write_text("iz_ua\n")
    with pytest.raises(ExtractionError, match="NAME NUMBER"):
        _main(tmp_path)


def test_off_current_is_the_window_mean():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where(time < 2e-6, 3e-6, 1e-3)
    record = Record(time, {"i_vcc": current})
    from klomix.settle import off_current
    assert off_current(record, 1e-6, 2e-6 - 1e-9) == pytest.approx(3e-6, rel=1e-9)
    # a window that takes in the step sees the on current too
    assert off_current(record, 1.5e-6, 2.5e-6) == pytest.approx((3e-6 + 1e-3) / 2, rel=2e-3)


def test_off_window_outside_or_empty_fails():
    from klomix.settle import off_current
    record = exponential_start(3e-6, 0.2e-6)
    with pytest.raises(ExtractionError, match="outside the record"):
        off_current(record, 11e-6, 13e-6)
    with pytest.raises(ExtractionError, match="is empty"):
        off_current(record, 2e-6, 1e-6)
    with pytest.raises(ExtractionError, match="points in the off window"):
        off_current(record, 1e-6, 1e-6 + 1e-9)


def test_off_figure_read_from_the_window_file(tmp_path, capsys):
    from klomix.settle import _main
    record = exponential_start(3e-6, 0.2e-6, stop=14e-6, source="startup_en.dat")
    write_wrdata(tmp_path / "startup_en.dat", record)
    (tmp_path / "startup_live.txt").write_text("iz_ua 650\ni_vcc 5e-3\n")
    (tmp_path / "startup_runs.txt").write_text("startup_en.dat 3e-6 14e-6\n")
    (tmp_path / "startup_off.txt").write_text("startup_en.dat 2.5e-6 3e-6\n")
    _main(tmp_path)
    assert "idd_off_ua = 0.0010" in capsys.readouterr().out
    (tmp_path / "startup_off.txt").write_text("startup_en.dat 2.5e-6\n")
    with pytest.raises(ExtractionError, match="NAME NUMBER NUMBER"):
        _main(tmp_path)
    (tmp_path / "startup_off.txt").unlink()
    with pytest.raises(ExtractionError, match="cannot read off window"):
        _main(tmp_path)
