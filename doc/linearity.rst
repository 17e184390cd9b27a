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

Figures from the CI run of 2026-12-24 on a clean clone (``signoff run
signoff/klomixcore.toml``), with rf_stage, quad and bias extracted and if_out and lo_buffer simulated from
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
     - +12.81
     - +11.43
     - +8.07
     - +10.79
     - +0.02 V
     - 0.52 V
   * - slow_hot
     - +10.00
     - +9.08
     - +8.69
     - +8.24
     - +0.22 V
     - 0.50 V
   * - slow_cold
     - +9.33
     - +9.05
     - +6.61
     - +8.97
     - +0.34 V
     - 0.50 V
   * - fast_hot
     - +17.93
     - +13.35
     - +9.24
     - +11.80
     - -0.51 V
     - 0.67 V
   * - fast_cold
     - +11.80
     - +13.38
     - +6.10
     - +13.36
     - -0.42 V
     - 0.68 V

Every locked row but the noise figure is met, and so are the own rows ``rf_headroom``,
``iip3_load_1pf`` and ``iip3_load_4pf``. The stretch row (+9 dBm at the IF pins with 2 pF)
is met at every corner. The target of +10 dBm at CP-CN is met at tt, fast_hot and fast_cold
and missed at slow_hot (+8.24 dBm) and slow_cold (+8.97 dBm); it stands in signoff/pending.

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

What remains
------------

The drawn core costs intercept. ``signoff sim signoff/klomixcore.toml twotone --schematic
--corner tt,slow_hot,slow_cold`` on the mended mixer read +16.67, +12.64 and +11.60 dBm at
CP-CN from the schematic, against +10.79, +8.24 and +8.97 dBm with rf_stage, quad and bias
extracted. The mechanism above makes the capacitance of the emitter nodes IOP and ION the
likely cause, since their slew sets the time spent in each dip; this was not isolated by a
run. The +10 dBm target at slow_hot and slow_cold is left for the redraw of the core, where
those nodes can be kept short. The output rows hold at every corner in the meantime.
