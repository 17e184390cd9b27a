import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from klomix import Record
from klomix.twotone import measure, measure_core
from synthetic import held_two_tone, single_tone, two_tone, write_wrdata
from test_noise import EXTRACTED, summary

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([a-z0-9_]+) = (-?\d+\.\d+)")


def run(module, folder, cwd=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module], cwd=cwd or ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            match = FIGURE.fullmatch(line)
            assert match, line
            found[match[1]] = float(match[2])
    return found


def test_twotone_prints_figures(tmp_path):
    record = two_tone(gain_db=7.0, iip3_dbm=6.0)
    write_wrdata(tmp_path / "twotone.dat", record)
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    expected = {**measure(record), **measure_core(record)}
    assert list(printed) == [
        "gain_db", "iip3_dbm", "idd_ma", "lo_feedthrough_dbv", "p_if100_dbv", "p_if105_dbv", "p_if95_dbv",
        "p_if110_dbv", "p_rf900_dbv", "p_rf905_dbv", "p_src900_dbm", "p_src905_dbm", "gain_core_db",
        "iip3_core_dbm"]
    assert list(printed) == list(expected)
    # the file holds nine digits, which moves the IM3 lines slightly
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=5e-3), name


def test_twotone_reads_current_folder_by_default(tmp_path):
    write_wrdata(tmp_path / "twotone.dat", two_tone())
    result = run("klomix.twotone", None, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "iip3_dbm" in figures(result.stdout)


def test_twotone_missing_file(tmp_path):
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 1
    assert "twotone.dat: no such file" in result.stderr
    assert "=" not in result.stdout


def test_twotone_truncated_record(tmp_path):
    write_wrdata(tmp_path / "twotone.dat", two_tone(span=150e-9))
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 1
    assert "shorter than one" in result.stderr
    assert "=" not in result.stdout


def test_twotone_without_core_column(tmp_path):
    record = two_tone()
    columns = {name: values for name, values in record.columns.items() if name != "v_core"}
    write_wrdata(tmp_path / "twotone.dat", Record(record.time, columns, record.source))
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 1
    assert "missing column v_core" in result.stderr
    assert "=" not in result.stdout


def test_twotone_refusal_prints_nothing(tmp_path):
    write_wrdata(tmp_path / "twotone.dat", two_tone(floor_db=5.0))
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 1
    assert "v_if IM3 line at 95 MHz" in result.stderr
    assert "=" not in result.stdout


def test_twotone_core_in_the_floor_prints_the_if_figures_only(tmp_path):
    # a core too linear for the record's floor: its figures are left out, so a row that
    # judges them finds no value, while the IF figures of the same record stand
    write_wrdata(tmp_path / "twotone.dat", two_tone(core_floor_db=5.0))
    result = run("klomix.twotone", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    assert "iip3_core_dbm" not in printed and "gain_core_db" not in printed
    assert "no core figures" in result.stderr and "v_core IM3 line at 95 MHz" in result.stderr


def write_sweep(folder, changes_db):
    lines = []
    for index, (level, change) in enumerate(changes_db):
        name = f"p1db_{index}.dat"
        write_wrdata(folder / name, single_tone(level_dbm=level, gain_db=6.0 + change, seed=index))
        lines.append(f"{name} {level}\n")
    (folder / "p1db_levels.txt").write_text("".join(lines))


def test_p1db_prints_figures(tmp_path):
    write_sweep(tmp_path, [(-30, 0.0), (-10, -0.3), (-8, -0.6), (-6, -1.4)])
    result = run("klomix.p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["gain_db", "ip1db_dbm"]
    assert printed["gain_db"] == pytest.approx(6.0, abs=0.02)
    assert printed["ip1db_dbm"] == pytest.approx(-7.0, abs=0.05)


def test_p1db_no_crossing(tmp_path):
    write_sweep(tmp_path, [(-30, 0.0), (0, -0.5), (10, -0.8)])
    result = run("klomix.p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["gain_db"]
    assert "no 1 dB gain change up to +10 dBm" in result.stdout


def test_p1db_missing_record(tmp_path):
    write_sweep(tmp_path, [(-30, 0.0), (-10, -0.3)])
    (tmp_path / "p1db_1.dat").unlink()
    result = run("klomix.p1db", tmp_path)
    assert result.returncode == 1
    assert "p1db_1.dat: no such file" in result.stderr
    assert "=" not in result.stdout


def test_p1db_levels_out_of_order(tmp_path):
    write_sweep(tmp_path, [(-30, 0.0), (-8, -0.6), (-10, -0.3)])
    result = run("klomix.p1db", tmp_path)
    assert result.returncode == 1
    assert "levels must rise" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("text, message", [
    (None, "p1db_levels.txt: no such file"),
    ("", "no levels"),
    ("p1db_0.dat\n", "line 1 must be 'FILE LEVEL_DBM'"),
    ("p1db_0.dat -30 dBm\n", "line 1 must be 'FILE LEVEL_DBM'"),
    ("p1db_0.dat minus30\n", "line 1 must be 'FILE LEVEL_DBM'"),
])
def test_p1db_garbled_levels(tmp_path, text, message):
    if text is not None:
        (tmp_path / "p1db_levels.txt").write_text(text)
    result = run("klomix.p1db", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert "=" not in result.stdout


def test_conversion_prints_single_tone_gain(tmp_path):
    write_wrdata(tmp_path / "conversion.dat", single_tone(gain_db=7.5))
    result = run("klomix.conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(7.5, abs=0.02)


def test_conversion_without_record_fails(tmp_path):
    result = run("klomix.conversion", tmp_path)
    assert result.returncode == 1
    assert "conversion.dat: no such file" in result.stderr


def write_noise(folder, cells=EXTRACTED):
    parts = summary(rz=1.0e-6, resistor="x5")
    (folder / "noise_parts.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in parts))
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


def test_noise_finds_extracted_resistor(tmp_path):
    write_noise(tmp_path)
    result = run("klomix.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["noise_rz_pct"] == pytest.approx(100 / 14, abs=1e-3)
    assert printed["noise_rf_pct"] == pytest.approx(900 / 14, abs=1e-3)


def test_noise_without_cells_fails(tmp_path):
    write_noise(tmp_path, cells=None)
    result = run("klomix.noise", tmp_path)
    assert result.returncode == 1
    assert "cells.spice: no such file" in result.stderr
    assert "=" not in result.stdout


def test_twotone_held_prints_figures(tmp_path):
    write_wrdata(tmp_path / "held.dat", held_two_tone(gain_db=3.0, iip3_dbm=15.0))
    result = run_held(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_held_db"] == pytest.approx(3.0, abs=0.02)
    assert found["iip3_held_dbm"] == pytest.approx(15.0, abs=0.05)


def test_twotone_unknown_argument(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "klomix.twotone", "hold"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "unknown arguments hold" in result.stderr


def run_held(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "klomix.twotone", "held"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
