import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from klomix.p1db import measure, read_levels
from klomix.record import read_record

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PULSE = re.compile(r"^(vlo[pn])\s.*?pulse\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
LO_DECKS = ["benches/twotone.sp", "benches/p1db.sp", "benches/conversion.sp",
            "benches/model/lo.sp", "benches/model/model_conversion.sp", "benches/model/model_p1db.sp",
            "benches/model/model_twotone.sp", "sweeps/datasheet/twotone_levels.sp"]


def spice_number(text, parameters):
    text = text.strip("{}")
    match = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)(meg|[fpnumkg])?", text, re.IGNORECASE)
    if match:
        return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    return eval(text, {}, parameters)


def pulse_at_zero(initial, pulsed, delay, rise):
    if delay >= 0:
        return initial
    elapsed = -delay
    if elapsed >= rise:
        return pulsed
    return initial + (pulsed - initial) * elapsed / rise


# lo sources

@pytest.mark.parametrize("deck", LO_DECKS)
def test_lo_starts_at_its_mean(deck):
    text = (ROOT / deck).read_text()
    sources = PULSE.findall(text)
    assert {name.lower() for name, _ in sources} == {"vlop", "vlon"}, deck

    for name, fields in sources:
        initial, pulsed, delay, rise = (spice_number(field, {"lo_pp": 0.4}) for field in fields.split()[:4])
        assert pulse_at_zero(initial, pulsed, delay, rise) == pytest.approx((initial + pulsed) / 2, abs=1e-9), \
            f"{deck}: {name} starts away from its mean"


# p1db stepping, on a behavioural mixer in place of the transistors

STAND_IN = """
.subckt cap_cmim a b w=1u l=1u
c1 a b 2p
.ends

.subckt rf_nodes top
r1 top e1a 1k
r2 e1a 0 1k
r3 top c3 1k
r4 c3 0 1k
.ends

* tanh limiter of 0.95 V into an ideal multiplier by the 800 MHz lo
.subckt klomixcore vcc gnd en rfin lop lon ifp ifn
rin rfin bias 50
vbias bias 0 0.8
rsupply vcc 0 1k
riop vcc iop 1k
rion vcc ion 1k
rcp vcc cp 1k
rcn vcc cn 1k
rground iop 0 1k
rgroundn ion 0 1k
rgroundp cp 0 1k
rgroundc cn 0 1k
xrf vcc rf_nodes
rlo lop lon 1k
rreference ifn 0 1k
bif ifp ifn v = 2*0.95*tanh((v(rfin) - 0.8)/0.95)*cos(2*pi*800e6*time)
.ends
"""


def levels_of(folder):
    return [(file.name, level) for file, level in read_levels(folder / "p1db_levels.txt")]


def run_p1db(folder, extra=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "stand_in.spice").write_text(STAND_IN)
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    deck = deck.replace("$ROOT/spice/klomixcore.spice", "stand_in.spice")
    title, rest = deck.split("\n", 1)
    body, end = rest.rsplit(".end", 1)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=3\n{body}{extra}.end{end}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return folder


@pytest.fixture(scope="module")
def p1db_run(tmp_path_factory):
    return run_p1db(tmp_path_factory.mktemp("p1db"))


# signoff's --at puts the parameter after the deck
@pytest.fixture(scope="module")
def clip_run(tmp_path_factory):
    return run_p1db(tmp_path_factory.mktemp("clip"), ".param clip_sweep=1\n")


def stand_in_p1db():
    # fundamental of the limiter's output against the source level, found on a fine grid
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    levels = np.arange(-30, 12, 0.01)
    amplitude = np.sqrt(8 * 50 * 10 ** ((levels - 30) / 10)) / 2
    fundamental = [2 * np.mean(0.95 * np.tanh(a * np.sin(phase) / 0.95) * np.sin(phase)) / a for a in amplitude]
    change = 20 * np.log10(np.array(fundamental) / fundamental[0])
    return levels[np.argmax(change <= -1.0)]


def test_p1db_steps_finely_near_the_clip(p1db_run):
    levels = [level for _, level in levels_of(p1db_run)]
    assert levels[:2] == [-30, -14]
    steps = np.diff(levels[1:])
    coarse = [step for step in steps if step > 0.6]
    fine = steps[len(coarse):]
    assert all(step == pytest.approx(2.0) for step in coarse)
    assert len(fine) >= 2 and all(step == pytest.approx(0.5) for step in fine)

    result = measure([(level, read_record(p1db_run / name)) for name, level in levels_of(p1db_run)])
    points = result["points"]
    assert points[-1][1] - points[0][1] <= -1.2
    assert points[-2][1] - points[0][1] > -1.2
    assert result["ip1db_dbm"] == pytest.approx(stand_in_p1db(), abs=0.1)


def test_p1db_settles_longer_above_4_dbm(p1db_run):
    assert any(level > 4 for _, level in levels_of(p1db_run))
    for name, level in levels_of(p1db_run):
        start = read_record(p1db_run / name).time[0]
        assert start == pytest.approx(80e-9 if level > 4 else 30e-9, abs=0.1e-9), f"{level:+g} dBm"


def test_clip_sweep_goes_on_to_10_dbm(p1db_run, clip_run):
    bench = [level for _, level in levels_of(p1db_run)]
    levels = [level for _, level in levels_of(clip_run)]
    assert levels[:len(bench)] == bench
    rest = levels[len(bench):]
    assert rest[0] == 2 * (bench[-1] // 2) + 2 and rest[-1] == 10
    assert all(step == pytest.approx(2.0) for step in np.diff(rest))


# node shunts

MIXER_DECKS = sorted(str(path.relative_to(ROOT)) for folder in ("benches", "sweeps")
                     for path in (ROOT / folder).rglob("*.sp")
                     if re.search(r"klomixcore\.spice|\brf_stage\b", path.read_text()))


def test_mixer_decks_are_found():
    assert "benches/op.sp" in MIXER_DECKS and "benches/twotone.sp" in MIXER_DECKS


@pytest.mark.parametrize("deck", MIXER_DECKS)
def test_mixer_deck_shunts_every_node(deck):
    options = re.findall(r"^\.options\s(.*)$", (ROOT / deck).read_text(), re.IGNORECASE | re.MULTILINE)
    assert any(re.search(r"\brshunt=1e10\b", line) for line in options), f"{deck} sets no rshunt=1e10"


def test_twotone_sink_replica_follows_the_if_out_sinks():
    deck = (ROOT / "benches" / "twotone.sp").read_text()
    schematic = (ROOT / "spice" / "if_out.spice").read_text()
    for side in ("p", "n"):
        sinks = re.findall(rf"^xms{side}\d+ IF{side.upper()} IBIF GND GND (.*)$", schematic, re.MULTILINE)
        assert sinks and len(set(sinks)) == 1
        assert f".param sink_units={len(sinks)}" in deck
        replica = re.search(rf"^xsink{side} sink_replica{side} sink_gate 0 0 (.*)$", deck, re.MULTILINE)
        assert replica and replica[1] == sinks[0]
    assert "@q.xdut.xif" not in deck
