Simulation set-up failures
==========================

Large-signal steps at -40 C
---------------------------
At slow_cold the p1db bench stopped with "timestep too small" in the quad (0 dBm) and in Q4
(+2 dBm) with ``method=gear reltol=1e-4``. The bench now runs gear with the default
reltol. At -30, 0 and +2 dBm the two settings agreed within 0.01 dB where both ran.

All-off operating point at full supply
--------------------------------------
At fast_hot the start-up bench's enable-step run could not find its starting point with EN
low and VCC at 3.6 V. The supply now comes up first with EN low, from an all-zero start, and
EN steps at 3 us.

Control-language traps
----------------------
In the p1db bench, ``p1db_$&index.dat`` was read as a variable named ``index.dat``, and a
vector made by ``compose`` before the first analysis was lost at ``destroy all``. Files are
now named ``p1db_N`` and the level is computed from the loop index. In the noise bench the
densities of the first run live in plot ``noise1`` and must be named so from a later plot.
A maximum of several figures is written as ``(a + b + abs(a - b))/2``, because ``vecmax(a,b)``
treats the pair as a complex number.
