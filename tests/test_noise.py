import pytest

from klomix import ExtractionError
from klomix.noise import measure, read_parts


def summary(rf=3.0e-6, load=1.0e-6, source=2.0e-6, rz=1.0e-6):
    """A noise summary as ngspice prints it: device totals beside their own sources."""
    rf_q = (rf ** 2 - rz ** 2) ** 0.5
    total = (rf ** 2 + load ** 2 + source ** 2) ** 0.5
    return [
        ("onoise_total", total),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2", rf_q),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2_ic", rf_q * 0.8),
        ("onoise_total_q.xdut.xrf.xq1a.qnpn13g2_rbi", rf_q * 0.6),
        ("onoise_total_n.xdut.xrf.xrz.nr1", rz),
        ("onoise_total_n.xdut.xrf.xrz.nr1_body thermal noise", rz),
        ("onoise_total_rload", load),
        ("onoise_total_rload_thermal", load),
        ("onoise_total_rsrc", source),
        ("onoise_total_rsrc_thermal", source),
        ("onoise_total_rsrc_1overf", 0.0),
    ]


def test_shares_by_block():
    figures = measure(summary())
    assert figures["noise_rf_pct"] == pytest.approx(100 * 9 / 14)
    assert figures["noise_load_pct"] == pytest.approx(100 * 1 / 14)
    assert figures["noise_source_pct"] == pytest.approx(100 * 4 / 14)
    assert figures["noise_rz_pct"] == pytest.approx(100 * 1 / 14)


def test_unequal_blocks_in_both_orders():
    one = measure(summary(rf=3e-6, load=1e-6))
    other = measure(summary(rf=1.5e-6, load=3e-6, rz=0.5e-6))
    assert one["noise_rf_pct"] > one["noise_load_pct"]
    assert other["noise_rf_pct"] < other["noise_load_pct"]


def test_parts_that_do_not_add_up_fail():
    parts = summary()
    parts[0] = ("onoise_total", parts[0][1] * 2)
    with pytest.raises(ExtractionError, match="add to"):
        measure(parts)


def test_missing_total_fails():
    with pytest.raises(ExtractionError, match="onoise_total"):
        measure(summary()[1:])


def test_read_parts(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text("onoise_total = 3.0e-06\nonoise_total_rsrc = 3.0e-06\n")
    assert read_parts(path) == [("onoise_total", 3e-6), ("onoise_total_rsrc", 3e-6)]
    path.write_text("onoise_total = 3.0e-06\nonoise_total_rsrc 3.0e-06\n")
    with pytest.raises(ExtractionError, match="not a 'name = number'"):
        read_parts(path)
    with pytest.raises(ExtractionError, match="cannot read"):
        read_parts(tmp_path / "missing.txt")
