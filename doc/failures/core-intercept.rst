Core intercept carried by the load
==================================

Symptom
-------
With the core drawn, the IIP3 row was met at every corner, but read at the quad collectors
(CP-CN) the intercept was only +6.5 dBm at tt and +4.7 dBm at slow_hot, whatever the IF
load. At the IF pins it read +10.0 dBm with the specified 2 pF, +7.2 dBm with 1 pF and
+6.8 dBm with 4 pF, and at fast_cold +3.5 dBm with 4 pF. The followers' own IM3 cancelled part
of the core's at 2 pF only. (``signoff sim sweeps/linearity.toml twotone --corner
tt,slow_hot,fast_cold --at cload=1p,2p,4p``, core extracted, the mixer before the change.)

Cause
-----
The quad's switching, not the RF stage. With the quad held the same stage reads +15.3 dBm at
the collectors. Driving the quad bases from a swept trapezoid showed that the intercept does
not follow V_LOCM, and so not Q1's V_BC, but falls as the LO swing and the drive's source
resistance rise. At each crossing the quad's emitter nodes dip by about the LO swing a side
and must slew back on the RF stage's current, which is class AB: its common-mode part carries
the two tones' difference and sum products. The dip's duration then depends on the signal,
and that remixes into IM3. The runs are in doc/linearity.rst.

Fix
---
The LO buffer's lower load resistors were halved (R_bot = 200 ohm), which halves the swing to
about +-90 mV a side at 27 C and the buffer's output resistance to 173 ohm, at the same tail
current. Its common mode below 3 V, set by the upper resistors, does not move, and R_CM was
lengthened by half the change so that the clamp above 3 V holds its law. The followers then
set the intercept into 4 pF, which the IF pole mends (doc/failures/if-load-intercept.rst).
