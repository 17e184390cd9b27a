#!/usr/bin/env python3
"""Hand model of the micromixer's amplifier-mode noise figure at slow_hot against R_Z = R_P,
with I_Z reset for R_in = 50 ohm at 27 C (doc/failures/noise-figure.rst, The floor).

Every term is an output noise current, with the unity current gain from node N to the
differential output, in A^2/Hz over 4kT. The IF stage and the quad are held at the noise
bench's own figures in units of the source, at the slow_hot R_in of the drawn core.
"""

import math

KELVIN = 398.15
THERMAL_VOLTAGE = 8.617e-5 * KELVIN
SOURCE_OHM = 50.0
# rsil over its 27 C value, and I_Z over its 27 C value, at slow_hot (s11 bench)
RSIL_SCALE = 1.48
CURRENT_SCALE = 0.858
UNIT_EMITTER_OHM = 2.85
BASE_OHM = 10.8
UNIT_CURRENT = 50e-6
# Q1 and its legs against the mirror's two branches, from the noise bench at R_Z = 20 ohm
Q1_SHARE = 0.106
# the noise bench at slow_hot, R_Z = 20 ohm, R_L = 273 ohm: R_L, followers and sinks; the quad
IF_UNITS = 2.26
QUAD_UNITS = 0.057
BENCH_INPUT_OHM = 76.6

POINTS = {20: 13, 18: 11, 16: 10, 12: 8, 8: 7, 4: 6, 0: 5}


def noise(tee_ohm, units):
    leg = (tee_ohm - UNIT_EMITTER_OHM) * RSIL_SCALE + UNIT_EMITTER_OHM
    tee = tee_ohm * RSIL_SCALE
    current = units * UNIT_CURRENT * CURRENT_SCALE
    gm = current / THERMAL_VOLTAGE
    branch = 1 / gm + leg
    input_ohm = tee + branch / 2

    source = SOURCE_OHM / (SOURCE_OHM + input_ohm) ** 2
    terms = {
        "R_Z": tee / (SOURCE_OHM + input_ohm) ** 2,
        # collector shot noise, the legs' and the bases' thermal noise, all degenerated
        "Q3": (gm / 2 + gm ** 2 * (leg + BASE_OHM)) / (1 + gm * leg) ** 2,
    }
    # the diode's noise drives node N, which Q3 copies and Q1 takes in antiphase
    node = 1 / (2 / branch + 1 / (tee + SOURCE_OHM))
    terms["Q2"] = terms["Q3"] * (2 * node / branch) ** 2
    terms["Q1"] = Q1_SHARE * (terms["Q3"] + terms["Q2"])
    bench_source = SOURCE_OHM / (SOURCE_OHM + BENCH_INPUT_OHM) ** 2
    terms["IF"] = IF_UNITS * bench_source
    terms["quad"] = QUAD_UNITS * bench_source

    units_of_source = {name: value / source for name, value in terms.items()}
    return input_ohm, current, units_of_source


def figure_db(excess_units):
    return 10 * math.log10(1 + excess_units * KELVIN / 290)


def main():
    print("R_Z=R_P  IBRF  R_in   I_Z    R_Z   Q3    Q2    Q1    IF    NF      NF, IF noiseless")
    print("(ohm)    (uA)  (ohm)  (mA)  (units of the source)         (dB)    (dB)")
    for tee_ohm, units in POINTS.items():
        input_ohm, current, terms = noise(tee_ohm, units)
        total = sum(terms.values())
        print(f"{tee_ohm:<8d} {5 * units:<5d} {input_ohm:<6.1f} {1e3 * current:<6.3f}"
              f" {terms['R_Z']:<5.2f} {terms['Q3']:<5.2f} {terms['Q2']:<5.2f} {terms['Q1']:<5.2f}"
              f" {terms['IF']:<5.2f} {figure_db(total):<7.2f} {figure_db(total - terms['IF']):.2f}")


if __name__ == "__main__":
    main()
