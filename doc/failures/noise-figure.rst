Amplifier-mode noise figure over 9 dB
=====================================

Symptom
-------
The noise bench reads 9.21 dB at tt and up to 10.44 dB at slow_hot, against the
specification's 9 dB at every corner (schematic, R_Z = R_P = 20 ohm, R_L = 255 ohm).

Cause
-----
The noise bench's summary by device puts about 36 % of the output noise in the mirror
output Q3 and its emitter legs, 17 % in the diode Q2 and its legs, 19 % in the two R_L and
5 % in R_Z. The source itself is 12.5 %. The mirror's collector shot noise reaches the IF
directly in amplifier mode, and only the degeneration by R_P reduces it. At 125 C every
internal source is hotter than the 290 K reference, which adds about 1 dB.

Attempts
--------
Each attempt has its own record with what changed, its figures and the run:

1. doc/failures/nf-attempt-1.rst: R_Z = R_P swept over 12, 16 and 20 ohm with I_Z reset for
   50 ohm. 12 ohm takes 1.0 dB off but drops IIP3 from +10.2 to -0.7 dBm at tt; only 20 ohm
   holds the intercept, so it is kept.
2. doc/failures/nf-attempt-2.rst: R_L raised from 200 to 270 ohm and four follower units
   instead of two, 9.86 to 9.15 dB at tt; R_L came back to 255 ohm for the 10 dB gain
   ceiling at fast_cold.
3. doc/failures/nf-attempt-3.rst: the mirror legs degenerated harder, R_M = 40 and 60 ohm;
   0.55 and 0.97 dB off at tt, but IIP3 fell to +5.2 and +2.2 dBm, so it was not kept.

Result
------
The row stays in the pending list with its best figure. The attempts' figures are from the
schematic with nominal devices; each record names its benches and corners. With the core
extracted, the CI run of 2026-12-24 (noise bench of signoff/klomixcore.toml) read 9.21 dB
at tt, 10.45 dB at slow_hot and 10.17 dB at fast_hot (best 8.49 dB at fast_cold). After the
IF pole was lowered to 190 MHz for the intercept (doc/linearity.rst), the next CI run of the
same day reads 9.27, 10.58 and 10.22 dB (best 8.51 dB at fast_cold).
