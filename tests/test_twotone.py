import re

import numpy as np
import pytest

from klomix import ExtractionError, Record
from klomix.twotone import measure, measure_all, measure_core, measure_held
from synthetic import amplitude_for, held_two_tone, two_tone

SWAPPED = {"p_if100_dbv": "p_if105_dbv", "p_if105_dbv": "p_if100_dbv", "p_if95_dbv": "p_if110_dbv",
           "p_if110_dbv": "p_if95_dbv", "p_rf900_dbv": "p_rf905_dbv", "p_rf905_dbv": "p_rf900_dbv",
           "p_src900_dbm": "p_src905_dbm", "p_src905_dbm": "p_src900_dbm"}


def without(record, name):
    return Record(record.time, {key: values for key, values in record.columns.items() if key != name}, record.source)


def test_known_gain_and_intercept():
    figures = measure(two_tone(gain_db=7.0, iip3_dbm=6.0, supply_a=4.8e-3))
    assert figures["gain_db"] == pytest.approx(7.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(4.8, abs=1e-3)
    source_dbv = 20 * np.log10(amplitude_for(-25.0))
    assert figures["p_rf900_dbv"] == pytest.approx(source_dbv, abs=0.02)
    assert figures["p_rf905_dbv"] == pytest.approx(source_dbv, abs=0.02)
    assert figures["p_if100_dbv"] == pytest.approx(source_dbv + 7.0, abs=0.02)
    assert figures["p_if95_dbv"] == pytest.approx(source_dbv + 7.0 - 62.0, abs=0.05)
    assert figures["p_src900_dbm"] == pytest.approx(-25.0, abs=0.02)
    assert figures["p_src905_dbm"] == pytest.approx(-25.0, abs=0.02)


def test_low_gain_and_negative_intercept():
    figures = measure(two_tone(gain_db=-3.0, iip3_dbm=-12.0))
    assert figures["gain_db"] == pytest.approx(-3.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-12.0, abs=0.05)


def test_figures_in_order():
    assert list(measure(two_tone())) == [
        "gain_db", "iip3_dbm", "idd_ma", "lo_feedthrough_dbv", "p_if100_dbv", "p_if105_dbv", "p_if95_dbv", "p_if110_dbv",
        "p_rf900_dbv", "p_rf905_dbv", "p_src900_dbm", "p_src905_dbm"]


@pytest.mark.parametrize("volts", [1e-3, 4e-3])
def test_lo_feedthrough(volts):
    figures = measure(two_tone(lo_feedthrough=volts))
    assert figures["lo_feedthrough_dbv"] == pytest.approx(20 * np.log10(volts), abs=0.02)


def test_swapped_tone_order():
    # the first listed tone has the stronger IF line and the stronger IM3 product beside it
    offsets = {"fundamentals_db": (0.0, -0.4), "im3_db": (1.0, 0.0), "tones_db": (0.1, -0.1)}
    record = two_tone(rf=((900e6, 10.0), (905e6, 70.0)), **offsets)
    swapped = two_tone(rf=((905e6, 10.0), (900e6, 70.0)), **offsets)
    forward = {**measure(record), **measure_core(record)}
    backward = {**measure(swapped), **measure_core(swapped)}

    # weaker tone at 105 MHz, then at 100 MHz
    assert forward["p_if105_dbv"] < forward["p_if100_dbv"]
    assert backward["p_if100_dbv"] < backward["p_if105_dbv"]
    assert forward["p_if95_dbv"] > forward["p_if110_dbv"]
    assert backward["p_if110_dbv"] > backward["p_if95_dbv"]

    # the interpolation floor moves the weak IM3 lines by a few hundredths of a dB
    for name, other in SWAPPED.items():
        assert backward[name] == pytest.approx(forward[other], abs=0.03), name

    # IF lines at +0.1 and -0.5 dB, IM3 products at +1.1 and -0.1 dB, the first listed tone's first
    assert forward["gain_db"] == pytest.approx(7.0, abs=0.02)
    assert backward["gain_db"] == pytest.approx(7.0 - 0.4, abs=0.02)
    assert forward["gain_core_db"] == pytest.approx(13.0, abs=0.02)
    assert backward["gain_core_db"] == pytest.approx(13.0 - 0.4, abs=0.02)
    for figures in (forward, backward):
        assert figures["iip3_dbm"] == pytest.approx(6.0 + (-0.5 - 1.1) / 2, abs=0.05)
        assert figures["iip3_core_dbm"] == pytest.approx(9.0 + (-0.5 - 1.1) / 2, abs=0.05)
        assert figures["idd_ma"] == pytest.approx(forward["idd_ma"], abs=0.01)


@pytest.mark.parametrize("fundamentals_db, weaker_db", [((-1.0, 0.0), -1.0), ((0.0, -1.5), -1.5)])
@pytest.mark.parametrize("im3_db, stronger_db", [((2.0, 0.0), 2.0), ((0.0, 3.0), 3.0)])
def test_weaker_fundamental_and_stronger_im3(fundamentals_db, weaker_db, im3_db, stronger_db):
    figures = measure(two_tone(iip3_dbm=6.0, fundamentals_db=fundamentals_db, im3_db=im3_db))
    assert figures["iip3_dbm"] == pytest.approx(6.0 + (weaker_db - stronger_db) / 2, abs=0.05)
    assert figures["gain_db"] == pytest.approx(7.0 + fundamentals_db[0], abs=0.02)


# tone level

def test_level_other_than_intended_fails():
    with pytest.raises(ExtractionError, match=r"900 MHz is -30\.00 dBm, -5\.00 dB from the intended -25 dBm"):
        measure(two_tone(level_dbm=-30.0))


def test_level_given_is_used():
    figures = measure(two_tone(level_dbm=-30.0, iip3_dbm=6.0), level_dbm=-30.0)
    assert figures["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(7.0, abs=0.02)
    assert figures["p_src900_dbm"] == pytest.approx(-30.0, abs=0.02)
    assert figures["p_src905_dbm"] == pytest.approx(-30.0, abs=0.02)


def test_measured_level_is_used():
    # 0.3 dB below the intended level, inside the tolerance
    figures = measure(two_tone(iip3_dbm=6.0, tones_db=(-0.3, -0.3)))
    assert figures["p_src900_dbm"] == pytest.approx(-25.3, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(6.0, abs=0.05)


def test_unequal_tones_inside_tolerance():
    # the 900 MHz tone 0.2 dB up and 905 MHz 0.2 dB down, so the mean stays at -25 dBm
    figures = measure(two_tone(iip3_dbm=6.0, tones_db=(0.2, -0.2)))
    assert figures["p_src900_dbm"] == pytest.approx(-24.8, abs=0.02)
    assert figures["p_src905_dbm"] == pytest.approx(-25.2, abs=0.02)
    assert figures["gain_db"] == pytest.approx(7.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(6.0 - 0.2, abs=0.05)


@pytest.mark.parametrize("tones_db", [(0.5, -0.5), (-0.5, 0.5)])
def test_tones_apart_fail(tones_db):
    with pytest.raises(ExtractionError, match=r"v_src tones differ by 1\.00 dB"):
        measure(two_tone(tones_db=tones_db))


@pytest.mark.parametrize("tones_db, passes", [((0.4, 0.4), True), ((0.6, 0.6), False),
                                              ((-0.4, -0.4), True), ((-0.6, -0.6), False)])
def test_level_tolerance(tones_db, passes):
    record = two_tone(tones_db=tones_db)
    if passes:
        assert measure(record)["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    else:
        message = f"900 MHz is {-25.0 + tones_db[0]:.2f} dBm, {tones_db[0]:+.2f} dB from the intended -25 dBm"
        with pytest.raises(ExtractionError, match=re.escape(message)):
            measure(record)


def test_missing_tone_fails():
    record = two_tone(tones_db=(0.0, -np.inf))
    message = r"differ by \d+\.\d+ dB \(-25\.00 dBm at 900 MHz, -\d+\.\d+ dBm at 905 MHz\)"
    with pytest.raises(ExtractionError, match=message):
        measure(record)
    with pytest.raises(ExtractionError, match="905 MHz"):
        measure_core(record)


# floor

@pytest.mark.parametrize("floor_db, im3_db, line", [(5.0, (0.0, 0.0), 95), (20.0, (0.0, -15.0), 110),
                                                     (20.0, (-15.0, 0.0), 95), (9.5, (0.0, 0.0), 95)])
def test_im3_near_floor_fails(floor_db, im3_db, line):
    with pytest.raises(ExtractionError, match=rf"v_if IM3 line at {line} MHz stands") as refusal:
        measure(two_tone(floor_db=floor_db, im3_db=im3_db))
    margin = re.search(r"stands (-?\d+\.\d) dB above the floor", str(refusal.value))
    assert float(margin[1]) == pytest.approx(floor_db + min(im3_db), abs=0.1)


@pytest.mark.parametrize("floor_db", [10.5, 20.0])
def test_im3_clear_of_floor_passes(floor_db):
    assert measure(two_tone(floor_db=floor_db))["iip3_dbm"] == pytest.approx(6.0, abs=0.05)


def test_core_floor_is_its_own():
    record = two_tone(floor_db=20.0, core_floor_db=5.0)
    assert measure(record)["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    with pytest.raises(ExtractionError, match=r"v_core IM3 line at 95 MHz stands 5\.0 dB above the floor"):
        measure_core(record)
    assert measure_core(two_tone(core_floor_db=20.0))["iip3_core_dbm"] == pytest.approx(9.0, abs=0.05)


def test_core_in_the_floor_leaves_out_only_the_core_figures():
    # the post still gives the IF figures, names why the core's are missing, and prints no core figure
    figures, note = measure_all(two_tone(floor_db=20.0, core_floor_db=5.0))
    assert figures["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    assert "gain_core_db" not in figures and "iip3_core_dbm" not in figures
    assert re.search(r"no core figures: .*v_core IM3 line at 95 MHz stands 5\.0 dB above the floor", note)


def test_core_clear_of_the_floor_is_given():
    figures, note = measure_all(two_tone())
    assert note is None
    assert figures["iip3_core_dbm"] == pytest.approx(9.0, abs=0.05)


def test_core_refusals_other_than_the_floor_stand():
    with pytest.raises(ExtractionError, match="no column 'v_core'"):
        measure_all(without(two_tone(), "v_core"))


def test_if_in_the_floor_still_refused_by_measure_all():
    with pytest.raises(ExtractionError, match="v_if IM3 line at 95 MHz"):
        measure_all(two_tone(floor_db=5.0))


# quad collectors

@pytest.mark.parametrize("gain_db, iip3_dbm", [(13.0, 9.0), (-2.0, -4.0)])
def test_core_known_answer(gain_db, iip3_dbm):
    figures = measure_core(two_tone(gain_db=7.0, iip3_dbm=6.0, core_gain_db=gain_db, core_iip3_dbm=iip3_dbm))
    assert list(figures) == ["gain_core_db", "iip3_core_dbm"]
    assert figures["gain_core_db"] == pytest.approx(gain_db, abs=0.02)
    assert figures["iip3_core_dbm"] == pytest.approx(iip3_dbm, abs=0.05)


def test_core_at_level_given():
    figures = measure_core(two_tone(level_dbm=-30.0, core_iip3_dbm=9.0), level_dbm=-30.0)
    assert figures["iip3_core_dbm"] == pytest.approx(9.0, abs=0.05)
    with pytest.raises(ExtractionError, match="from the intended -25 dBm"):
        measure_core(two_tone(level_dbm=-30.0))


def test_core_needs_its_column():
    record = without(two_tone(), "v_core")
    assert measure(record)["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    with pytest.raises(ExtractionError, match="no column 'v_core'"):
        measure_core(record)


# tones off their bins

def test_tone_on_wrong_bin_fails():
    with pytest.raises(ExtractionError, match=r"differ by .* dBm at 905 MHz"):
        measure(two_tone(rf=((900e6, 10.0), (910e6, 70.0))))


def test_if_line_on_wrong_bin_fails():
    record = two_tone()
    moved = two_tone(rf=((900e6, 10.0), (910e6, 70.0)))
    columns = {**record.columns, "v_if": moved["v_if"]}
    with pytest.raises(ExtractionError, match="v_if has its strongest line near 105 MHz at 110 MHz"):
        measure(Record(record.time, columns, "two-tone"))


def test_tone_a_fraction_of_a_bin_off_fails():
    with pytest.raises(ExtractionError, match=r"v_src tones differ by 3\.\d\d dB"):
        measure(two_tone(rf=((902e6, 10.0), (905e6, 70.0))))


@pytest.mark.xfail(strict=True, reason="a tone a hundredth of a bin off keeps both source tones inside the "
                   "0.5 dB tolerance and its own bin, while its leakage swamps the IM3 bins")
def test_tone_a_hundredth_of_a_bin_off_fails():
    with pytest.raises(ExtractionError):
        measure(two_tone(rf=((900.05e6, 10.0), (905e6, 70.0))))


# record

def test_truncated_record_fails():
    with pytest.raises(ExtractionError, match="shorter than one 200 ns period"):
        measure(two_tone(span=120e-9))


@pytest.mark.parametrize("supply_a", [0.0, -4.8e-3])
def test_non_positive_supply_current_fails(supply_a):
    with pytest.raises(ExtractionError, match="must be positive"):
        measure(two_tone(supply_a=supply_a))


@pytest.mark.parametrize("name", ["i_vcc", "v_src", "v_rf", "v_if"])
def test_missing_column_fails(name):
    with pytest.raises(ExtractionError, match=f"no column '{name}'"):
        measure(without(two_tone(), name))


def test_held_known_answer():
    figures = measure_held(held_two_tone(gain_db=3.0, iip3_dbm=15.0))
    assert figures["gain_held_db"] == pytest.approx(3.0, abs=0.02)
    assert figures["iip3_held_dbm"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("rf", [((900e6, 10.0), (905e6, 70.0)), ((905e6, 10.0), (900e6, 70.0))])
def test_held_weaker_tone_and_stronger_im3_in_both_orders(rf):
    figures = measure_held(held_two_tone(iip3_dbm=12.0, rf=rf, fundamentals_db=(-1.0, 0.0), im3_db=(0.0, 2.0)))
    assert figures["iip3_held_dbm"] == pytest.approx(12.0 + (-1.0 - 2.0) / 2, abs=0.05)


def test_held_im3_near_floor_fails():
    with pytest.raises(ExtractionError, match=r"v_core IM3 line at 895 MHz stands 5\.[01] dB"):
        measure_held(held_two_tone(floor_db=5.0))


def test_held_needs_the_source():
    record = held_two_tone()
    without = Record(record.time, {"v_rf": record["v_rf"], "v_core": record["v_core"]}, "held two-tone")
    with pytest.raises(ExtractionError, match="no column 'v_src'"):
        measure_held(without)
