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


def two_tone(gain_db=7.0, iip3_dbm=6.0, level_dbm=-25.0, fundamentals_db=(0.0, 0.0), im3_db=(0.0, 0.0),
             rf=((900e6, 10.0), (905e6, 70.0)), span=200e-9, supply_a=4.8e-3, seed=1):
    """Two-tone record with known lines.

    fundamentals_db offsets the 100 and 105 MHz lines and im3_db the 95 and 110 MHz lines from
    the levels that gain_db and iip3_dbm give. rf lists (frequency, phase) of the two tones.
    """
    stop = 1.2e-6
    time = ragged_time(stop - span - LEAD_TIME, stop, seed)
    source = amplitude_for(level_dbm)
    gain = 10 ** (gain_db / 20)
    fundamental = gain * source
    im3 = fundamental * 10 ** (-(iip3_dbm - level_dbm) * 2 / 20)
    lo = 800e6

    rf_lines, if_lines = [], []
    for frequency, phase in rf:
        rf_lines.append((frequency, source, phase))
    (f1, phase1), (f2, phase2) = sorted(rf)
    if_lines += [
        (f1 - lo, fundamental * 10 ** (fundamentals_db[0] / 20), phase1),
        (f2 - lo, fundamental * 10 ** (fundamentals_db[1] / 20), phase2),
        (2 * f1 - f2 - lo, im3 * 10 ** (im3_db[0] / 20), 2 * phase1 - phase2 + 180),
        (2 * f2 - f1 - lo, im3 * 10 ** (im3_db[1] / 20), 2 * phase2 - phase1 + 180),
        (f1 + lo, 0.3 * fundamental, phase1),
        (f2 + lo, 0.3 * fundamental, phase2),
        (0.0, 2e-3, 0.0),
    ]
    rf_lines += [(lo, 1e-4, 0.0), (2 * f1 - f2, 1e-6, 0.0)]

    columns = {
        "v_if": tones(time, if_lines),
        "v_rf": tones(time, rf_lines),
        "i_vcc": supply_a + tones(time, [(2 * lo, 0.06 * supply_a, 0.0)]),
    }
    return Record(time, columns, "two-tone")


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
