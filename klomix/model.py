"""The model bench: klomixcore's Verilog-A model against the transistors at one corner.

Every model parameter is measured on the blocks at the bench's corner, in the decks of
benches/model/, before the model is run:

============================  ===========================================================
parameter                     simulation
============================  ===========================================================
rin                           held.sp, .ac with the quad held: real input impedance, 900 MHz
pole, amplifier gain G0       held.sp, same .ac: first-order fit down to 3 dB below 1 MHz's gain
rl                            held.sp, .ac of a current across the quad's collectors, 1 MHz
follower_gain                 held.sp, same current with the if load taken off, 1 MHz
rout                          held.sp, load off, half the impedance across IFP-IFN, 1 MHz
gm                            G0 / (rl G_F), G_F the followers' gain into the if load
vsw                           held.sp, gain with the lo pins 5 mV apart over the held gain
noise_density                 held.sp, .noise 95 to 110 MHz, less the source, at the pin
vocm, idd                     held.sp, operating point
vlocm, lo_gain, rlo, clo      lo.sp, lo alone: operating point and .ac at 800 MHz
lo_amplitude                  lo.sp, lo alone: transient at the quad bases
k3                            compression.sp, amplifier-mode compression at 100 MHz
============================  ===========================================================

The conversion gain is never fitted. The model predicts it from these, and the bench
compares it with the transistors' single-tone conversion gain at -30 dBm (benches/conversion.sp),
on the specified load and on a second one (500 ohm and 2 pF), and compares the model's
1 dB compression point with the transistors' (benches/p1db.sp, run on the same blocks).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .cli import print_figures, signoff_dir
from .p1db import measure as measure_p1db
from .p1db import read_levels, single_tone_gain
from .record import NUMBER, ExtractionError, read_record
from .spectrum import Frame, db
from .twotone import measure as measure_twotone

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "klomixcore.va"
TOP = ROOT / "spice" / "klomixcore.spice"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHM = 50.0
RF_FREQUENCY = 900e6
S11_BAND = (860e6, 930e6)
COMPRESSION_TONE = 100e6
POLE_FIT_DROP_DB = 3.0
POLE_FIT_TOLERANCE = 0.03
LOAD_FREQUENCY = 1e6
COMPRESSION_STEP_DB = 1.0
LO_FREQUENCY = 800e6
SECOND_LOAD_OHM = 500.0
BENCHES = ROOT / "benches"
MODEL_NAME = "klomixcore_model"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b.*", re.IGNORECASE | re.MULTILINE)


def fit_pole(frequency, magnitude, drop_db=POLE_FIT_DROP_DB, tolerance=POLE_FIT_TOLERANCE):
    """Gain and pole of |H| = G0 / sqrt(1 + (f / fp)^2), fitted down to drop_db below the lowest frequency's gain.

    1 / |H|^2 is a straight line in f^2. The band stops near the pole, so that later poles
    bend it little. The fit is refused when it leaves any point used by more than tolerance
    (relative), or when the line gives no real pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape:
        raise ExtractionError("pole fit: frequency and magnitude differ in length")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ExtractionError("pole fit: a gain is zero, negative or not finite")
    order = np.argsort(frequency)
    frequency, magnitude = frequency[order], magnitude[order]

    used = 20 * np.log10(magnitude / magnitude[0]) >= -drop_db
    if np.count_nonzero(used) < 3:
        raise ExtractionError(f"pole fit: needs three points within {drop_db:g} dB, has {np.count_nonzero(used)}")

    slope, intercept = np.polyfit(frequency[used] ** 2, 1.0 / magnitude[used] ** 2, 1)
    if not (intercept > 0 and slope > 0):
        raise ExtractionError("pole fit: the gain does not fall as a first-order pole")
    gain = 1.0 / math.sqrt(intercept)
    pole = math.sqrt(intercept / slope)

    fitted = gain / np.sqrt(1 + (frequency[used] / pole) ** 2)
    worst = float(np.max(np.abs(fitted / magnitude[used] - 1)))
    if worst > tolerance:
        raise ExtractionError(f"pole fit: misses a point by {100 * worst:.1f} %, more than {100 * tolerance:g} %")
    return gain, pole


def fit_cubic(amplitude_in, amplitude_out, step_db=COMPRESSION_STEP_DB):
    """a1 and a3 of y = a1 x + a3 x^3 from single-tone fundamentals (x in, y out).

    a1 is the lowest level's gain, the small-signal gain. The fundamental of a1 x + a3 x^3 is
    a1 X + 3/4 a3 X^3, and a3 alone is fitted to the points, taken in rising order of input
    up to and including the first whose gain is step_db below the lowest point's, and never
    fewer than three. A joint fit of both lets a1 absorb the bend of the gain below the
    1 dB point, and k3 is then referred to a gain that the mixer never has.
    """
    pairs = sorted(zip(map(float, amplitude_in), map(float, amplitude_out)))
    if len(pairs) < 3:
        raise ExtractionError(f"cubic fit: needs three levels, has {len(pairs)}")
    if any(x <= 0 or y <= 0 or not math.isfinite(x) or not math.isfinite(y) for x, y in pairs):
        raise ExtractionError("cubic fit: an amplitude is zero, negative or not finite")
    if any(upper[0] == lower[0] for lower, upper in zip(pairs, pairs[1:])):
        raise ExtractionError("cubic fit: two levels have the same input amplitude")

    reference = db(pairs[0][1] / pairs[0][0])
    count = len(pairs)
    for index, (x, y) in enumerate(pairs):
        if reference - db(y / x) >= step_db:
            count = index + 1
            break
    count = max(count, 3)

    x = np.array([pair[0] for pair in pairs[:count]])
    y = np.array([pair[1] for pair in pairs[:count]])
    a1 = y[0] / x[0]
    cubic = 0.75 * x ** 3
    a3 = float(np.dot(y - a1 * x, cubic) / np.dot(cubic, cubic))
    return float(a1), a3, count


def switch_width(gain_small, gain_held, base_voltage):
    """Width vsw of the quad's steering tanh(v_b / vsw), from the gain at a small base voltage."""
    ratio = gain_small / gain_held
    if not 0 < ratio < 1 or not base_voltage > 0:
        raise ExtractionError(f"steering: gain ratio {ratio:.4g} at {1e3 * base_voltage:.3g} mV cannot be a tanh")
    return base_voltage / math.atanh(ratio)


def input_noise_density(input_noise, kelvin, rin, source_ohm=SOURCE_OHM):
    """Input-referred noise at the pin, less the source's own, from .noise's inoise_spectrum (V/rtHz)."""
    total = float(np.mean(np.square(input_noise)))
    own = total - 4 * BOLTZMANN * kelvin * source_ohm
    if not own > 0:
        raise ExtractionError("noise: the input-referred noise is not above the source's own")
    return math.sqrt(own) * rin / (rin + source_ohm)


def load_referred_cubic(a1, a3, follower_gain):
    """k3 of the output stage, v_out = follower_gain (v_L + k3 v_L^3), from a1 and a3 at the pin.

    follower_gain is the followers' gain into the load on which a1 and a3 were measured.
    """
    return a3 * follower_gain ** 2 / a1 ** 3


def parse_values(text, names, source):
    """Values printed as 'name = number'; every one of names must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ExtractionError(f"{source}: '{name} = ...' printed {len(found)} times, expected once")
        if not NUMBER.fullmatch(found[0]):
            raise ExtractionError(f"{source}: {name} is not a number ({found[0][:40]!r})")
        values[name] = float(found[0])
    return values


def set_params(text, name, values):
    """The deck's '.param NAME = VALUE' lines set to the given values."""
    for parameter, value in values.items():
        text, count = re.subn(rf"^\.param {parameter} = \S+$", f".param {parameter} = {value:.6g}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{name} has no '.param {parameter}' line to set")
    return text


def bench_deck(name):
    """A deck of benches/ with its includes of spice/ replaced by the blocks and the top in the folder."""
    text = (BENCHES / name).read_text()
    includes = re.compile(r"^\.include \$ROOT/spice/\S+\.spice\n", re.MULTILINE)
    if not includes.search(text):
        raise RuntimeError(f"benches/{name} includes nothing of spice/")
    text = includes.sub("", text)
    title, _, body = text.partition("\n")
    return f"{title}\n.include corner.spice\n.include blocks.spice\n.include klomixcore.spice\n{body}"


def run_deck(name, folder, lo_pp_v=None, load_ohm=None, bench=False):
    """Copy a deck of benches/model (or of benches/, with bench) into folder and run it there.

    lo_pp_v and load_ohm set the deck's '.param lo_pp' and '.param load_ohm' lines. The
    output is returned.
    """
    text = bench_deck(name) if bench else (DECKS / name).read_text()
    values = {}
    if lo_pp_v is not None:
        values["lo_pp"] = lo_pp_v
    if load_ohm is not None:
        values["load_ohm"] = load_ohm
    text = set_params(text, name, values)
    deck = folder / name
    deck.write_text(text)
    completed = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    errors = ERROR_LINE.findall(output)
    if completed.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {completed.returncode}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}); see {folder / (deck.stem + '.log')}")
    return output


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    target = folder / "klomixcore.osdi"
    completed = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if completed.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {SOURCE}: {(completed.stdout + completed.stderr).strip()[-400:]}")


def model_card(parameters):
    names = ("rin", "gm", "k3", "noise_density", "rlo", "clo", "vlocm", "lo_gain", "lo_amplitude", "vsw",
             "rl", "pole", "follower_gain", "rout", "vocm", "idd")
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ExtractionError(f"model parameters: missing {', '.join(missing)}")
    fields = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    return f".model {MODEL_NAME} klomixcore_va {fields}\n"


def prepare_model(parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    if "corner_header" not in parameters:
        raise ExtractionError("model parameters: no corner_header")
    (folder / "corner.spice").write_text(parameters["corner_header"])
    (folder / "model.spice").write_text(model_card(parameters))
    compile_model(folder)


def read_held(folder, output):
    values = parse_values(output, ("vocm_v", "idd_ma", "lob_hold_v", "kelvin", "lob_small_v", "gain_small"), "held.sp")

    ac = read_record(folder / "held_ac.dat", ("h_mag", "zin_real", "zin_imag"), "frequency")
    frequency = ac.time
    gain, pole = fit_pole(frequency, ac["h_mag"])
    rin = float(np.interp(RF_FREQUENCY, frequency, ac["zin_real"]))

    load = read_record(folder / "load_ac.dat", ("zl_mag", "follower"), "frequency")
    rl = float(np.interp(LOAD_FREQUENCY, load.time, load["zl_mag"]))
    follower_loaded = float(np.interp(LOAD_FREQUENCY, load.time, load["follower"]))
    gain_held = float(np.interp(LOAD_FREQUENCY, frequency, ac["h_mag"]))

    unloaded = read_record(folder / "follower_open_ac.dat", ("follower_open",), "frequency")
    follower_open = float(np.interp(LOAD_FREQUENCY, unloaded.time, unloaded["follower_open"]))
    output = read_record(folder / "output_ac.dat", ("zout_mag",), "frequency")
    zout = float(np.interp(LOAD_FREQUENCY, output.time, output["zout_mag"]))
    if not (zout > 0 and follower_open >= follower_loaded > 0):
        raise ExtractionError(f"held.sp: output impedance {zout:.4g} ohm and followers' gain {follower_open:.4g} "
                              f"unloaded, {follower_loaded:.4g} loaded, are not a source behind a resistance")

    noise = read_record(folder / "held_noise.dat", ("input_noise",), "frequency")
    return {
        "rin": rin,
        "amplifier_gain": gain,
        "pole": pole,
        "rl": rl,
        "follower_gain": follower_open,
        "follower_loaded": follower_loaded,
        "rout": zout / 2,
        "zout": zout,
        "gm": gain / (rl * follower_loaded),
        "vsw": switch_width(values["gain_small"], gain_held, values["lob_small_v"]),
        "noise_density": input_noise_density(noise["input_noise"], values["kelvin"], rin),
        "vocm": values["vocm_v"],
        "idd": 1e-3 * values["idd_ma"],
        "lob_hold": values["lob_hold_v"],
        "kelvin": values["kelvin"],
    }


def read_lo(folder, output):
    values = parse_values(output, ("vlocm_v", "lo_gain", "pin_conductance", "pin_susceptance"), "lo.sp")
    if not values["pin_conductance"] > 0 or values["pin_susceptance"] < 0:
        raise ExtractionError("lo.sp: the lo pin admittance is not a resistor and a capacitor")
    record = read_record(folder / "lo.dat", ("v_pin", "v_base"))
    base = record["v_base"]
    return {
        "vlocm": values["vlocm_v"],
        "lo_gain": values["lo_gain"],
        "rlo": 1.0 / values["pin_conductance"],
        "clo": values["pin_susceptance"] / (2 * math.pi * LO_FREQUENCY),
        "lo_amplitude": float(base.max() - base.min()) / 2,
    }


def read_compression(folder, follower_gain):
    amplitude_in, amplitude_out = [], []
    for path, _level in read_levels(folder / "compression_levels.txt"):
        frame = Frame(read_record(path), 1 / COMPRESSION_TONE)
        frame.check_tones("v_rf", (COMPRESSION_TONE,))
        amplitude_in.append(frame.amplitude("v_rf", COMPRESSION_TONE))
        amplitude_out.append(frame.amplitude("v_if", COMPRESSION_TONE))
    a1, a3, used = fit_cubic(amplitude_in, amplitude_out)
    return {"a1": a1, "a3": a3, "compression_levels": used,
            "k3": load_referred_cubic(a1, a3, follower_gain)}


def measure_parameters(folder, header, netlist):
    shutil.copyfile(header, folder / "corner.spice")
    shutil.copyfile(netlist, folder / "blocks.spice")
    shutil.copyfile(TOP, folder / "klomixcore.spice")

    parameters = read_held(folder, run_deck("held.sp", folder))
    parameters.update(read_lo(folder, run_deck("lo.sp", folder)))
    run_deck("compression.sp", folder)
    parameters.update(read_compression(folder, parameters["follower_loaded"]))
    parameters["corner_header"] = (folder / "corner.spice").read_text()
    return parameters


def model_gain(folder, lo_pp_v=None, load_ohm=None):
    run_deck("model_conversion.sp", folder, lo_pp_v, load_ohm)
    return single_tone_gain(read_record(folder / "model_conversion.dat"))


def transistor_gain(folder, load_ohm=None):
    run_deck("conversion.sp", folder, load_ohm=load_ohm, bench=True)
    return single_tone_gain(read_record(folder / "conversion.dat"))


def transistor_p1db(folder):
    """The transistors' input 1 dB point from the p1db bench's own deck on the same blocks."""
    run_deck("p1db.sp", folder, bench=True)
    entries = read_levels(folder / "p1db_levels.txt")
    return measure_p1db([(level, read_record(path)) for path, level in entries])["ip1db_dbm"]


def model_iip3(folder, lo_pp_v=None):
    run_deck("model_twotone.sp", folder, lo_pp_v)
    return measure_twotone(read_record(folder / "model_twotone.dat"))["iip3_dbm"]


def predict(parameters, lo_pp_v, folder):
    """The model's conversion gain and IIP3 with the lo at lo_pp_v peak-to-peak a pin."""
    folder = Path(folder)
    prepare_model(parameters, folder)
    return {"gain_db": model_gain(folder, lo_pp_v), "iip3_dbm": model_iip3(folder, lo_pp_v)}


def model_figures(folder):
    figures = {"model_iip3_dbm": model_iip3(folder)}

    run_deck("model_p1db.sp", folder)
    entries = read_levels(folder / "model_p1db_levels.txt")
    p1db = measure_p1db([(level, read_record(path)) for path, level in entries])
    if p1db["ip1db_dbm"] is not None:
        figures["model_ip1db_dbm"] = p1db["ip1db_dbm"]
    else:
        print("klomix.model: the model's record shows no 1 dB point up to +10 dBm", file=sys.stderr)

    run_deck("model_held.sp", folder)
    ac = read_record(folder / "model_held_ac.dat", ("h_mag", "zin_real", "zin_imag"), "frequency")
    figures["model_amplifier_gain_db"] = db(float(np.interp(LOAD_FREQUENCY, ac.time, ac["h_mag"])))
    band = (ac.time >= S11_BAND[0]) & (ac.time <= S11_BAND[1])
    if not np.any(band):
        raise ExtractionError("model_held.sp: no point from 860 to 930 MHz")
    impedance = ac["zin_real"][band] + 1j * ac["zin_imag"][band]
    figures["model_s11_worst_db"] = float(np.max(20 * np.log10(np.abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))))
    noise = read_record(folder / "model_held_noise.dat", ("input_noise",), "frequency")
    return figures, noise["input_noise"]


def noise_figure_db(input_noise, kelvin):
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    reference = 4 * BOLTZMANN * 290 * SOURCE_OHM
    return float(np.max(10 * np.log10(1 + (np.square(input_noise) - source) / reference)))


def _main():
    folder = signoff_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ExtractionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the blocks")
    folder.mkdir(parents=True, exist_ok=True)

    parameters = measure_parameters(folder, Path(header), Path(netlist))
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # transistors, then the model, on the same tone into each load
    gain_transistors = transistor_gain(folder)
    gain_transistors_second = transistor_gain(folder, SECOND_LOAD_OHM)
    prepare_model(parameters, folder)
    gain = model_gain(folder)
    gain_second = model_gain(folder, load_ohm=SECOND_LOAD_OHM)
    figures, model_noise = model_figures(folder)

    p1db = {}
    ip1db = transistor_p1db(folder)
    if ip1db is None:
        print("klomix.model: the transistors' record shows no 1 dB point, so no p1db comparison", file=sys.stderr)
    else:
        p1db["transistor_ip1db_dbm"] = ip1db
        if "model_ip1db_dbm" in figures:
            p1db["model_p1db_error_db"] = figures["model_ip1db_dbm"] - ip1db

    print_figures({
        "gain_error_db": abs(gain - gain_transistors),
        "transistor_gain_db": gain_transistors,
        "model_gain_db": gain,
        "model_gain_500_db": gain_second - gain_transistors_second,
        "transistor_gain_500_db": gain_transistors_second,
        **figures,
        **p1db,
        "model_nf_db": noise_figure_db(model_noise, parameters["kelvin"]),
        "amplifier_gain_db": db(parameters["amplifier_gain"]),
        "lob_hold_v": parameters["lob_hold"],
        "rin_ohm": parameters["rin"],
        "gm_ms": 1e3 * parameters["gm"],
        "rl_ohm": parameters["rl"],
        "follower_gain": parameters["follower_gain"],
        "follower_loaded_gain": parameters["follower_loaded"],
        "zout_ohm": parameters["zout"],
        "pole_mhz": 1e-6 * parameters["pole"],
        "a1": parameters["a1"],
        "a3_per_v2": parameters["a3"],
        "k3_per_v2": parameters["k3"],
        "vsw_mv": 1e3 * parameters["vsw"],
        "lo_gain": parameters["lo_gain"],
        "lo_amplitude_v": parameters["lo_amplitude"],
        "rlo_kohm": 1e-3 * parameters["rlo"],
        "clo_ff": 1e15 * parameters["clo"],
        "vlocm_v": parameters["vlocm"],
        "vocm_v": parameters["vocm"],
        "idd_ma": 1e3 * parameters["idd"],
        "noise_nv": 1e9 * parameters["noise_density"],
    })


def main():
    try:
        _main()
    except (ExtractionError, RuntimeError, OSError) as error:
        print(f"klomix.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
