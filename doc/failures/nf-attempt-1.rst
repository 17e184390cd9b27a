nf, attempt 1: smaller tee resistors
====================================

What changed
------------
R_Z = R_P, the micromixer's tee resistors, swept over 12, 16 and 20 ohm. At each point the
emitter legs were trimmed for the units' own r_E, and I_Z was reset through the bias cell's
IBRF unit count so that R_in stayed at 50 ohm at 27 C (12 ohm: 40 uA, 16 ohm: 50 uA,
20 ohm: 65 uA).

Figures
-------
Schematic, nominal devices (no mismatch), R_L = 255 ohm:

=============== ======== ======= ======== =====
R_Z = R_P (ohm) corner   gain_db iip3_dbm nf_db
=============== ======== ======= ======== =====
12              tt       9.11    -0.72    8.17
12              fast_hot 9.22    0.33     9.09
16              tt       9.11    4.54     8.64
16              fast_hot 9.22    5.33     9.58
20              tt       9.10    10.24    9.21
20              fast_hot 9.20    9.27     10.17
=============== ======== ======= ======== =====

12 ohm takes 1.0 dB off the noise figure but the intercept falls by 11 dB, past the
specification's floor, because the quad and followers then carry a larger share of I_Z as
signal. Even 12 ohm leaves fast_hot over 9 dB. 20 ohm is kept.

The run
-------
``make sweep-rz`` (sweeps/rz_sweep.py), which runs ``signoff sim`` on the s11, twotone and
noise benches of signoff/klomixcore.toml at each point; every point is listed in
doc/rz_sweep.rst with its R_in, S11 and supply current.
