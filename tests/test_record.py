from pathlib import Path

import numpy as np
import pytest

from klomix import ExtractionError, Frame, read_record
from klomix.p1db import single_tone_gain
from synthetic import single_tone, two_tone, write_wrdata

CASES = Path(__file__).parent / "cases"


def write_text(path, text):
    path.write_text(text)
    return path


# ngspice's own record

def test_ngspice_record_is_read():
    record = read_record(CASES / "single_tone.dat")
    assert list(record.columns) == ["v_if", "v_rf", "i_vcc"]
    assert record.time.size == 127
    assert record.time[0] == pytest.approx(9.9424e-9)
    assert record.time[-1] == pytest.approx(20e-9)
    assert np.all(record["i_vcc"] == pytest.approx(2e-3))


def test_ngspice_record_gain():
    # linear interpolation across the deck's 80 ps steps reads the 900 MHz line 0.15 dB low
    gain = single_tone_gain(read_record(CASES / "single_tone.dat"))
    assert gain == pytest.approx(20 * np.log10(2), abs=0.25)


def test_ngspice_record_cut_short(tmp_path):
    lines = (CASES / "single_tone.dat").read_text().splitlines(keepends=True)
    short = write_text(tmp_path / "short.dat", "".join(lines[:70]))
    with pytest.raises(ExtractionError, match="shorter than one"):
        single_tone_gain(read_record(short))


# garbled files

GOOD_HEADER = " time            v_if            v_rf            i_vcc           \n"
GOOD_ROW = " 1.00000000e-09  1.0e-03  2.0e-03  3.0e-03 \n"


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (GOOD_HEADER, "no data"),
    (GOOD_ROW * 3, "header starting with 'time'"),
    (" t v_if v_rf i_vcc\n" + GOOD_ROW, "header starting with 'time'"),
    (" time v_if 3.0 i_vcc\n" + GOOD_ROW, "not a vector name"),
    (" time v_if time v_rf time i_vcc\n" + GOOD_ROW, "repeats a column"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  1.0e-03  2.0e-03\n", "line 3 has 3 fields"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  1.0e-03  2.0e-03  3.0e-03  4.0e-03\n", "line 3 has 5 fields"),
    (GOOD_HEADER + GOOD_ROW + "\n" + GOOD_ROW, "line 3 has blank line"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  1.0e-03  abc  3.0e-03\n", "non-numeric field 'abc'"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  1.0e-03  1_0  3.0e-03\n", "non-numeric field '1_0'"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  1.0e-03  -nan  3.0e-03\n", "holds -nan"),
    (GOOD_HEADER + GOOD_ROW + " 2.0e-09  inf  2.0e-03  3.0e-03\n", "holds inf"),
    (GOOD_HEADER + GOOD_ROW + GOOD_ROW, "time does not increase"),
    (GOOD_HEADER + " 2.0e-09  1 2 3\n" + GOOD_ROW, "time does not increase"),
    (" time v_if v_rf\n 1e-9 1 2\n 2e-9 1 2\n", "missing column i_vcc"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ExtractionError, match=message):
        read_record(write_text(tmp_path / "record.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        read_record(tmp_path / "twotone.dat")


def test_file_cut_mid_line_fails(tmp_path):
    text = write_wrdata(tmp_path / "full.dat", single_tone()).read_text()
    cut = write_text(tmp_path / "cut.dat", text[: len(text) * 2 // 3 + 7])
    with pytest.raises(ExtractionError, match="fields, header has 4 columns"):
        read_record(cut)


def test_wrdata_round_trip(tmp_path):
    record = single_tone()
    again = read_record(write_wrdata(tmp_path / "record.dat", record))
    assert np.allclose(again.time, record.time, rtol=1e-8, atol=0)
    assert single_tone_gain(again) == pytest.approx(single_tone_gain(record), abs=1e-4)


# whole periods

@pytest.mark.parametrize("span, message", [
    (150e-9, "shorter than one"),
    (300e-9, "plus 50.2% of a period"),
    (205e-9, "plus 2.7% of a period"),
    (399.5e-9, "start saving slightly earlier"),
])
def test_record_not_whole_periods_fails(span, message):
    with pytest.raises(ExtractionError, match=message):
        Frame(two_tone(span=span), 200e-9)


def test_last_whole_periods_are_used():
    frame = Frame(two_tone(span=400e-9), 200e-9)
    assert frame.periods == 2
    assert frame.start == pytest.approx(0.8e-6, abs=1e-15)
    assert frame.step == pytest.approx(10e-12)


def test_frequency_off_the_bins_fails():
    frame = Frame(two_tone(), 200e-9)
    with pytest.raises(ExtractionError, match="902.5 MHz is off the bins"):
        frame.amplitude("v_rf", 902.5e6)
