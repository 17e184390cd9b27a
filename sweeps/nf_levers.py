#!/usr/bin/env python3
"""The two noise levers of the micromixer on the drawn core, swept one at a time: R_Z = R_P
with I_Z reset for 50 ohm, and the mirror ratio K = Q3/Q2 with (K - 1) I_Z fed into ION.

Each point is a copy of the project in a temporary folder outside it (signoff takes a folder
inside a git checkout for that checkout). An R_Z point edits rf_stage's tee and emitter legs
and the bias cell's IBRF unit count, and redraws rf_stage, which reads its resistor lengths
from the schematic. A K point adds Q3 and Q4 units to the rf_stage schematic and feeds ION
from VCC by an ideal source set to 10 (K - 1) times QZ2's leg current, low-passed at 0.16 Hz.
That feed is noiseless and adds no capacitance, so the K points bound the lever from above; rf_stage is
simulated from its schematic there, against a K = 1 point of the same kind, and R_L falls by
2/(1 + K) to hold the gain at the same ceiling. The bias cell is
simulated from its schematic at every point, because its IBRF units are drawn in its mirror
row. Writes doc/nf_levers.rst.
"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent

# R_Z = R_P in ohm: IBRF in 5 uA units, I_Z = 10 IBRF from (r_e + R_P)/2 + R_Z = 50 ohm at 27 C
RZ_POINTS = {20: 13, 19: 12, 18: 11, 16: 10}
K_POINTS = (1.0, 1.2, 1.4)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
# the p1db bench runs at these corners only
LOADED_CORNERS = ("slow_cold", "slow_hot", "fast_cold")

UNIT_EMITTER_OHM = 28.5 / 10
UNIT_LETTERS = "abcdefghijklmnopqrst"
LEG = re.compile(r"rsil w=1u l=[0-9.]+u")
TEE = re.compile(r"^(xrz RFIN N GND rsil w=4u) l=[0-9.]+u", re.MULTILINE)
IBRF_UNIT = re.compile(r"^xmrf(\d+) IBRF .*\n", re.MULTILINE)
CELL_BLOCK = r"\[\[cell\]\]\nname = \"{}\"\n(?:[a-z]+ = .*\n)*"

COLUMNS = (
    ("s11", "", "s11_worst_db", "S11 (dB)"),
    ("noise", "", "nf_db", "NF (dB)"),
    ("twotone", "", "gain_db", "gain (dB)"),
    ("twotone", "", "iip3_dbm", "IIP3 2 pF"),
    ("twotone", "cload=4p", "iip3_dbm", "IIP3 4 pF"),
    ("twotone", "", "iip3_core_dbm", "IIP3 core"),
    ("twotone", "", "quad_iop_min_ma", "IOP min (mA)"),
    ("twotone", "", "quad_ion_min_ma", "ION min (mA)"),
    ("twotone", "", "vce_peak_q4_v", "Q4 V_CE (V)"),
    ("twotone", "", "idd_ma", "IDD (mA)"),
    ("p1db", "", "ip1db_dbm", "P1dB (dBm)"),
    ("p1db", "", "quad_ion_min_ma", "ION min -6 dBm"),
    ("op", "", "vce_max_v", "V_CE max (V)"),
)


def rsil_length_um(ohm, width_um):
    # 7 ohm/sq on w + 10 nm, plus 4.5 ohm.um of contact at each end
    return (ohm - 9.0 / width_um) * (width_um + 0.01) / 7.0


def copy_project(base, name):
    folder = base / name
    folder.mkdir()
    for part in ("spice", "benches", "klomix", "signoff", "layout"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "pending"))
    (folder / "build" / "gds").mkdir(parents=True)
    return folder


def schematic_cells(folder, *cells):
    config = folder / "signoff" / "klomixcore.toml"
    text = config.read_text()
    for cell in cells:
        text, found = re.subn(CELL_BLOCK.format(cell), "", text)
        if found != 1:
            sys.exit(f"klomixcore.toml no longer lists {cell} with a layout as this sweep expects")
    config.write_text(text)


def set_ibrf_units(folder, units):
    path = folder / "spice" / "bias.spice"
    text = path.read_text()
    found = IBRF_UNIT.findall(text)
    if len(found) < units:
        sys.exit(f"bias.spice has {len(found)} IBRF units, the point needs {units}")
    path.write_text(IBRF_UNIT.sub(lambda match: match[0] if int(match[1]) <= units else "", text))


def draw(folder, *blocks):
    result = subprocess.run([sys.executable, "layout/core.py", *blocks], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{folder.name}: layout failed\n{result.stdout}{result.stderr}")


def rz_point(base, rz, units):
    folder = copy_project(base, f"rz{rz}")
    path = folder / "spice" / "rf_stage.spice"
    text = path.read_text()
    text, legs = LEG.subn(f"rsil w=1u l={rsil_length_um(10 * (rz - UNIT_EMITTER_OHM), 1):.2f}u", text)
    text, tees = TEE.subn(rf"\1 l={rsil_length_um(rz, 4):.2f}u", text)
    if legs != 32 or tees != 1:
        sys.exit(f"rf_stage.spice no longer has the 32 legs and one tee this sweep edits ({legs}, {tees})")
    path.write_text(text)
    set_ibrf_units(folder, units)
    draw(folder, "rf_stage", "quad")
    schematic_cells(folder, "bias")
    return folder


def k_point(base, k):
    folder = copy_project(base, f"k{k:.1f}")
    extra = round(10 * k) - 10
    path = folder / "spice" / "rf_stage.spice"
    text = path.read_text()
    leg = re.search(r"^xrp3a E3A GND GND (rsil .*)$", text, re.MULTILINE)[1]
    q4 = re.search(r"^xq4a ION IBRF C3 GND (npn13G2 .*)$", text, re.MULTILINE)[1]
    lines = []
    for letter in UNIT_LETTERS[10:10 + extra]:
        lines += [f"xq3{letter} C3 N E3{letter.upper()} GND npn13G2 Nx=1",
                  f"xrp3{letter} E3{letter.upper()} GND GND {leg}",
                  f"xq4{letter} ION IBRF C3 GND {q4}"]
    if extra:
        text, sensed = re.subn(r"^xrz2 EZ2 GND GND", "xrz2 EZ2 SZ GND", text, flags=re.MULTILINE)
        if sensed != 1:
            sys.exit("rf_stage.spice no longer has QZ2's leg to ground")
        # the copy of QZ2's leg current passes a 0.16 Hz low-pass, so that the feed carries
        # none of that branch's noise into ION
        lines += ["vzsense SZ GND 0", f"fcopy GND FEEDX vzsense {10 * (k - 1):.3f}", "rcopy FEEDX GND 1",
                  "rfilter FEEDX FEEDY 1meg", "cfilter FEEDY GND 1u", "gfeed VCC ION FEEDY GND 1"]
    text, ports = re.subn(r"^\.subckt rf_stage RFIN IOP ION IBRF GND$", ".subckt rf_stage RFIN IOP ION IBRF VCC GND",
                          text, flags=re.MULTILINE)
    text = text.replace(".ends rf_stage", "\n".join(lines) + "\n\n.ends rf_stage")
    path.write_text(text)

    # r_l falls by 2/(1 + K) so that the gain stays at the ceiling, and the if capacitors rise
    # by as much, so that the pole stays where it is
    load = folder / "spice" / "if_out.spice"
    text = load.read_text()
    scale = 2 / (1 + k)
    ohm = float(re.search(r"^\* r_l = (\d+) ohm", text, re.MULTILINE)[1]) * scale
    text, loads = re.subn(r"^(xrl[pn] TOP C[PN] GND rsil w=2u) l=[0-9.]+u", rf"\1 l={rsil_length_um(ohm, 2):.2f}u",
                          text, flags=re.MULTILINE)
    text, capacitors = re.subn(r"^(xc(?:if|cm[pn]) \S+ \S+ cap_cmim) w=([0-9.]+)u l=[0-9.]+u",
                               lambda match: f"{match[1]} w={float(match[2]) / scale ** 0.5:.2f}u"
                                             f" l={float(match[2]) / scale ** 0.5:.2f}u", text, flags=re.MULTILINE)
    if loads != 2 or capacitors != 3:
        sys.exit(f"if_out.spice no longer has the two loads and three if capacitors this sweep edits ({loads}, {capacitors})")
    load.write_text(text)

    top = folder / "spice" / "klomixcore.spice"
    netlist, instances = re.subn(r"^xrf RFIN IOP ION IBRF GND rf_stage$", "xrf RFIN IOP ION IBRF VCC GND rf_stage",
                                 top.read_text(), flags=re.MULTILINE)
    if ports != 1 or instances != 1:
        sys.exit("rf_stage's ports or its instance in klomixcore.spice are not the ones this sweep edits")
    top.write_text(netlist)
    draw(folder, "quad")
    schematic_cells(folder, "rf_stage", "bias")
    return folder


class Cores:
    """The machine's cores, shared by the runs: each waits until its own count is free."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def run(self, need, work, *args):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= need)
            self.free -= need
        try:
            return work(*args)
        finally:
            with self.condition:
                self.free += need
                self.condition.notify_all()


def simulate(point, corner, benches, cores):
    # every run in its own copy of the point, so that no two signoff runs share a folder
    folder = point.parent / f"{point.name}_{corner}_{'_'.join(benches)}"
    shutil.copytree(point, folder)
    command = ["signoff", "sim", "signoff/klomixcore.toml", *benches, "--corner", corner,
               "--samples", "0", "-j", str(cores), "--out", "build/sweep"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$", line)
        if not match or match[2] != corner:
            continue
        extra = " ".join(word for word in match[3].split() if word.startswith("cload="))
        figures[(match[1], extra)] = {name: float(value) for name, value in
                                      re.findall(r"(\w+)=(-?[0-9.]+(?:[eE][+-]?[0-9]+)?)", match[4])}
    missing = [" ".join(filter(None, (bench, extra, name))) for bench, extra, name, _ in COLUMNS
               if bench in benches and name not in figures.get((bench, extra), {})]
    if missing:
        figures["error"] = (f"{folder.name}: no figure {', '.join(missing)}\n"
                            f"{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return figures


def jobs_for(corner):
    """(benches, cores) of each run at a corner. The twotone bench also runs the 1 pF and
    4 pF loads of its rows, three records side by side."""
    jobs = [(["s11", "noise", "op"], 1), (["twotone"], 3)]
    if corner in LOADED_CORNERS:
        jobs.append((["p1db"], 1))
    return jobs


def table(points, results):
    header = ["point", "corner"] + [title for *_, title in COLUMNS]
    rows = []
    for point in points:
        for corner in CORNERS:
            row = [point, corner]
            ran = {bench for benches, _ in jobs_for(corner) for bench in benches}
            for bench, extra, name, _ in COLUMNS:
                value = results.get((point, corner), {}).get((bench, extra), {}).get(name)
                if value is not None:
                    row.append(f"{value:.2f}")
                else:
                    row.append("failed" if bench in ran else "")
            rows.append(row)
    widths = [max(len(row[k]) for row in rows + [header]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=8, help="cores to share between the runs")
    args = parser.parse_args()

    results, failures = {}, []
    with tempfile.TemporaryDirectory(prefix="klomixcore-levers-") as base:
        base = pathlib.Path(base)
        folders = {f"R_Z {rz} ohm": rz_point(base, rz, units) for rz, units in RZ_POINTS.items()}
        folders.update({f"K {k:.1f}": k_point(base, k) for k in K_POINTS})
        cores = Cores(args.j)
        runs = [(point, corner, benches, need) for point in folders for corner in CORNERS
                for benches, need in jobs_for(corner)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
            futures = {pool.submit(cores.run, min(need, args.j), simulate, folders[point], corner, benches,
                                   min(need, args.j)): (point, corner)
                       for point, corner, benches, need in runs}
            for future in concurrent.futures.as_completed(futures):
                point, corner = futures[future]
                figures = future.result()
                if "error" in figures:
                    failures.append(figures.pop("error"))
                results.setdefault((point, corner), {}).update(figures)

    rz_points = [f"R_Z {rz} ohm" for rz in RZ_POINTS]
    k_points = [f"K {k:.1f}" for k in K_POINTS]
    text = "\n".join([
        "Noise levers",
        "============",
        "",
        ".. generated by sweeps/nf_levers.py (make sweep-levers)",
        "",
        "R_Z = R_P with I_Z reset for R_in = 50 ohm at 27 C (IBRF "
        + ", ".join(f"{5 * units} uA at {rz} ohm" for rz, units in RZ_POINTS.items())
        + "). rf_stage and quad extracted, rf_stage redrawn at each point, bias, if_out and",
        "lo_buffer from their schematics, nominal devices.",
        "",
        *table(rz_points, results),
        "",
        "K = Q3/Q2 with (K - 1) I_Z fed into ION by an ideal source that tracks I_Z, and R_L",
        "scaled by 2/(1 + K) with the IF capacitors by (1 + K)/2, so that the gain and the IF pole",
        "stay. quad extracted, rf_stage, bias, if_out and lo_buffer from their schematics,",
        "nominal devices.",
        "The feed adds no noise and no capacitance, so these rows bound the lever from above.",
        "",
        *table(k_points, results),
        "",
        "Blank cells were not run at that corner, and a run that printed no figure reads failed.",
        "Every figure is from ``signoff sim`` on the",
        "benches of signoff/klomixcore.toml; IIP3 4 pF is the twotone bench's iip3_load_4pf record,",
        "the P1dB columns are the p1db bench (its ION figure at -6 dBm), V_CE max the op bench at",
        "3.6 V and 125 C.",
        "",
    ])
    (ROOT / "doc" / "nf_levers.rst").write_text(text)
    print(text)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
