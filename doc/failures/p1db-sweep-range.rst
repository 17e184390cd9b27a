P1dB sweep ended below the crossing
===================================

Symptom
-------
After the LO buffer's common-mode law was changed for quad headroom, the whole-mixer run
(``signoff run signoff/klomixcore.toml --only spec``, schematic, 2026-12-24) printed no
``ip1db_dbm`` at fast_cold and fast_hot, and the ip1db row failed as not measured. The gain
had moved only 0.79 and 0.54 dB at +2 dBm, the top level of the sweep.

Cause
-----
The bench stepped from -12 to +2 dBm, while the figure is defined over levels up to
+10 dBm. With more V_CE for the quad, the fast corners compress later than +2 dBm.

Fix
---
The p1db bench now steps in 2 dB from -12 to +10 dBm (13 levels with the -30 dBm
reference). Every level converged at slow_cold, fast_cold and fast_hot, and P1dB reads
+2.10 dBm at fast_cold and +2.29 dBm at fast_hot (schematic). A run at one corner takes
about 6.3 minutes in place of 4.
