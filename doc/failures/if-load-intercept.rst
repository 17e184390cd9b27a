Output intercept into 4 pF lost once the core was mended
========================================================

Symptom
-------
With the LO swing halved (doc/failures/core-intercept.rst) and the IF filter as it was
(0.98 pF across the collectors, pole near 280 MHz), the intercept at the IF pins with a 4 pF
load read +4.7 dBm at tt, +3.8 dBm at slow_cold and +2.8 dBm at fast_cold, under the own row's
+5 dBm, while the collectors read +10.8 dBm at tt. (``signoff sim signoff/klomixcore.toml
twotone --corner tt,slow_cold,fast_cold --at cload=4p``, core extracted, on the mixer with
the new lo_buffer and the old if_out.)

Cause
-----
The followers' own IM3. The 1.7 GHz sum products stand only 15 dB under the IF lines at the
collectors, and into 4 pF each follower carries about as much current at 1.7 GHz as at the
IF. The third-order product of the two sum lines with an IF line in the follower's V_BE
falls exactly on the IM3 bins (100 + 1700 - 1705 MHz = 95 MHz). Before the change the core's
IM3 cancelled part of it at 2 pF, and the sum showed less at the IF pins than at the
collectors.

Fix
---
The IF filter capacitor was raised to 1.53 pF (cap_cmim 32 x 32 um), which puts the
differential pole near 190 MHz and takes about 3.4 dB more off the sum products. The value
was chosen in exploratory runs (ngspice on the sign-off netlist, not kept) with an ideal
capacitor added across the collectors. In the same runs more follower current was the other
way, and a poor one: 1.75 mA a side reached only +5.8 dBm at fast_cold with 4 pF and drew
1 mA more, over the supply row's margin. The gain cost is 0.5 dB at tt and 1.2 dB at
slow_hot. The noise figure rose by 0.06 dB at tt and 0.13 dB at slow_hot: the filter
attenuates signal and R_L's noise alike, but not the noise of the followers and their sinks,
which the lower gain refers to the input at a higher level. The results with the kit's capacitor are in doc/linearity.rst.
