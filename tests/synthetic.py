import numpy as np

from klomix import Record

SOURCE_OHMS = 50.0
LEAD_TIME = 0.4e-9


def amplitude_for(level_dbm):
    """Peak voltage at a matched 50 ohm input for an available power."""
    return np.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def ragged_time(start, stop, seed, shortest=2e-12, longest=8e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, size=int((stop - start) / shortest) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - shortest / 2], stop)


def tones(time, lines):
    """Sum of (frequency, peak amplitude, phase in degrees) lines, DC as frequency 0."""
    total = np.zeros_like(time)
    for frequency, amplitude, phase in lines:
        total += amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase))
    return total


def floor_lines(level, seed, spread_db=6.0, grid=5e6, top=400e6, skip=(95e6, 100e6, 105e6, 110e6), bottom=5e6):
    """Lines of random level and phase on the grid from bottom to top, their median amplitude exactly level."""
    frequencies = [step * grid for step in range(round(bottom / grid), round(top / grid) + 1)
                   if all(abs(step * grid - line) > grid / 2 for line in skip)]
    rng = np.random.default_rng(seed)
    offsets = rng.uniform(-spread_db, spread_db, len(frequencies))
    offsets -= np.median(offsets)
    middle = np.argsort(offsets)[(len(offsets) - 1) // 2: len(offsets) // 2 + 1]
    offsets[middle] = 0.0
    phases = rng.uniform(0.0, 360.0, len(frequencies))
    return [(frequency, level * 10 ** (offset / 20), phase)
            for frequency, offset, phase in zip(frequencies, offsets, phases)]


def intermodulation(gain_db, iip3_dbm, level_dbm):
    """Peak source, fundamental and IM3 amplitudes of a stage of known gain and intercept."""
    source = amplitude_for(level_dbm)
    fundamental = 10 ** (gain_db / 20) * source
    return source, fundamental, fundamental * 10 ** (-(iip3_dbm - level_dbm) * 2 / 20)


def mixer_lines(gain_db, iip3_dbm, level_dbm, tones_db, fundamentals_db, im3_db, rf, lo, floor_db, seed):
    """IF tones, IM3 products, upper sidebands and floor of one output of a mixer."""
    _, fundamental, im3 = intermodulation(gain_db, iip3_dbm, level_dbm)

    lines = []
    for this, other in ((0, 1), (1, 0)):
        frequency, phase = rf[this]
        other_frequency, other_phase = rf[other]
        lines += [
            (frequency - lo, fundamental * 10 ** ((tones_db[this] + fundamentals_db[this]) / 20), phase),
            (2 * frequency - other_frequency - lo,
             im3 * 10 ** ((2 * tones_db[this] + tones_db[other] + im3_db[this]) / 20),
             2 * phase - other_phase + 180),
            (frequency + lo, 0.3 * fundamental * 10 ** (tones_db[this] / 20), phase),
        ]
    return lines + floor_lines(im3 * 10 ** (-floor_db / 20), seed)


def two_tone(gain_db=7.0, iip3_dbm=6.0, level_dbm=-25.0, fundamentals_db=(0.0, 0.0), im3_db=(0.0, 0.0),
             tones_db=(0.0, 0.0), core_gain_db=13.0, core_iip3_dbm=9.0, floor_db=30.0, core_floor_db=30.0,
             rf=((900e6, 10.0), (905e6, 70.0)), span=200e-9, supply_a=4.8e-3, lo_feedthrough=3e-3, seed=1):
    """Two-tone record with known lines.

    rf lists (frequency, phase in degrees) of the two tones. tones_db offsets the tones from
    level_dbm, fundamentals_db their IF lines and im3_db the IM3 product beside each, all in
    the order of rf and for v_if and v_core alike. The floor of each output is one line on each
    5 MHz bin up to 400 MHz besides the IF tones and IM3 lines, with a median amplitude floor_db
    (core_floor_db) below the IM3 level that the intercept gives. v_if carries the LO at
    lo_feedthrough volts peak.
    """
    stop = 1.2e-6
    time = ragged_time(stop - span - LEAD_TIME, stop, seed)
    source = amplitude_for(level_dbm)
    lo = 800e6
    drive = (level_dbm, tones_db, fundamentals_db, im3_db, rf, lo)

    pin = [(frequency, source * 10 ** (offset / 20), phase) for (frequency, phase), offset in zip(rf, tones_db)]
    emf = [(frequency, 2 * amplitude, phase) for frequency, amplitude, phase in pin]
    (f1, _), (f2, _) = sorted(rf)
    columns = {
        "v_if": tones(time, mixer_lines(gain_db, iip3_dbm, *drive, floor_db, seed + 10)
                      + [(0.0, 2e-3, 0.0), (lo, lo_feedthrough, 25.0)]),
        "v_rf": tones(time, pin + [(lo, 1e-4, 0.0), (2 * f1 - f2, 1e-6, 0.0)]),
        "i_vcc": supply_a + tones(time, [(2 * lo, 0.06 * supply_a, 0.0)]),
        "v_core": tones(time, mixer_lines(core_gain_db, core_iip3_dbm, *drive, core_floor_db, seed + 20)
                        + [(lo, 2e-2, 0.0), (0.0, 5e-3, 0.0)]),
        "v_src": tones(time, emf),
    }
    return Record(time, columns, "two-tone")


def held_two_tone(gain_db=3.0, iip3_dbm=15.0, level_dbm=-25.0, fundamentals_db=(0.0, 0.0), im3_db=(0.0, 0.0),
                  floor_db=30.0, rf=((900e6, 10.0), (905e6, 70.0)), span=200e-9, seed=3):
    """Two-tone record of the held quad: the collectors carry the rf tones and their IM3 lines.

    fundamentals_db and im3_db offset the lines in the order of rf; the floor is one line on each
    5 MHz bin from 700 to 1100 MHz besides those four, its median floor_db under the IM3 level.
    """
    stop = 1.2e-6
    time = ragged_time(stop - span - LEAD_TIME, stop, seed)
    source, fundamental, im3 = intermodulation(gain_db, iip3_dbm, level_dbm)

    core = []
    for this, other in ((0, 1), (1, 0)):
        frequency, phase = rf[this]
        other_frequency, other_phase = rf[other]
        core += [(frequency, fundamental * 10 ** (fundamentals_db[this] / 20), phase),
                 (2 * frequency - other_frequency, im3 * 10 ** (im3_db[this] / 20), 2 * phase - other_phase)]
    lines = floor_lines(im3 * 10 ** (-floor_db / 20), seed, top=1100e6, skip=(895e6, 900e6, 905e6, 910e6),
                        bottom=700e6)
    pin = [(frequency, source, phase) for frequency, phase in rf]
    columns = {
        "v_rf": tones(time, pin),
        "v_core": tones(time, core + lines + [(0.0, 1e-2, 0.0)]),
        "v_src": tones(time, [(frequency, 2 * amplitude, phase) for frequency, amplitude, phase in pin]),
    }
    return Record(time, columns, "held two-tone")


def single_tone(level_dbm=-30.0, gain_db=6.0, rf_frequency=900e6, span=10e-9, seed=2):
    stop = 400e-9
    time = ragged_time(stop - span - LEAD_TIME / 4, stop, seed)
    source = amplitude_for(level_dbm)
    output = source * 10 ** (gain_db / 20)
    lo = 800e6
    columns = {
        "v_if": tones(time, [(rf_frequency - lo, output, 30.0), (rf_frequency + lo, 0.3 * output, 30.0)]),
        "v_rf": tones(time, [(rf_frequency, source, 30.0), (lo, 1e-4, 0.0)]),
        "i_vcc": np.full_like(time, 4.8e-3),
    }
    return Record(time, columns, f"single tone at {level_dbm:g} dBm")


def write_wrdata(path, record):
    """Write a record as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *record.columns]
    table = np.column_stack([record.time, *record.columns.values()])
    with open(path, "w") as file:
        file.write("".join(f" {name:<15}" for name in names) + " \n")
        for row in table:
            file.write("".join(f"{value: .8e}  " for value in row)[:-1] + "\n")
    return path
