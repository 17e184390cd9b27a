import numpy as np
import pytest

from klomix import ExtractionError, Record
from klomix.p1db import gain_change_point, measure, single_tone_gain
from synthetic import single_tone

GAIN_DB = 6.0


def sweep(changes_db):
    return [(level, single_tone(level_dbm=level, gain_db=GAIN_DB + change, seed=index))
            for index, (level, change) in enumerate(changes_db)]


def test_single_tone_gain():
    assert single_tone_gain(single_tone(gain_db=6.0)) == pytest.approx(6.0, abs=0.02)
    assert single_tone_gain(single_tone(gain_db=-2.5)) == pytest.approx(-2.5, abs=0.02)


def test_single_tone_on_wrong_bin_fails():
    with pytest.raises(ExtractionError, match="strongest line near 900 MHz at 1000 MHz"):
        single_tone_gain(single_tone(rf_frequency=1000e6))


def test_compression():
    result = measure(sweep([(-30, 0.0), (-20, -0.05), (-10, -0.3), (-8, -0.6), (-6, -1.4), (-4, -2.5)]))
    assert result["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)
    assert result["ip1db_dbm"] == pytest.approx(-7.0, abs=0.05)


def test_expansion():
    result = measure(sweep([(-30, 0.0), (-20, 0.1), (-10, 0.3), (-6, 0.8), (-4, 1.6), (-2, -2.0)]))
    assert result["ip1db_dbm"] == pytest.approx(-5.5, abs=0.05)


@pytest.mark.parametrize("changes, crossing", [
    ([(-30, 0.0), (-10, 0.6), (-8, -1.2), (-6, 1.5)], -10 + 2 * 1.6 / 1.8),
    ([(-30, 0.0), (-10, -0.5), (-8, 1.5), (-6, -1.5)], -10 + 2 * 1.5 / 2.0),
])
def test_first_crossing_either_way(changes, crossing):
    points = [(level, GAIN_DB + change) for level, change in changes]
    assert gain_change_point(points) == pytest.approx(crossing, abs=1e-9)


def test_no_crossing_gives_no_figure():
    result = measure(sweep([(-30, 0.0), (-10, -0.4), (0, -0.9), (10, 0.9)]))
    assert result["ip1db_dbm"] is None
    assert result["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)


@pytest.mark.parametrize("levels, message", [
    ([-30, -10, -20], "levels must rise: -20 dBm follows -10 dBm"),
    ([-30, -10, -10], "levels must rise"),
    ([-20, -10, 0], "first level must be the -30 dBm reference"),
    ([-30], "at least one more level"),
])
def test_bad_levels_fail(levels, message):
    with pytest.raises(ExtractionError, match=message):
        gain_change_point([(level, GAIN_DB) for level in levels])


def test_weak_if_line_is_measured_not_refused():
    # a mixer with its quad wired straight leaves a 200 MHz product above the 100 MHz line
    record = single_tone(gain_db=-20.0)
    strong = record.columns["v_if"] + 0.05 * np.cos(2 * np.pi * 200e6 * record.time)
    weak = Record(record.time, {**record.columns, "v_if": strong}, record.source)
    assert single_tone_gain(weak) == pytest.approx(-20.0, abs=0.05)
