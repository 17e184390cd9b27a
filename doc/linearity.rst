Linearity of the core
=====================

The intercept of klomixcore is set by its switching quad. The RF stage alone, with the quad
held in one state, held +15.3 dBm at the quad collectors at tt before the change, against
+6.5 dBm in mixing. In mixing, each LO crossing
pulls the quad's emitter nodes (IOP, ION) down by about the LO swing a side, and they must
slew back on the RF stage's current. That current is class AB, and its common-mode part
carries the difference and sum products of the two tones, so the time spent in each dip
follows the signal and remixes into IM3. The LO buffer therefore drives the quad with a
small swing, +-90 mV a side at 27 C (PTAT, about 3.5 V_T), from 173 ohm. The IF pole sits
near 190 MHz, low enough that the 1.7 GHz sum products at the collectors no longer load the
followers into a capacitive load.

The twotone bench prints ``iip3_core_dbm``, the intercept read at CP-CN with the definitions
of ``iip3_dbm``, and ``rf_vbc_max_v``, the highest V_BC of Q1 and Q4 over the record. Own
rows hold the output intercept with 1 pF and 4 pF in place of the 2 pF load, and Q1's V_BC.
The core intercept of +10 dBm is a target, printed by the stretch row ``iip3_core``.

Results
-------

Figures from ``signoff run signoff/klomixcore.toml`` (the clean-clone CI run of 2026-12-25),
with rf_stage, quad and
bias extracted and if_out and lo_buffer simulated from
their schematics. IIP3 in dBm from two tones of -25 dBm at 900 and 905 MHz; V_BC is the
highest of Q1 and Q4 over the two-tone record; the quad's V_CE is the lowest over the
-6 dBm record of the p1db bench.

.. list-table::
   :header-rows: 1

   * - corner
     - IF pins, 2 pF
     - IF pins, 1 pF
     - IF pins, 4 pF
     - CP-CN
     - Q1, Q4 V_BC
     - quad V_CE
   * - tt
     - +11.69
     - +14.09
     - +7.42
     - +16.84
     - +0.02 V
     - 0.51 V
   * - slow_hot
     - +14.56
     - +15.75
     - +8.59
     - +13.26
     - +0.22 V
     - 0.49 V
   * - slow_cold
     - +9.27
     - +10.22
     - +6.39
     - +11.36
     - +0.34 V
     - 0.49 V
   * - fast_hot
     - +12.48
     - +16.08
     - +8.36
     - +19.23
     - -0.51 V
     - 0.67 V
   * - fast_cold
     - +10.61
     - +13.41
     - +6.26
     - +15.95
     - -0.42 V
     - 0.68 V

Every locked row but the noise figure is met, and so are the own rows ``rf_headroom``,
``iip3_load_1pf`` and ``iip3_load_4pf``. The stretch row (+9 dBm at the IF pins with 2 pF)
is met at every corner, and so is the target of +10 dBm at CP-CN, lowest +11.36 dBm at
slow_cold. The core was redrawn around short emitter nodes and the followers raised to
1.4 mA for these figures (The emitter nodes' wiring, below).

Where the IM3 comes from
------------------------

These runs were made on the mixer as it stood before the change (commit 81bf6d1, LO swing
+-150 mV a side from 305 ohm, IF pole near 280 MHz), with rf_stage, quad and bias extracted.
The decks are in sweeps/linearity; ``forced_lo`` replaces lo_buffer by a trapezoid of 85 ps
edges at the quad bases, through a source resistance, so that swing, common mode and source
can be set apart. Every figure is from ``signoff sim``. ``make linearity`` repeats the runs of
this page on the mixer as it stands, into build/linearity.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - command
     - corner
     - figure
   * - ``signoff sim sweeps/linearity.toml twotone --corner tt,slow_hot,fast_cold
       --at cload=1p,2p,4p``
     - tt
     - IIP3 at CP-CN +6.5 dBm at every load. At the IF pins +7.2, +10.0 and +6.8 dBm with
       1, 2 and 4 pF.
   * -
     - slow_hot
     - CP-CN +4.7 dBm. IF pins +5.1, +6.0 and +7.9 dBm.
   * -
     - fast_cold
     - CP-CN +8.9 dBm. IF pins +9.9, +12.3 and +3.5 dBm.
   * - ``signoff sim sweeps/linearity.toml held_twotone --corner tt,slow_hot``
     - tt, slow_hot
     - Quad held by 0.4 V DC across LOP-LON, read at CP-CN at 900 and 905 MHz: +15.3 and
       +11.5 dBm.
   * - ``signoff sim sweeps/linearity.toml forced_lo --corner tt --at lo_cm=2.2,2.34,2.45,2.55``
     - tt
     - V_LOCM 2.20 to 2.55 V moves Q1's V_BC peak from +0.19 to -0.16 V. IIP3 at CP-CN
       +7.35 to +7.37 dBm.
   * - ``signoff sim sweeps/linearity.toml forced_lo --corner slow_hot --at lo_cm=1.76,1.86,1.96,2.06
       --at lo_swing=0.2``
     - slow_hot
     - V_BC peak +0.33 to +0.04 V. CP-CN +5.3 to +5.6 dBm.
   * - ``signoff sim sweeps/linearity.toml forced_lo --corner tt
       --at lo_swing=0.075,0.1,0.125,0.153,0.25``
     - tt
     - Swing a side 75 mV to 250 mV: CP-CN +10.5, +9.7, +8.2, +7.4 and +6.3 dBm.
   * - ``signoff sim sweeps/linearity.toml forced_lo --corner slow_hot --at lo_swing=0.1,0.15,0.2
       --at lo_cm=1.86``
     - slow_hot
     - Swing 100, 150 and 200 mV: CP-CN +10.0, +9.2 and +5.4 dBm.
   * - ``signoff sim sweeps/linearity.toml forced_lo --corner tt --at lo_ohm=0.001,50,150,300``
     - tt
     - Source resistance 0 to 300 ohm: CP-CN +9.9, +10.0, +8.7 and +7.4 dBm.

The held stage is 8.8 dB (tt) and 6.8 dB (slow_hot) more linear than the mixing core, so the
RF stage does not set the intercept. Q1's V_BC, forward by up to 0.33 V on the crossings,
moves it by 0.3 dB at most. The swing and the source resistance move it by 4 dB and more, so
the dominant source is the quad's switching. At the IF pins the followers add IM3 of their
own, which adds to the core's or cancels part of it depending on the load. That cancellation
carried the output row at 2 pF, and it failed the 5 dBm with 4 pF at fast_cold.

The mend
--------

lo_buffer's lower load resistors were halved, to 200 ohm a side. The swing falls to about
+-90 mV at 27 C and the output resistance to 173 ohm, with the same 1.0 mA tail and the same
common mode below 3 V, which the upper resistors set. R_CM was lengthened by the fall of the
two lower resistors in parallel, so the clamp above 3 V keeps its law. A smaller swing still
switches the quad fully: by hand, +-90 mV a side (180 mV across a pair, about 7 V_T) leaves
the off device about 0.1 % of the current on the LO's flat tops.

With the core mended, the followers' IM3 was left alone at the IF pins. It comes from the
1.7 GHz sum products, 15 dB under the IF lines at the collectors, which drive the load's
capacitance through the followers and mix with the IF lines there. With the LO buffer's change alone (the
mixer of commit 81bf6d1 with the new lo_buffer, ``signoff sim signoff/klomixcore.toml
twotone --corner tt,slow_cold,fast_cold --at cload=4p``), the core read +10.76, +8.98 and
+13.52 dBm at CP-CN, but the IF pins into 4 pF only +4.73, +3.81 and +2.78 dBm. The IF filter
capacitor was raised from 0.98 to 1.53 pF, which moves the pole from about 280 to 190 MHz.
This costs 0.5 to 1.2 dB of gain, most at slow_hot, and 0.06 dB (tt) to 0.13 dB (slow_hot)
of noise figure (the CI run of commit 81bf6d1 against the CI run above). The filter takes
the signal and R_L's noise alike, so the rise points to the followers' and sinks' noise,
referred to the input through the lower gain.

Q1's V_BC limit
---------------

A V_BC of 0 V or less on the crossings is out of reach at 2.7 V and -40 C, where the
translinear loop puts Q1's base near 1.74 V and the LO's high level caps V_LOCM. The row
``rf_headroom`` takes its limit from the held two-tone instead, swept in supply so that the
common mode of the LO buffer, and with it V_IOP, falls while Q1's base stays put. The limit
is the V_BC at which the held stage's IM3 has risen 1 dB (its IIP3 fallen 0.5 dB).

.. list-table::
   :header-rows: 1

   * - command
     - corner
     - V_BC at 1 dB more IM3
   * - ``signoff sim sweeps/linearity.toml held_twotone --corner slow_hot
       --at vdd=2.7,2.5,2.4,2.35,2.3,2.25,2.2``
     - slow_hot
     - 0.48 V (IIP3 +11.38 dBm at 0.14 V, +11.04 at 0.46 V, +10.80 at 0.50 V)
   * - ``signoff sim sweeps/linearity.toml held_twotone --corner tt
       --at vdd=3.0,2.6,2.4,2.3,2.2,2.1``
     - tt
     - 0.56 V (+14.51 dBm at -0.03 V, +14.13 at 0.53 V, +13.76 at 0.63 V)
   * - ``signoff sim sweeps/linearity.toml held_twotone --corner slow_cold
       --at vdd=2.7,2.5,2.4,2.3,2.25,2.2``
     - slow_cold
     - 0.72 V (+10.62 dBm at 0.32 V, +10.29 at 0.70 V, +9.55 at 0.75 V)

The onset follows the junction's forward voltage, so the hot end sets the row: 0.45 V at
every corner, 0.48 V rounded down. These runs were made on the mended mixer.

The emitter nodes' wiring
-------------------------

Before the redraw, ``signoff sim signoff/klomixcore.toml twotone --schematic --corner
tt,slow_hot,slow_cold`` read +16.67, +12.64 and +11.60 dBm at CP-CN from the schematic,
against +10.79, +8.24 and +8.97 dBm with rf_stage, quad and bias extracted. The extracted
cells then carried about 93 fF on IOP and 84 fF on ION, 44 fF of it between the two. Put
into the schematic as lumped capacitors, that wiring gave the extracted figure, so the
drawn core's loss was the emitter nodes' wiring, as the mechanism above predicts: their
slew sets the time spent in each dip.

rf_stage was redrawn in two rows around a channel that holds the quad, with IOP leaving the
upper row and ION the lower, each on its own Metal3 bus and never side by side; the quad
became a 4 x 4 array with one emitter net a column on Metal4, crossing the collector and
base tracks at right angles. The IOP/ION routes between the two cells fell to 0.2 and
0.3 fF. ``make wiring`` prints the totals from the cells that ``signoff extract`` drew out
of the layout: IOP 18.87 fF, ION 17.11 fF, IOP-ION 0.64 fF, each quad collector-emitter
coupling 0.92 to 0.95 fF (the datasheet's layout notes hold the breakdown).

The redrawn core, from ``signoff sim signoff/klomixcore.toml twotone --corner
tt,slow_hot,slow_cold,fast_hot,fast_cold --samples 0``, extracted and with ``--schematic``
(2026-12-25, followers still at 1.25 mA), IIP3 in dBm at CP-CN with 2 pF on the IF pins:

========== ========= ========= =====
corner     schematic extracted loss
========== ========= ========= =====
tt         +17.79    +16.83    0.96
slow_hot   +15.91    +13.27    2.64
slow_cold  +11.69    +11.36    0.33
fast_hot   +18.41    +19.21    -0.80
fast_cold  +16.13    +15.96    0.17
========== ========= ========= =====

The +10 dBm target holds at every corner with the core extracted. The drawn core now costs
under 1 dB at tt but 2.64 dB at slow_hot, where the RF stage's current is lowest and the
emitter nodes slew slowest. With the followers at 1.4 mA (below) the sign-off run reads the
same within 0.01 dB at CP-CN (the Results table).

The more linear core moved the IF pins' weakest corner. The extracted runs above read +10.94, +13.67,
+8.84, +11.79 and +9.88 dBm at the IF pins with 2 pF at tt, slow_hot, slow_cold, fast_hot
and fast_cold, so the stretch row missed +9 dBm at slow_cold; before the redraw it read
+9.33 dBm there, the followers' IM3 then cancelling part of the core's. With 4 pF fast_cold
read +5.40 dBm against the 5 dBm row. The followers' own IM3 falls with their current, so
their sinks were raised from 25 to 28 units a side, 1.25 to 1.4 mA: ``signoff sim
signoff/klomixcore.toml twotone --corner tt,slow_cold,fast_cold --samples 0`` on that change,
core extracted (2026-12-25), read +11.69, +9.27 and +10.61 dBm with 2 pF and +7.42, +6.39 and +6.26 dBm with
4 pF, for 0.32 mA more supply at tt (5.56 mA against the 6 mA row).

Where the 2.64 dB at slow_hot goes was found by hand runs of the twotone bench's schematic
deck at slow_hot (followers at 1.25 mA), with the redrawn cells' extracted couplings on IOP
and ION added as lumped capacitors; the decks were not kept. All of them together read
+12.84 dBm, against +13.27 dBm extracted and +15.91 dBm from the schematic. Added one group at a time: the
couplings to ground and to quiet nodes cost 2.4 dB, those to the LO buses
0.32 dB, the quad's collector-emitter couplings 0.51 dB and IOP-ION 0.10 dB. The
ground-like group is mostly the device cells' own metal. A further run, the schematic with
only the npn13G2 cells' own metal on IOP and ION (1.5 fF from IOP to Q1's emitter nodes and
from ION to C3, 4.95 fF from each to ground, 0.6 fF from each to each of LOBP, LOBN, CP and
CN: about 9 fF a node), read +14.34 dBm at slow_hot and +17.74 dBm at tt: 1.57 dB and 0.05 dB
under the schematic. No drawing of the wiring removes that metal, so the 1 dB bound on the
drawn core's loss at slow_hot is out of reach by layout; the wiring beyond the devices
costs 1.07 dB there.

Two more forms were tried and dropped (doc/failures, iip3_core, attempts 2 and 3): rf_stage's
buses straight over the collector strips raised the wiring, and a quad without its Metal4
straps saved 1.4 fF on IOP and 0.4 fF on ION but moved the intercept by 0.2 dB or less.

What remains
------------

The core's +10 dBm target is met at every corner extracted. The drawn core's loss at
slow_hot, 2.63 dB in the sign-off run against the 1 dB bound, stands in signoff/pending with the three attempt
records. The wiring between the blocks is still an estimate until the whole mixer is drawn
as one top cell; its extraction will show the routes that no block extraction sees.
