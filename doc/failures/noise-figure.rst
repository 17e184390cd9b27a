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
1. R_Z = R_P swept over 12, 16 and 20 ohm with I_Z reset for 50 ohm (doc/rz_sweep.rst,
   run on the final IF stage). 12 ohm lowers the noise figure by 1.0 dB at tt and fast_hot
   but drops IIP3 from +10.2 to -0.7 dBm at tt, and 16 ohm leaves +4.5 dBm, because the quad
   and followers then carry a larger share of I_Z as signal. Only 20 ohm holds the
   intercept, so it is kept.
2. R_L raised from 200 to 270 ohm and the followers given four units instead of two, which
   took 0.7 dB off at tt (9.86 to 9.15 dB). R_L then came back to 255 ohm, because 270 ohm
   put the gain at 9.97 dB at fast_cold, against the 10 dB ceiling.
3. The mirror legs (Q2, Q3 and QZ2) degenerated harder than Q1's, R_M = 40 and 60 ohm, with
   R_Z trimmed back to 50 ohm. The noise figure fell by 0.55 and 0.97 dB at tt, but the
   RF stage lost its class-AB symmetry and IIP3 fell to +5.2 and +2.2 dBm at tt, so the
   change was not kept.

Result
------
The row stays in the pending list with its best figure. The figures are from the noise and
twotone benches at tt, schematic, no mismatch.
