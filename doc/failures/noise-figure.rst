Amplifier-mode noise figure over 9 dB
=====================================

Symptom
-------
The noise bench reads 9.17 dB at tt, 10.46 dB at slow_hot and 10.12 dB at fast_hot with the
core extracted (R_Z = R_P = 20 ohm, R_L = 273 ohm), against the specification's 9 dB at every
corner. slow_cold (8.51 dB) and fast_cold (8.42 dB) meet it.

Cause
-----
The noise bench's split of the output noise at slow_hot, by device, in units of the source's
own output noise (the source is 12.0 % of the total):

============================== ====== ==============================================
part                           units  note
============================== ====== ==============================================
Q3, the mirror output          1.97   collector shot noise 65 %, base resistances 29 %
Q3's emitter legs (R_P)        0.89
Q2, the diode                  0.76
Q2's emitter legs              0.35
R_Z                            0.59
Q1 and its legs                0.42
RF stage                       4.98
R_L, both sides                1.65
followers                      0.54
sinks                          0.07
IF stage                       2.26
quad                           0.06
total of the circuit           7.31
============================== ====== ==============================================

The mirror's own noise reaches the IF directly in amplifier mode, degenerated only by R_P,
and its collector current is fixed by the input match. At 125 C every internal source is
hotter than the 290 K reference, which is the T/290 factor below.

Attempts
--------
Each attempt has its own record with what changed, its figures and the run:

1. doc/failures/nf-attempt-1.rst: R_Z = R_P swept over 12, 16 and 20 ohm on the schematic,
   before the LO and IF changes. 12 ohm took 1.0 dB off but the intercept fell to -0.7 dBm.
2. doc/failures/nf-attempt-2.rst: R_L from 200 to 270 ohm and four follower units, 9.86 to
   9.15 dB at tt; R_L went back to 255 ohm for the 10 dB gain ceiling at fast_cold.
3. doc/failures/nf-attempt-3.rst: the mirror legs degenerated harder, R_M = 40 and 60 ohm;
   0.55 and 0.97 dB off at tt, but IIP3 fell to +5.2 and +2.2 dBm.
4. doc/failures/nf-attempt-4.rst: R_L from 255 to 273 ohm, to the gain ceiling at
   fast_cold. 0.09 to 0.11 dB off; kept.
5. doc/failures/nf-attempt-5.rst: R_Z = R_P at 19, 18 and 16 ohm on the drawn core, about
   0.15 dB an ohm. 19 ohm keeps every row but only 0.18 dB of the core's +10 dBm target at
   slow_hot, 18 ohm misses that target and 16 ohm the +5 dBm row; not kept.
6. doc/failures/nf-attempt-6.rst: the mirror ratio K = 1.2 and 1.4 with an ideal ION feed, at
   the same gain, 0.2 and 0.4 dB off; the IF pins' intercept falls faster than with R_Z, and
   the lever was not built.

The floor
---------
With R_in the tee's input resistance, the source's output noise current is
4kT R_s / (R_s + R_in)^2, with a current gain of one from node N to the differential output.
Referred to it, in units of the source:

============== ================================================================
part           units of the source
============== ================================================================
R_Z            R_Z / R_s
Q3 branch      (g_m/2 + g_m^2 (R_P + r_B)) / (1 + g_m R_P)^2 (R_s + R_in)^2 / R_s
Q2 branch      the Q3 branch times (2 Z_N / Z)^2
R_L            400 / R_L at R_in = R_s, through the IF pole with the signal
============== ================================================================

Here g_m = I_Z / V_T, Z = 1/g_m + R_P is each branch at node N, Z_N = (Z/2) || (R_Z + R_s)
the node's own impedance and r_B = 10.8 ohm the ten units' base resistance. The match sets
R_in = R_Z + Z/2 = 50 ohm at 27 C, so g_m = 1/(100 ohm - 3 R) with R = R_Z = R_P. The noise
figure at a die temperature T is

   F = 1 + (N_circuit / N_source) T / 290

in which N_circuit / N_source is the total of the table above. At slow_hot T / 290 = 1.373:
the same circuit with every source at 290 K would read F = 8.31 (9.2 dB), so the die's
temperature alone costs 1.2 dB there. rsil also rises 48 % at slow_hot while I_Z falls to
0.86 of its 27 C value, so R_in reaches 76.6 ohm (s11 bench) and the source's own share falls.

For 9 dB at slow_hot the circuit's total must fall from 7.31 to 5.06 units. The RF stage alone
is 4.98 units, so a noiseless IF stage would just reach 9.0 dB at R_Z = 20 ohm. R_L is at the
gain ceiling, and the followers (0.54 units) and sinks cannot make up the 2.25 units.

sweeps/nf_floor.py evaluates the expressions at slow_hot with the bench's IF stage and quad
(2.26 and 0.06 units) held, and I_Z reset for 50 ohm at each R:

======== ===== ===== ======= ====== ====== ====== ========= ================
R (ohm)  I_Z   R_in  R_Z     Q3     Q2     Q1     NF (dB)   NF with a
         (mA)  (ohm) (units) (units)(units)(units)           noiseless IF (dB)
======== ===== ===== ======= ====== ====== ====== ========= ================
20       0.558 74.5  0.59    2.68   1.10   0.40   10.27     8.83
18       0.472 75.6  0.53    2.38   0.89   0.35   9.92      8.31
16       0.429 74.8  0.47    2.18   0.76   0.31   9.64      7.91
12       0.343 75.9  0.36    1.81   0.52   0.25   9.13      7.08
8        0.300 74.2  0.24    1.55   0.39   0.21   8.65      6.38
4        0.257 74.8  0.12    1.35   0.27   0.17   8.27      5.67
0        0.214 79.3  0.00    1.19   0.18   0.14   8.06      4.99
======== ===== ===== ======= ====== ====== ====== ========= ================

At 20 ohm the hand model reads 10.27 dB against the bench's 10.46 dB, and 4.78 against 4.98
units for the RF stage. Within the gain window and 6 mA, with R_in = 50 ohm and R_P = R_Z,
this topology reaches 9 dB at slow_hot only near R = 11 ohm, and its floor at R = 0 (the match
made by r_e alone) is about 8.1 dB with the IF stage as it is. The mirror's shot noise is then
still as large as the source's own noise (1.19 units), because g_m is fixed by the match.

The review's estimate of the levers, about 0.6 dB at slow_hot, is not borne out. R_L at the
ceiling took 0.11 dB off there, and the better lever, R_Z = R_P, 0.16 dB more at 19 ohm, the
last point that keeps the core's target: 0.27 dB in all, against the 1.58 dB needed. Spending
the intercept down to the +5 dBm rows (18 ohm) would give 0.41 dB, and K at its bound of
about 1.4, with a feed that adds nothing, 0.50 dB while missing the 4 pF row.

Result
------
The row stays in signoff/pending with its best figures.
