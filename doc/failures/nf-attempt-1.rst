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

=============== ========= ======== =========== ============ ======= ======== ====== =====
R_Z = R_P (ohm) IBRF (uA) corner   rin_900_ohm s11_worst_db gain_db iip3_dbm idd_ma nf_db
=============== ========= ======== =========== ============ ======= ======== ====== =====
12              40        tt       52.21       -31.62       9.11    -0.72    5.06   8.17
12              40        fast_hot 57.46       -22.97       9.22    0.33     6.89   9.09
16              50        tt       51.44       -34.62       9.11    4.54     5.25   8.64
16              50        fast_hot 56.96       -23.58       9.22    5.33     7.12   9.58
20              65        tt       51.19       -36.40       9.10    10.24    5.53   9.21
20              65        fast_hot 56.96       -23.63       9.20    9.27     7.47   10.17
=============== ========= ======== =========== ============ ======= ======== ====== =====

12 ohm takes 1.0 dB off the noise figure but the intercept falls by 11 dB, past the
specification's floor, because the quad and followers then carry a larger share of I_Z as
signal. Even 12 ohm leaves fast_hot over 9 dB. 20 ohm is kept.

The run
-------
An earlier form of the lever sweep (sweeps/nf_levers.py, ``make sweep-levers``), which ran
``signoff sim`` on the s11, twotone and noise benches of signoff/klomixcore.toml at each point,
all blocks from their schematics. The sweep was later redone on the drawn core with the
mirror-ratio lever beside it (doc/failures/nf-attempt-5.rst), and its table above is the record
of this attempt.
