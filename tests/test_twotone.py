import numpy as np
import pytest

from klomix import ExtractionError, Record
from klomix.twotone import measure
from synthetic import amplitude_for, two_tone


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


def test_low_gain_and_negative_intercept():
    figures = measure(two_tone(gain_db=-3.0, iip3_dbm=-12.0))
    assert figures["gain_db"] == pytest.approx(-3.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-12.0, abs=0.05)


def test_swapped_tone_order():
    forward = measure(two_tone(rf=((900e6, 10.0), (905e6, 70.0)), fundamentals_db=(0.0, -0.4), im3_db=(1.0, 0.0)))
    backward = measure(two_tone(rf=((905e6, 10.0), (900e6, 70.0)), fundamentals_db=(0.0, -0.4), im3_db=(1.0, 0.0)))
    for name in ("gain_db", "iip3_dbm", "idd_ma"):
        assert backward[name] == pytest.approx(forward[name], abs=0.01), name

    # the interpolation floor moves the weak IM3 lines by a few hundredths of a dB
    for name in ("p_if100_dbv", "p_if105_dbv", "p_if95_dbv", "p_if110_dbv", "p_rf900_dbv", "p_rf905_dbv"):
        assert backward[name] == pytest.approx(forward[name], abs=0.03), name


@pytest.mark.parametrize("fundamentals_db, weaker_db", [((-1.0, 0.0), -1.0), ((0.0, -1.5), -1.5)])
@pytest.mark.parametrize("im3_db, stronger_db", [((2.0, 0.0), 2.0), ((0.0, 3.0), 3.0)])
def test_weaker_fundamental_and_stronger_im3(fundamentals_db, weaker_db, im3_db, stronger_db):
    figures = measure(two_tone(iip3_dbm=6.0, fundamentals_db=fundamentals_db, im3_db=im3_db))
    assert figures["iip3_dbm"] == pytest.approx(6.0 + (weaker_db - stronger_db) / 2, abs=0.05)
    assert figures["gain_db"] == pytest.approx(7.0 + fundamentals_db[0], abs=0.02)


def test_tone_on_wrong_bin_fails():
    with pytest.raises(ExtractionError, match="strongest line near 905 MHz at 910 MHz"):
        measure(two_tone(rf=((900e6, 10.0), (910e6, 70.0))))


@pytest.mark.xfail(strict=True, reason="a tone less than half a bin off its frequency leaks mostly into its own "
                   "bin, so the neighbourhood check cannot see it in a one-period window")
def test_tone_a_fraction_of_a_bin_off_fails():
    with pytest.raises(ExtractionError):
        measure(two_tone(rf=((902e6, 10.0), (905e6, 70.0))))


def test_truncated_record_fails():
    with pytest.raises(ExtractionError, match="shorter than one 200 ns period"):
        measure(two_tone(span=120e-9))


@pytest.mark.parametrize("supply_a", [0.0, -4.8e-3])
def test_non_positive_supply_current_fails(supply_a):
    with pytest.raises(ExtractionError, match="must be positive"):
        measure(two_tone(supply_a=supply_a))


def test_missing_column_fails():
    record = two_tone()
    without = Record(record.time, {"v_if": record["v_if"], "v_rf": record["v_rf"]}, "two-tone")
    with pytest.raises(ExtractionError, match="no column 'i_vcc'"):
        measure(without)

