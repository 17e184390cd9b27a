import math
from pathlib import Path

import numpy as np
import pytest

from klomix import ExtractionError
from klomix.model import (bench_deck, fit_cubic, fit_pole, input_noise_density, load_referred_cubic, model_card,
                          parse_values, read_compression, read_held, read_lo, set_params, switch_width)
from synthetic import ragged_time, tones

ROOT = Path(__file__).resolve().parent.parent
GAIN = 4.75
POLE = 267e6
A1 = 4.5
A3 = -20.0
TONE = 100e6


def first_order(frequency, gain=GAIN, pole=POLE):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


def test_pole_fit():
    frequency = np.logspace(7, 9, 41)
    gain, pole = fit_pole(frequency, first_order(frequency))
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert pole == pytest.approx(POLE, rel=1e-6)


def test_pole_fit_either_order():
    frequency = np.logspace(7, 9, 41)[::-1]
    gain, pole = fit_pole(frequency, first_order(frequency))
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert pole == pytest.approx(POLE, rel=1e-6)


def test_pole_fit_stops_near_the_pole():
    # a second pole at 1.2 GHz bends the curve mostly beyond the first
    frequency = np.logspace(6, 9.5, 71)
    magnitude = first_order(frequency) / np.sqrt(1 + (frequency / 1.2e9) ** 2)
    gain, pole = fit_pole(frequency, magnitude)
    assert gain == pytest.approx(GAIN, rel=2e-3)
    assert pole == pytest.approx(POLE, rel=0.05)


def test_pole_fit_follows_a_low_pole():
    frequency = np.logspace(6, 9, 61)
    gain, pole = fit_pole(frequency, first_order(frequency, pole=30e6) / np.sqrt(1 + (frequency / 1.2e9) ** 2))
    assert pole == pytest.approx(30e6, rel=0.01)


def test_pole_fit_refuses_a_rising_gain():
    frequency = np.logspace(7, 8.4, 15)
    with pytest.raises(ExtractionError, match="does not fall"):
        fit_pole(frequency, GAIN * (1 + frequency / 1e9))


def test_pole_fit_refuses_a_poor_fit():
    frequency = np.logspace(7, 8.4, 15)
    magnitude = first_order(frequency) * (1 + 0.08 * np.sin(frequency / 2e7))
    with pytest.raises(ExtractionError, match="misses a point"):
        fit_pole(frequency, magnitude)


def test_pole_fit_needs_points():
    with pytest.raises(ExtractionError, match="needs three points within"):
        fit_pole([1e9, 2e9], [1.0, 0.5])


def fundamentals(levels_v, a1=A1, a3=A3):
    return [a1 * x + 0.75 * a3 * x ** 3 for x in levels_v]


def test_cubic_fit():
    levels = [0.001, 0.05, 0.1, 0.15]
    a1, a3, used = fit_cubic(levels, fundamentals(levels))
    assert a1 == pytest.approx(A1, rel=1e-5)
    assert a3 == pytest.approx(A3, rel=1e-3)
    assert used == 4


def test_cubic_fit_either_order():
    levels = [0.15, 0.001, 0.1, 0.05]
    a1, a3, _ = fit_cubic(levels, fundamentals(levels))
    assert a1 == pytest.approx(A1, rel=1e-5)
    assert a3 == pytest.approx(A3, rel=1e-3)


def test_cubic_fit_holds_a1_at_the_small_signal_gain():
    # a gain that swells 0.5 dB before it falls: a joint fit would lift a1 over the lowest
    # level's gain, the fit keeps a1 there and puts the rest into a3
    levels = [0.001, 0.05, 0.1, 0.15]
    outputs = [A1 * 0.001, A1 * 1.06 * 0.05, A1 * 1.02 * 0.1, A1 * 0.88 * 0.15]
    a1, a3, _ = fit_cubic(levels, outputs)
    assert a1 == pytest.approx(A1, rel=1e-12)
    joint, *_ = np.linalg.lstsq(np.vstack([levels, 0.75 * np.array(levels) ** 3]).T, outputs, rcond=None)
    assert joint[0] > 1.02 * A1
    assert a3 < 0


def test_cubic_fit_stops_at_the_first_compressed_level():
    # 0.2 V is the first level 1 dB down (1.2 dB), 0.4 V is clipped flat and left out
    levels = [0.001, 0.05, 0.1, 0.15, 0.2, 0.4]
    outputs = fundamentals(levels[:5]) + [0.3]
    a1, a3, used = fit_cubic(levels, outputs)
    assert used == 5
    assert a3 == pytest.approx(A3, rel=1e-3)
    _, _, used_reversed = fit_cubic(levels[::-1], outputs[::-1])
    assert used_reversed == 5


def test_cubic_fit_refuses_bad_levels():
    with pytest.raises(ExtractionError, match="needs three levels"):
        fit_cubic([0.1, 0.2], [0.4, 0.8])
    with pytest.raises(ExtractionError, match="zero, negative"):
        fit_cubic([0.1, 0.2, 0.3], [0.4, 0.0, 1.2])
    with pytest.raises(ExtractionError, match="same input amplitude"):
        fit_cubic([0.1, 0.1, 0.3], [0.4, 0.4, 1.2])


def test_load_referred_cubic():
    # v_L = (a1 / g) x, so g (v_L + k3 v_L^3) has the cubic term a3 x^3
    follower = 0.97
    k3 = load_referred_cubic(A1, A3, follower)
    assert follower * k3 * (A1 / follower) ** 3 == pytest.approx(A3)


def test_switch_width():
    vsw = 0.055
    base = 0.017
    assert switch_width(GAIN * math.tanh(base / vsw), GAIN, base) == pytest.approx(vsw)
    with pytest.raises(ExtractionError, match="cannot be a tanh"):
        switch_width(GAIN, GAIN, base)


def test_noise_density():
    kelvin = 300.0
    rin = 51.0
    own = 1.2e-9
    source = 4 * 1.380649e-23 * kelvin * 50
    at_source = own * (rin + 50) / rin
    density = input_noise_density(np.full(16, math.sqrt(at_source ** 2 + source)), kelvin, rin)
    assert density == pytest.approx(own, rel=1e-9)
    with pytest.raises(ExtractionError, match="not above"):
        input_noise_density(np.full(16, math.sqrt(source) * 0.9), kelvin, rin)


def test_parse_values():
    text = "Note: something\nvocm_v = 1.92\n idd_ma = 5.2e+00\n"
    assert parse_values(text, ("vocm_v", "idd_ma"), "deck") == {"vocm_v": 1.92, "idd_ma": 5.2}
    with pytest.raises(ExtractionError, match="printed 0 times"):
        parse_values(text, ("kelvin",), "deck")
    with pytest.raises(ExtractionError, match="printed 2 times"):
        parse_values(text + "vocm_v = 1.9\n", ("vocm_v",), "deck")
    with pytest.raises(ExtractionError, match="not a number"):
        parse_values("kelvin = nan\n", ("kelvin",), "deck")


def test_model_card_needs_every_parameter():
    with pytest.raises(ExtractionError, match="missing"):
        model_card({"rin": 50.0})


def write_table(path, scale, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in [scale] + names[1:]))
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


HELD_OUTPUT = ("vocm_v = 1.92\nidd_ma = 5.2\nlob_hold_v = 0.30\nkelvin = 300.15\n"
               "lob_small_v = 0.017\ngain_small = 1.4\n")


def held_files(folder):
    frequency = np.logspace(7, 9, 41)
    write_table(folder / "held_ac.dat", "frequency", {
        "frequency": frequency, "h_mag": first_order(frequency),
        "zin_real": np.full(41, 51.0), "zin_imag": np.zeros(41)})
    write_table(folder / "load_ac.dat", "frequency", {
        "frequency": frequency, "zl_mag": np.full(41, 507.0), "follower": np.full(41, 0.97)})
    write_table(folder / "follower_open_ac.dat", "frequency", {
        "frequency": frequency, "follower_open": np.full(41, 0.998)})
    write_table(folder / "output_ac.dat", "frequency", {
        "frequency": frequency, "zout_mag": np.full(41, 62.0)})
    noise_frequency = np.linspace(95e6, 110e6, 16)
    write_table(folder / "held_noise.dat", "frequency", {
        "frequency": noise_frequency, "input_noise": np.full(16, 1.8e-9)})


def test_held(tmp_path):
    held_files(tmp_path)
    parameters = read_held(tmp_path, HELD_OUTPUT)
    assert parameters["pole"] == pytest.approx(POLE, rel=1e-6)
    assert parameters["gm"] == pytest.approx(GAIN / (507.0 * 0.97), rel=1e-6)
    assert parameters["rin"] == pytest.approx(51.0)
    assert parameters["rout"] == pytest.approx(31.0)
    assert parameters["follower_gain"] == pytest.approx(0.998)
    assert parameters["follower_loaded"] == pytest.approx(0.97)


def test_held_output_that_is_no_source_fails(tmp_path):
    # an unloaded gain under the loaded one cannot come from a source behind a resistance
    held_files(tmp_path)
    write_table(tmp_path / "follower_open_ac.dat", "frequency", {
        "frequency": np.logspace(7, 9, 41), "follower_open": np.full(41, 0.9)})
    with pytest.raises(ExtractionError, match="not a source behind a resistance"):
        read_held(tmp_path, HELD_OUTPUT)


def test_held_missing_output_impedance_fails(tmp_path):
    held_files(tmp_path)
    (tmp_path / "output_ac.dat").unlink()
    with pytest.raises(ExtractionError, match="no such file"):
        read_held(tmp_path, HELD_OUTPUT)


def test_held_missing_output_fails(tmp_path):
    held_files(tmp_path)
    (tmp_path / "load_ac.dat").unlink()
    with pytest.raises(ExtractionError, match="no such file"):
        read_held(tmp_path, HELD_OUTPUT)


def test_held_missing_value_fails(tmp_path):
    held_files(tmp_path)
    with pytest.raises(ExtractionError, match="gain_small"):
        read_held(tmp_path, HELD_OUTPUT.replace("gain_small = 1.4\n", ""))


def test_held_garbled_table_fails(tmp_path):
    held_files(tmp_path)
    text = (tmp_path / "held_ac.dat").read_text().splitlines()
    text[5] = text[5][:20]
    (tmp_path / "held_ac.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ExtractionError, match="line 6"):
        read_held(tmp_path, HELD_OUTPUT)


def test_lo_truncated_record_fails(tmp_path):
    output = "vlocm_v = 2.2\nlo_gain = 2.8\npin_conductance = 1.9e-4\npin_susceptance = 3.0e-4\n"
    (tmp_path / "lo.dat").write_text("time v_pin v_base\n3.0e-8 0.4 0.3\n3.1e-8 0.4\n")
    with pytest.raises(ExtractionError, match="line 3"):
        read_lo(tmp_path, output)


def compression_files(folder, levels_dbm):
    listing = []
    for index, level in enumerate(levels_dbm):
        time = ragged_time(30e-9, 40.1e-9, seed=index)
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        v_rf = tones(time, [(TONE, amplitude, 0.0)])
        v_if = A1 * v_rf + A3 * v_rf ** 3
        name = f"compression_{level}"
        write_table(folder / name, "time", {"time": time, "v_if": v_if, "v_rf": v_rf, "i_vcc": np.full(time.size, 5e-3)})
        listing.append(f"{name} {level}")
    (folder / "compression_levels.txt").write_text("\n".join(listing) + "\n")


def test_compression_records(tmp_path):
    compression_files(tmp_path, (-30, -10, -6, -3))
    result = read_compression(tmp_path, 0.97)
    assert result["a1"] == pytest.approx(A1, rel=1e-3)
    assert result["a3"] == pytest.approx(A3, rel=1e-2)


def test_compression_missing_record_fails(tmp_path):
    compression_files(tmp_path, (-30, -10, -6, -3))
    (tmp_path / "compression_-6").unlink()
    with pytest.raises(ExtractionError, match="no such file"):
        read_compression(tmp_path, 0.97)


def test_compression_missing_listing_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        read_compression(tmp_path, 0.97)


def test_bench_deck_takes_the_blocks_of_the_folder():
    text = bench_deck("p1db.sp")
    lines = text.splitlines()
    assert lines[1:4] == [".include corner.spice", ".include blocks.spice", ".include klomixcore.spice"]
    assert "$ROOT" not in text
    assert lines[0] == (ROOT / "benches" / "p1db.sp").read_text().splitlines()[0]


def test_set_params():
    text = "title\n.param lo_pp = 0.4\n.param load_ohm = 2k\nrload ifp ifn {load_ohm}\n"
    text = set_params(text, "deck.sp", {"load_ohm": 500.0, "lo_pp": 0.2})
    assert ".param load_ohm = 500\n" in text and ".param lo_pp = 0.2\n" in text
    with pytest.raises(RuntimeError, match="no '.param vdd'"):
        set_params(text, "deck.sp", {"vdd": 3.0})


def test_conversion_decks_set_their_load():
    for path in ("benches/conversion.sp", "benches/model/model_conversion.sp"):
        text = (ROOT / path).read_text()
        assert ".param load_ohm = 2k" in text and "rload ifp ifn {load_ohm}" in text
