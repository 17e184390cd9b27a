LO buffer layout slips
======================

Met while drawing lo_buffer with layout/lo_buffer.py and checking it with its own
configuration (``signoff run signoff/lo_buffer.toml -j 2``). Each was fixed before the block
passed, except the stretch row at the end, which was missed before the layout too.

Dummy emitter on a tail drop
----------------------------
The first drawing stopped in the script's own net check: TAIL and GND met on Metal2 near
(-10.25, 11.60) um. Each row-end dummy HBT took its emitter down to the tie strip on Metal2,
as the RF stage's dummies do, and ran into the Metal2 rise of the tail unit beneath it. The
dummies' emitters now strap sideways to their own collector-to-base loop, which already
reaches the tie strip on Metal1.

Unequal wiring on the LO outputs
--------------------------------
The first layout that passed DRC and LVS put the STACK track of the bus next to LOBN. The
extracted netlist (``signoff extract signoff/lo_buffer.toml lo_buffer``, capacitance only)
gave LOBN 5.1 fF to nets other than LOBP against 2.9 fF for LOBP, 1.5 fF of it to STACK.
STACK now runs below the two LO tracks with 1.5 um clear, and the lower load pair is drawn
BAAB, so that the CMNODE coupling falls on LOBP and balances the VCC coupling that the upper
pair puts on LOBN. The extracted outputs then read 3.63 fF (LOBN) and 3.50 fF (LOBP).

Stretch intercept at slow_cold
------------------------------
The stretch row of +9 dBm IIP3 at the IF pins reads +8.92 dBm at slow_cold with lo_buffer
extracted, from a copy of the mixer's configuration that gives lo_buffer its layout and
``parasitics = "c"`` (``signoff sim CONFIG twotone --corner tt,slow_cold --samples 0 -j 2``).
The same run on the unchanged configuration, lo_buffer from its schematic, reads +9.00 dBm,
so the row was already missed by 0.003 dB before the layout. The drawn buffer costs 0.08 dB
there, while the intercept at the quad collectors rises from +11.23 to +11.30 dBm (slow_cold)
and from +16.52 to +16.93 dBm (tt). The LO drive therefore does not set the loss. At slow_cold
the followers' own IM3 sets the IF pins' intercept (Linearity of the core), and the small
change in the core's IM3 moves the sum of the two. LO feedthrough is unchanged (-82.0 dBV at
slow_cold, -79.4 dBV at tt, both runs).
