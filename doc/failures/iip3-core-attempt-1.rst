iip3_core, attempt 1: rf_stage in two rows around the quad
==========================================================

The target
----------
The core intercept (``iip3_core_dbm`` of the twotone bench, read at CP-CN) with rf_stage,
quad and bias extracted within 1 dB of the schematic at tt and slow_hot, and +10 dBm or more
at every corner. Before this attempt the extracted core read +10.79 dBm at tt and +8.24 dBm
at slow_hot against +16.67 and +12.64 dBm from the schematic, with about 93 fF on IOP and
84 fF on ION, 44 fF of it IOP-ION.

What changed
------------
- rf_stage: two rows facing a channel that holds the quad. The ten Q1 units sit in the
  middle of the upper row and send IOP down into the channel, the ten Q4 units in the middle
  of the lower row send ION up; the Q2/Q3 mirror fills both rows' flanks in common centroid,
  with tied dummies at the row ends. IOP and ION each run on one Metal3 bus along their own
  row and never side by side.
- quad: a 4 x 4 array with one emitter net a column (IOP on the outer columns, ION on the
  inner two), emitter columns on Metal4 crossing the Metal3 collector and base tracks at
  right angles, IOP strapped above the array and ION below.
- spice/klomixcore.spice: the IOP/ION route estimates fall from 20 fF each to 0.2 and
  0.3 fF, the stubs from rf_stage's buses to the quad's straps.

Figures
-------
Wiring (``make wiring``, from the cells that ``signoff extract`` drew out of the committed
layout): IOP 18.87 fF (rf_stage 8.29, quad 10.38, route 0.2), ION 17.11 fF (rf_stage 8.33,
quad 8.48, route 0.3), IOP-ION 0.64 fF, each quad collector-emitter coupling 0.92 to
0.95 fF. The 37 fF limit and the 1 fF and 7 fF bounds are met; the 14 fF target is not.

``iip3_core_dbm`` with 2 pF on the IF pins:

========== ========= ========= =====
corner     schematic extracted loss
========== ========= ========= =====
tt         +17.79    +16.83    0.96
slow_hot   +15.91    +13.27    2.64
slow_cold  +11.69    +11.36    0.33
fast_hot   +18.41    +19.21    -0.80
fast_cold  +16.13    +15.96    0.17
========== ========= ========= =====

The +10 dBm target is met at every corner with the core extracted (lowest +11.36 dBm at
slow_cold), and the 1 dB bound at tt. At slow_hot the drawn core still costs 2.64 dB.

The run
-------
``signoff sim signoff/klomixcore.toml twotone --corner tt,slow_hot,slow_cold,fast_hot,fast_cold
--samples 0`` (extracted) and the same with ``--schematic``, 2026-12-25, on the committed
layout.
