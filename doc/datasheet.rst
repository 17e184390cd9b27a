klomixcore datasheet
====================

klomixcore is a double-balanced active receive mixer for 860 to 930 MHz on IHP SG13G2. A
tee-padded micromixer input stage (R_Z = R_P = 20 ohm, I_Z = 650 uA at 27 C) feeds a
four-HBT switching quad, whose collectors share a resistive load (R_L = 273 ohm under
R_CM = 69 ohm) with a 1.43 pF IF filter, which puts the differential pole near 190 MHz.
Emitter followers of 1.4 mA drive the IF pins. A delta-V_BE PTAT cell with start-up and
enable biases every block, and a limiting buffer with an open-loop common-mode law drives the
quad from 173 ohm with a PTAT swing of about +-90 mV a side at 27 C. With EN low every block
is off: the bias cell stops its outputs and holds IBRF at ground, and the LO buffer opens its
divider through a switch under its diode stack.

Each figure below names its source. Transistor figures come from the whole mixer in ngspice
45 with the kit's models, with all five blocks simulated from their extracted layouts
(wiring capacitance, no wire resistance) and the routes between them as estimated wire
loads, since the top cell is not drawn yet. Curves and sweeps that predate the drawn if_out
and lo_buffer say so. Model figures come from the Verilog-A model (model/klomixcore.va) with
the parameters that the model bench measured on those transistors at the same corner.

Ports
-----

========== ==================================================================================
port       function
========== ==================================================================================
VCC, GND   supply, 2.7 to 3.6 V; GND is also the substrate
EN         on at 1.0 V or more, off at 0.3 V or less; may sit at VCC or above it while VCC ramps
RFIN       single-ended RF input, 50 ohm, biased inside at about one V_BE; AC-couple the driver
LOP, LON   differential LO, self-biased inside; AC-couple the driver. 0.4 V DC across the pins
           holds the quad in one state (amplifier mode)
IFP, IFN   differential IF output near VCC - 1.1 V, for 2 kohm in parallel with 2 pF
========== ==================================================================================

Conditions
----------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - resistors, capacitors, HBT
     - VCC
     - temperature
   * - tt
     - tt
     - typical
     - 3.0 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.7 V
     - -40 C
   * - slow_hot
     - ss
     - wcs
     - 2.7 V
     - 125 C
   * - fast_cold
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 125 C

RF source 50 ohm behind a 100 pF DC block (10 nF for noise). LO 800 MHz, 0.4 V peak-to-peak a
pin with 60 ps edges, from 50 ohm through 2 pF, starting at its mean. IF load 2 kohm in
parallel with 2 pF, and 1 pF or 4 pF in place of the 2 pF for the two rows of IIP3 under
another load. EN at 1.2 V. Amplifier mode holds the quad with 0.4 V DC across LOP and LON.

Figures by corner
-----------------

Transistors, every block extracted: ``signoff run signoff/klomixcore.toml`` (the clean-clone CI
run of 2026-12-26), each row
from the bench named in the architecture's bench table. IIP3 is read at the IF pins unless the
row names the quad collectors (CP-CN). The LO feedthrough is a figure of the twotone bench,
not a row of the specification.

.. list-table::
   :header-rows: 1

   * - figure
     - specification
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S11, worst 860 to 930 MHz (dB)
     - -10 or less
     - -34.2
     - -28.6
     - -13.5
     - -15.1
     - -23.3
   * - R_in at 900 MHz (ohm)
     -
     - 51.2
     - 46.7
     - 76.6
     - 35.1
     - 57.1
   * - conversion gain, two tones (dB)
     - 3 to 10
     - 9.08
     - 8.98
     - 7.35
     - 9.86
     - 9.13
   * - IIP3 (dBm)
     - +5 or more
     - +11.3
     - +9.1
     - +15.3
     - +10.3
     - +12.3
   * - IIP3, 1 pF load (dBm)
     - +5 or more (own row)
     - +14.2
     - +10.3
     - +15.4
     - +13.4
     - +16.2
   * - IIP3, 4 pF load (dBm)
     - +5 or more (own row)
     - +7.0
     - +6.0
     - +8.3
     - +5.8
     - +7.9
   * - IIP3 at the quad collectors, CP-CN (dBm)
     - +10 or more (target)
     - +16.3
     - +11.3
     - +12.7
     - +16.3
     - +19.4
   * - input P1dB (dBm)
     - -6 or more
     - +0.4
     - -0.5
     - +0.7
     - +1.3
     - +1.8
   * - amplifier-mode NF, estimate (dB)
     - 9 or less
     - 9.17
     - 8.51
     - 10.46
     - 8.42
     - 10.12
   * - supply current, LO running (mA)
     - 6 or less at tt
     - 5.57
     - 4.67
     - 4.84
     - 6.76
     - 6.95
   * - start-up settling (us)
     - 5 or less
     - 1.10
     - 1.44
     - 1.31
     - 0.88
     - 0.81
   * - IF output impedance peaking (dB)
     - 1 or less
     - 0
     - 0
     - 0
     - 0
     - 0
   * - IF output impedance at 100 MHz, differential, with the load (ohm)
     -
     - 53.9
     - 55.5
     - 75.9
     - 38.1
     - 54.2
   * - IF common-mode impedance peaking, 1 pF a pin (dB)
     -
     - 0.00
     - 0
     - 0
     - 0.02
     - 0.01
   * - IF common-mode impedance at 100 MHz (ohm)
     -
     - 27.6
     - 28.4
     - 40.5
     - 19.3
     - 27.8
   * - highest static HBT V_CE at 3.6 V, 125 C (V)
     - 1.5 or less
     - 1.364
     - 1.372
     - 1.372
     - 1.359
     - 1.359
   * - highest V_BC of Q1 and Q4, two tones (V)
     - 0.45 or less (own row)
     - +0.02
     - +0.34
     - +0.22
     - -0.42
     - -0.50
   * - supply current 200 us after EN falls from the on state (uA)
     - 10 or less (own row)
     - 0.19
     - 0.17
     - 0.19
     - 0.23
     - 0.30
   * - the same at 3.6 V, 125 C (uA)
     - 10 or less (own row)
     - 0.26
     - 0.25
     - 0.25
     - 0.30
     - 0.30
   * - highest V_CE of an HBT with V_BE over 0.3 V, 200 us after EN falls, 3.6 V, 125 C (V)
     - 1.5 or less (own row)
     - 0.335
     - 0.344
     - 0.344
     - 0.343
     - 0.343
   * - supply current with EN low, before EN first rises (uA)
     - 10 or less (own row)
     - 0.40
     - 0.18
     - 0.88
     - 0.54
     - 2.68
   * - LO feedthrough at 800 MHz, v(IFP,IFN) (dBV)
     -
     - -79.5
     - -81.9
     - -73.0
     - -88.2
     - -77.8

The V_CE row is run at 3.6 V and 125 C on each process corner, so slow_cold and slow_hot
share one result, as do fast_cold and fast_hot. Conversion gain spreads 2.51 dB over the
corners, within the project's goal of 3 dB. Under ten fixed mismatch seeds at tt the gain lies
between 8.50 and 9.41 dB, IIP3 between +10.4 and +13.0 dBm, and IIP3 at CP-CN between +11.5
and +17.4 dBm. A seed whose core IM3 lines stand less than 10 dB over the record's floor gets
no core figure (doc/failures, Simulation set-up failures, A mismatch seed too linear to read
at the quad collectors); none of the ten did in this run.

The stretch row of +9 dBm IIP3 at the IF pins is met at every corner, lowest +9.14 dBm at
slow_cold. The followers run at 1.4 mA for it, since their own IM3 sets the IF pins'
intercept there (+8.84 dBm at slow_cold at 1.25 mA, core extracted, ``signoff sim
signoff/klomixcore.toml twotone --corner tt,slow_hot,slow_cold,fast_hot,fast_cold --samples
0``, 2026-12-25). The target of +10 dBm at CP-CN (stretch row iip3_core) is met at every
corner. The 1 pF and 4 pF rows are there because the followers' own IM3 adds to the core's or
cancels part of it depending on the load (Linearity of the core). The followers' lowest
emitter current over the 2 pF record is 0.87 mA (slow_cold) to 1.41 mA (fast_hot), and
0.70 mA at slow_cold with 4 pF (follower_min_ma of the twotone bench, from the load's current
and a replica of the sinks, since the drawn followers of a side cannot be told apart).

The stability bench also drives the IF pins in common mode, 1 pF from each to ground and
equal test currents into both, in a second AC run after the locked differential one; its
peaking is a figure, not a row.

Negative V_BC figures mean that Q1 and Q4 stay reverse biased over the whole two-tone record.
The row's 0.45 V limit is the V_BC at which the held RF stage's IM3 has risen 1 dB (Linearity
of the core, Q1's V_BC limit).

S11 was also computed with 200 fF across RFIN, standing for a pad and its ESD protection
(s11_pad_worst_db of the s11 bench). It reads -26.6, -25.1, -13.2, -15.0 and -21.8 dB at
the five corners. The pad costs 0.2 dB at slow_hot, the worst corner, and 7.5 dB of the deep
match at tt, so the row keeps 3.2 dB of margin with the pad.

The LO feedthrough at the IF pins lies between -73.0 dBV (slow_hot) and -88.2 dBV (fast_cold)
with nominal devices. Under the ten mismatch seeds at tt it rises to -50.0 to -70.0 dBV: the
devices' mismatch, not the layout, sets it. In the quad's layout each collector couples
within 0.1 % equally to LOBP and LOBN (``make wiring`` on the extracted quad, 2026-12-25).

The noise figure is an estimate from ``.noise`` with the quad held, because ngspice has no
periodic noise analysis and its devices are silent in a transient. It misses the
specification at tt, slow_hot and fast_hot. By the noise bench's split of the output noise
power, 60 to 64 % comes from the RF stage (3 to 7 % from R_Z alone), 23 to 27 % from if_out
(the IF load and followers) and 12 to 13 % from the source. The floor that this topology
reaches, and the six attempts on it, are in doc/failures/noise-figure.rst. The held estimate leaves out the
quad's own switching noise: a review run of the noise bench at 15 DC LO states, weighted by
the LO waveform at the quad bases, added 0.12 dB at tt and 0.17 dB at slow_hot to it, on the
core before its redraw. That run is not a bench of the project and was not repeated, and its
record does not say whether the core was extracted or simulated from its schematic.

Off state
---------

The off-state rows of the table above are read 200 us after EN steps from 1.2 V to 0 V with
the mixer settled on (the powerdown bench, EN through 1 kohm, the LO pins AC-coupled from 50 ohm at 0 V, no RF,
the IF load in place). The same run reads the supply current 5 us after the step at 0.56 to
1.28 uA. The V_CE row of the off state takes only HBTs with V_BE over 0.3 V, at 3.6 V and
125 C on each process corner. The row before EN first rises is the start-up bench's mean over
the 0.5 us before the EN step, about 2 us after VCC comes up with EN low. Held off for 20 ms from a
10 us supply ramp at fast_hot, the mixer draws 0.29 uA throughout (0.31 uA at most after the
first 100 us) with IBRF at 6 uV (``make held-off``, sweeps/off_state/held_off.sp, every block
extracted, 2026-12-25). The off currents include the 0.1 nS from every node to ground that
the benches' rshunt option adds.

Schematic against drawn core
----------------------------

IIP3 in dBm with 2 pF on the IF pins. The schematic column is ``signoff sim
signoff/klomixcore.toml twotone --schematic --corner tt,slow_hot`` and ``--corner
slow_cold,fast_hot,fast_cold`` with ``--samples 0`` (2026-12-25, every block from its
schematic with the route estimates of spice/klomixcore.spice); the extracted column is the
sign-off run above (every block extracted, the same route estimates).

========== =========== =========== ===== =========== ===========
corner     CP-CN, sch. CP-CN, ext. loss  IF, sch.    IF, ext.
========== =========== =========== ===== =========== ===========
tt         +16.92      +16.27      0.65  +11.06      +11.34
slow_hot   +15.01      +12.73      2.29  +13.49      +15.33
slow_cold  +11.55      +11.29      0.25  +8.90       +9.14
fast_hot   (none)      +19.42            +11.82      +12.25
fast_cold  +16.49      +16.32      0.16  +10.49      +10.26
========== =========== =========== ===== =========== ===========

At fast_hot the schematic's IM3 at the collectors stood 9.9 dB over the record's floor, under
the 10 dB that the measure needs, so no core figure was printed there. The drawn blocks cost
under 1 dB of the collectors' intercept at tt, slow_cold and fast_cold and 2.29 dB at
slow_hot, where the RF stage's current is lowest. That is over the 1 dB that the layout
aimed at; the npn13G2 cells' own metal on the emitter nodes accounts for 1.57 dB of it
(Linearity of the core, The emitter nodes' wiring), and it stands among the open items. The
LO route's estimated load moves the slow_hot figure by about 1 dB (doc/failures, Core
intercept with every block extracted). At the IF pins the drawn mixer reads higher than the
schematic at every corner but fast_cold, where it lies 0.23 dB under it; at slow_cold the
schematic itself misses the +9 dBm stretch by 0.10 dB.

Blocks alone
------------

Each drawn block is also signed off on its own (``signoff run signoff/BLOCK.toml``, the same
CI run). The block is simulated from its extracted layout and the rest of the mixer from
schematics, at the three corners of that block's configuration. All five runs pass, DRC and
LVS included.

.. list-table::
   :header-rows: 1

   * - block, figure
     - specification
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - rf_stage, S11 worst 860 to 930 MHz (dB)
     - -10 or less
     - -34.2
     -
     - -13.5
     - -15.1
     -
   * - quad, single-tone conversion gain at -30 dBm (dB)
     - 3 to 10
     - 9.11
     -
     - 7.40
     - 9.87
     -
   * - bias, start-up settling (us)
     - 5 or less
     - 1.10
     - 1.44
     -
     -
     - 0.80
   * - if_out, IF output impedance peaking (dB)
     - 1 or less
     - 0
     -
     - 0
     - 0
     -
   * - if_out, IF common-mode impedance peaking (dB)
     -
     - 0.00
     -
     - 0
     - 0.02
     -
   * - lo_buffer, single-tone conversion gain at -30 dBm (dB)
     - 3 to 10
     - 9.12
     -
     - 7.43
     - 9.88
     -

Model against transistors
-------------------------

The model bench (row model_gain of ``signoff run signoff/klomixcore.toml``, the same CI run)
measures the model's parameters on the transistors at each corner, then runs the
model and the transistors on the same -30 dBm tone. The model's IIP3 and P1dB come from the
same two-tone and single-tone sweeps as the transistor benches, run on the model. The
transistor columns of IIP3, P1dB and S11 repeat the table above.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - conversion gain, one tone at -30 dBm (dB)
     - transistors
     - 9.08
     - 8.99
     - 7.35
     - 9.86
     - 9.13
   * -
     - model
     - 8.95
     - 8.83
     - 7.23
     - 9.73
     - 9.04
   * - gain error, specification 0.5 or less (dB)
     - model
     - 0.13
     - 0.15
     - 0.12
     - 0.13
     - 0.10
   * - IIP3 (dBm)
     - transistors
     - +11.3
     - +9.1
     - +15.3
     - +10.3
     - +12.3
   * -
     - model
     - +8.8
     - +7.5
     - +8.6
     - +12.5
     - +12.0
   * - input P1dB (dBm)
     - transistors
     - +0.4
     - -0.5
     - +0.7
     - +1.3
     - +1.8
   * -
     - model
     - -1.0
     - -2.2
     - -1.1
     - +2.7
     - +2.2
   * - S11, worst 860 to 930 MHz (dB)
     - transistors
     - -34.2
     - -28.6
     - -13.5
     - -15.1
     - -23.3
   * -
     - model
     - -38.8
     - -29.3
     - -13.6
     - -15.1
     - -23.6
   * - conversion gain into 500 ohm and 2 pF (dB)
     - transistors
     - 8.41
     - 8.29
     - 6.42
     - 9.38
     - 8.46
   * -
     - model, error (model_gain_500_db)
     - -0.19
     - -0.21
     - -0.20
     - -0.19
     - -0.16
   * - model's P1dB less the transistors' (model_p1db_error_db, dB)
     - model
     - -1.39
     - -1.69
     - -1.77
     - +1.40
     - +0.41

The model follows the conversion gain within 0.16 dB at every corner on the specified load,
and into 500 ohm and 2 pF it lies 0.16 to 0.21 dB under the transistors, because it drives the
pins through the followers' measured output resistance (44 to 86 ohm differential at 1 MHz).
The transistors' P1dB in the table is the p1db bench's own deck, run by the model bench on
the same blocks. The model places the compression 1.4 to 1.8 dB early at tt, slow_cold and
slow_hot and 0.4 to 1.4 dB late at the fast corners, because one cubic term, its a1 held at
the -30 dBm gain, cannot follow an IF stage that stays flat and then clips (doc/failures,
Model bench, A cubic fitted jointly with the gain). Its IIP3 lies within 2.2 dB of the
transistors' at slow_cold, fast_cold and fast_hot, and 2.6 dB (tt) and 6.7 dB (slow_hot)
below it, and it holds at the 0.4 V peak-to-peak LO drive only (LO amplitude, below). The
model's noise figure lies within 0.02 dB of the transistors' amplifier-mode estimate, since
its noise source is taken from the same ``.noise`` run.

Curves
------

Every curve is drawn by ``make datasheet`` (sweeps/datasheet.py) from the runs it makes with
``signoff sim sweeps/datasheet.toml`` on the extracted core, 2026-12-25. The command of each
run is in build/datasheet/curves.json. The curves and the figures read from them in this
section, and the LO-amplitude sweep below, were made with R_L = 255 ohm, with if_out and
lo_buffer from their schematics, and have not been redrawn since R_L rose to 273 ohm and the
two blocks were drawn. That change raised the gain by 0.58 to 0.59 dB and lowered
the noise figure by 0.09 to 0.11 dB at every corner (Figures by corner above), and moved the
intercepts as the tables above show.

.. image:: curve_compression.png

Single-tone conversion gain and IF output against input power at tt. The levels are those of
the p1db bench run with clip_sweep=1: its own steps up to the bracketed 1 dB point, then 2 dB
steps to +10 dBm, which sign-off does not run. The gain holds within 0.05 dB up to -6 dBm,
rises by 0.10 dB at -2 dBm and crosses 1 dB down at +0.76 dBm. The IF output is highest at
+0.5 dBm in (-7.8 dBm). Past +1 dBm it falls instead of flattening, to -26.7 dBm at +6 dBm
and -30.9 dBm at +8 dBm, and rises again to -21.1 dBm at +10 dBm.

.. image:: curve_intercept.png

Fundamental and IM3 against input power per tone at tt, two tones 900 and 905 MHz. Lines of
slope 1 and 3 fitted from -35 to -25 dBm cross at +10.7 dBm (output +3.2 dBm into 2 kohm),
and the specification's single level of -25 dBm gives +11.7 dBm. The IM3 does not follow
slope 3. Its slope is about 1.9 from -40 to -35 dBm, 2.1 from -35 to -30 dBm, 2.8 to 2.9
from -30 to -15 dBm and 3.4 from -15 to -10 dBm, so the intercept read at one level is
+6.2 dBm at -40 dBm, +9.1 dBm at -35 dBm and +11.3 to +12.9 dBm from -30 to -10 dBm. The
IM3 lines stand at least 17 dB above the record's floor at every level (17.7 dB at -40 dBm).

.. image:: curve_s11.png

S11 against frequency at the five corners, quad held. Worst in band, at 930 MHz every time,
-34.1, -28.6, -13.5, -15.1 and -23.3 dB at tt, slow_cold, slow_hot, fast_cold and fast_hot.

.. image:: curve_noise.png

Amplifier-mode noise figure against frequency, an estimate from ``.noise`` with the quad
held. At 100 MHz it reads 9.25, 8.59, 10.54, 8.51 and 10.20 dB at the five corners. Above
the IF pole the filter attenuates the signal and the estimate rises, a loss that mixing does
not have. It is 1 dB above its 100 MHz value at 300 MHz at slow_hot and at 420 to 730 MHz
at the other corners.

.. image:: curve_lo_amplitude.png

IIP3 against LO amplitude, transistors and model, from ``make sweep-lo`` (see LO amplitude
below).

.. image:: curve_layout.png

The drawn core at one scale (build/gds from ``make layout``, before if_out and lo_buffer were
drawn). Each block's own picture is under Layout.

LO amplitude
------------

Conversion gain and IIP3 against the LO level, two tones of -25 dBm, transistors with the
core extracted and the model beside each point (``make sweep-lo``, 2026-12-25, R_L = 255 ohm,
not rerun since). Every point
and its run are listed in the LO-amplitude sweep document. The level is the peak-to-peak
swing of each LO source, 0.4 V in every other figure here.

================ ======= ======= ======= ======= ======= ======= =======
LO (V pp)        0.1     0.2     0.3     0.4     0.5     0.6     0.8
================ ======= ======= ======= ======= ======= ======= =======
tt gain          8.37    8.49    8.50    8.50    8.50    8.50    8.50
tt IIP3          +9.9    +10.6   +11.0   +11.7   +12.0   +12.1   +12.1
tt model         +9.4    +9.2    +9.2    +9.2    +9.2    +9.2    +9.2
slow_cold gain   8.31    8.39    8.40    8.40    8.40    8.40    8.40
slow_cold IIP3   +7.3    +8.4    +8.9    +9.3    +9.4    +9.4    +9.3
slow_cold model  +8.5    +8.3    +8.3    +8.3    +8.3    +8.3    +8.3
================ ======= ======= ======= ======= ======= ======= =======

Gain is in dB and IIP3 in dBm, and the model rows give the model's IIP3. From 0.2 to 0.8 V
the limiting buffer holds the gain within 0.02 dB, and at 0.1 V it lies 0.13 dB (tt) and
0.09 dB (slow_cold) below its value at 0.4 V. The model's gain lies 0.10 to 0.15 dB below the
transistors' from 0.2 V up and 0.23 to 0.29 dB below at 0.1 V. IIP3 rises from 0.1 V by
2.2 dB at tt, to its highest at 0.6 V, and by 2.1 dB at slow_cold, to its highest at 0.6 V,
and at slow_cold it falls by 0.15 dB from there to 0.8 V. Every point meets the gain and IIP3
rows. At slow_cold the benches' 0.4 V leaves 4.3 dB of IIP3 margin over the specification,
and 0.1 V leaves 2.3 dB. The model holds its only cubic term in the IF stage, so its IIP3
moves by 0.3 dB at most over the sweep. The LO-dependent part of the transistors'
distortion is not in the model, and the model's IIP3 is off by up to 2.9 dB (tt, 0.8 V).
The model's intercept therefore holds at 0.4 V peak-to-peak a pin only, the LO drive at
which its parameters are measured.

Model
-----

model/klomixcore.va describes the mixer from RFIN to IFP and IFN in equations, with the
same ports as the transistor top cell (VCC, GND, EN, RFIN, LOP, LON, IFP, IFN). OpenVAF
compiles it (``make model`` into build/model/, the model bench into its run folder), and
ngspice loads it with ``pre_osdi``.

============================ =====================================================================
part                         equation
============================ =====================================================================
input                        I(RFIN) = V(RFIN) / rin
RF stage                     i_RF = gm (V(RFIN) + e_n), e_n white with density noise_density
LO port                      each pin rlo to vlocm, clo to GND
LO buffer                    v_LO = lo_amplitude tanh(lo_gain V(LOP, LON) / lo_amplitude)
quad                         i_IF = i_RF tanh(v_LO / vsw)
IF load                      v_L = i_IF rl / (1 + s rl C_L), C_L = 1 / (2 pi rl pole)
IF stage                     v_IF = follower_gain (v_L + k3 v_L^3), v_L held at its turning point
outputs                      IFP, IFN = vocm +- v_IF / 2, each through rout
supply                       I(VCC) = idd
enable                       i_RF, the outputs and I(VCC) are scaled by
                             (1 + tanh((V(EN) - 0.6 V) / 50 mV)) / 2
============================ =====================================================================

Every parameter is measured on the transistors at the corner in use, by the decks of
benches/model/, before the model is run. None is taken from the conversion gain that the
model is compared with. The EN threshold and width are fixed values of the model and are not
measured.

============================ =====================================================================
parameter                    simulation
============================ =====================================================================
rin                          .ac with the quad held (0.4 V DC across LOP, LON): real part of
                             the input impedance at 900 MHz
pole, amplifier gain G0      the same .ac: first-order fit to v(IFP, IFN) / v(RFIN) down to
                             3 dB below its 1 MHz value
rl, G_F                      .ac of a current across the quad's collectors, 1 MHz: the load
                             impedance and the followers' gain G_F into the IF load
follower_gain, rout          the same with the IF load taken off: the followers' unloaded gain,
                             and half the impedance across IFP-IFN from a test current there
gm                           G0 / (rl G_F)
vsw                          .ac at 1 MHz with the LO pins 5 mV apart: the gain over the held
                             gain is tanh(v_LOB / vsw), v_LOB from the operating point
noise_density                .noise with the quad held, 95 to 110 MHz: mean input-referred
                             density less the source's own, referred to the pin
vocm, idd                    operating point with the quad held
vlocm, lo_gain, rlo, clo     LO alone: operating point, and .ac at 800 MHz from the pins to the
                             quad bases and into each pin
lo_amplitude                 LO alone, 0.4 V peak-to-peak a pin: half the peak-to-peak base
                             voltage of the quad over two periods (transient)
k3                           amplifier-mode single tone at 100 MHz, -30 to +3 dBm with the quad
                             held: a1 is the -30 dBm gain, a3 is fitted alone to the
                             fundamentals up to the first level 1 dB compressed, then
                             k3 = a3 G_F^2 / a1^3
============================ =====================================================================

Parameters by corner, from the model bench of the same sign-off run (every block extracted).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - rin (ohm)
     - 51.2
     - 46.7
     - 76.6
     - 35.1
     - 57.1
   * - gm (mS)
     - 9.63
     - 10.55
     - 6.38
     - 14.04
     - 8.63
   * - rl (ohm)
     - 543
     - 490
     - 806
     - 372
     - 612
   * - follower_gain, unloaded
     - 1.001
     - 1.001
     - 1.001
     - 1.002
     - 1.002
   * - G_F, followers into 2 kohm and 2 pF
     - 0.972
     - 0.971
     - 0.961
     - 0.981
     - 0.973
   * - rout (ohm)
     - 30.5
     - 31.3
     - 43.2
     - 22.1
     - 30.9
   * - pole (MHz)
     - 182
     - 183
     - 111
     - 297
     - 179
   * - k3 (1/V^2)
     - -0.202
     - -0.304
     - -0.211
     - -0.108
     - -0.086
   * - vsw (mV)
     - 65.3
     - 54.0
     - 83.8
     - 52.1
     - 83.7
   * - lo_gain
     - 1.57
     - 1.35
     - 1.62
     - 1.55
     - 1.81
   * - lo_amplitude (V)
     - 0.180
     - 0.140
     - 0.228
     - 0.155
     - 0.252
   * - rlo (kohm)
     - 4.82
     - 4.50
     - 5.92
     - 3.58
     - 5.26
   * - clo (fF)
     - 87.3
     - 87.9
     - 88.3
     - 86.6
     - 86.5
   * - vlocm (V)
     - 2.28
     - 2.15
     - 1.70
     - 3.03
     - 2.62
   * - vocm (V)
     - 1.91
     - 1.61
     - 1.62
     - 2.51
     - 2.50
   * - idd, quad held (mA)
     - 5.54
     - 4.63
     - 4.82
     - 6.72
     - 6.93
   * - noise_density (nV/rtHz)
     - 1.22
     - 1.07
     - 1.72
     - 0.90
     - 1.45

vsw lies 22 to 34 % above 2 V_T (40, 52 and 69 mV at -40, 27 and 125 C), the width of an
ideal pair. The difference was not traced to its parts. The LO buffer's small-signal gain
from the pins to the quad bases is 1.3 to 1.8 at 800 MHz, and it limits at lo_amplitude, 2.6
to 3.0 times vsw, where tanh(lo_amplitude / vsw) is within 1.2 % of 1 at every corner. The
drawn buffer's pins carry 87 fF each (clo), about 29 fF more than its schematic's, which is
its extracted wiring and the pins' routes inside the cell. The pole, measured with the
2 kohm and 2 pF load in place, is lowest where rl is highest, at 111 MHz at slow_hot, close
to the 100 MHz IF. rout is half the followers' differential output impedance at 1 MHz with
the load taken off.

The model leaves out what its bench does not measure: the output impedance's frequency
dependence (rout is the 1 MHz value), LO feedthrough and the LO's own harmonics at the
output, the dependence of its intercept on the LO level, the RF stage's own distortion, and
any dependence on VCC or temperature other than through the corner's parameters.

Design figures
--------------

Transistors, every block extracted, from the project's own printed figures of the same sign-off run
(``signoff run signoff/klomixcore.toml``, the CI run of 2026-12-26): iz_ua and lob_hold_v of the s11 bench,
vce_peak_v, follower_min_ma, quad_iop_min_ma, quad_ion_min_ma and vce_peak_q4_v of the
twotone bench, the same emitter currents, vce_peak_q4_v, quad_vce_min_v and rf_vce_min_v of
the p1db bench, nf_900mhz_db of the noise bench and vce_max_cold_v of the op bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - I_Z, Q1 collector current (uA)
     - 635
     - 538
     - 544
     - 736
     - 773
   * - LO swing held, v(LOBP,LOBN) (V)
     - 0.18
     - 0.13
     - 0.23
     - 0.15
     - 0.25
   * - highest transient V_CE, two tones (V)
     - 1.22
     - 1.16
     - 1.24
     - 1.34
     - 1.41
   * - lowest follower current, two tones (mA)
     - 1.09
     - 0.87
     - 1.06
     - 1.20
     - 1.41
   * - lowest quad emitter current of a side, two tones (mA)
     - 0.20
     - 0.14
     - 0.15
     - 0.24
     - 0.30
   * - Q4's highest V_CE, two tones (V)
     - 0.85
     - 0.58
     - 0.58
     - 1.34
     - 1.30
   * - lowest quad V_CE at -6 dBm (V)
     - 0.47
     - 0.45
     - 0.45
     - 0.64
     - 0.62
   * - NF at 900 MHz, amplifier mode (dB)
     - 12.11
     - 11.87
     - 15.84
     - 9.79
     - 12.73

At 3.6 V and -40 C the highest static V_CE is 1.302 to 1.308 V. At -6 dBm the RF stage's
lowest V_CE (Q1 and Q4) is 0.74, 0.48, 0.45, 1.25 and 1.17 V at the five corners, and each
quad side's emitter current falls to within 35 uA of zero once a cycle, the class-AB input
stage cutting one side off, while Q4's V_CE peaks at 0.60 to 1.35 V. The followers' current
is their emitter current, the load's current plus the sinks' (a replica sink unit in the
bench). The quad's emitter
currents are read through the 5.0 and 5.4 ohm stub resistances that spice/klomixcore.spice
gives the IOP and ION routes. The quad's
lowest V_CE is the own row quad_headroom, 0.3 V or more, met at every corner. The NF at
900 MHz equals the noise curve's value there, well above the IF pole.

Layout
------

rf_stage lies in two rows facing a channel that holds the quad. The ten Q1 units sit in the
middle of the upper row and send IOP down into the channel on one Metal3 bus; the ten Q4
units sit in the middle of the lower row and send ION up on another, so the two emitter
nodes never run side by side. The Q2/Q3 mirror fills both rows' flanks in common centroid,
with tied dummies at the row ends. The quad is a 4 x 4 array with one emitter net a column
(IOP on the outer two, ION on the inner two) on Metal4, crossing the Metal3 collector and base
tracks at right angles, strapped above (IOP) and below (ION) where rf_stage's buses meet it.
The IOP and ION routes between the two cells are short stubs, estimated in
spice/klomixcore.spice as 0.2 and 0.3 fF from the distance between the quad's straps and
rf_stage's buses (2.1 and 3.9 um of 0.4 um Metal3, 0.067 fF/um with the kit's extraction
coefficients) and one via stack each, and as 5.0 and 5.4 ohm from the same Metal3 (0.088
ohm/sq) and two 9 ohm Via3 cuts in parallel. A grounded Metal3 strip over each of the quad's
tie columns stands between the array and the spines, so that each collector couples as much
to LOBP as to LOBN: 0.2002 and 0.2000 fF for CP, 0.1900 and 0.1899 fF for CN, against 0.209
and 0.202 fF before it (layout/wiring.py on the extracted quad from ``signoff extract``,
2026-12-25; ``make wiring`` holds them within 2 % of each other).

if_out mirrors its two R_L resistors, C_IF and the two common-mode capacitors about the axis
between CP and CN, which enter on Metal4 at the middle of its lower edge. The followers lie in
one row, D PNPNNPNP D, and the sinks in another, D (PN) x 14, the reference, (NP) x 14 D, so
that each side's units share one centroid, with tied dummies at the row ends; IFP and IFN
leave on Metal5 at its upper edge. lo_buffer takes LOP and LON on its left edge and gives
LOBP and LOBN on its right, the edge that faces the quad's LO spines. Its limiting pair is one
unit a side, mirrored about the row's centre between two tied dummies: a cross-quad of two
units a side would halve their current density and double the capacitance on LOBP and LOBN,
which slows the edges that set the core's intercept. The tail units, the level-shift sinks
and the reference share one centroid in one row with tied dummies at its ends, and each
resistor pair is drawn interdigitated in equal segments. The bias cell's mirror row now has
an IBRF unit between its two reference units, so that IBRF, IBLO and IBIF all share the
reference's centroid (IBRF was 4.41 um off it), and its eight PTAT segments have a tied dummy
segment at each end. The switch that holds IBRF at ground with EN low sits in its NMOS row,
and the inverter that drives it at the end of its PMOS strip, on a Metal3 track of their own.
Every block passes layout/latchup.py, which counts a tie only when its
Metal1 reaches the GND net.

Each block drawn alone (``make pictures``, layout/render.py, from build/gds of ``make
layout``), and a close-up of rf_stage's left unit group beside the Q1 and Q4 units:

.. image:: layout_rf_stage.png

.. image:: layout_rf_stage_units.png

.. image:: layout_quad.png

.. image:: layout_if_out.png

.. image:: layout_lo_buffer.png

.. image:: layout_bias.png

Wiring of the emitter nodes, ``make wiring`` (layout/wiring.py on the cells that ``signoff
extract`` draws out of the layout, capacitance only), 2026-12-25:

========= ============= ============= ============== ===========
net       rf_stage (fF) quad (fF)     route (fF)     total (fF)
========= ============= ============= ============== ===========
IOP       8.29          10.34         0.2 (est.)     18.82
ION       8.33          8.48          0.3 (est.)     17.11
========= ============= ============= ============== ===========

Of these, 5.93 and 5.73 fF (rf_stage) and 5.74 and 3.99 fF (quad) go to ground, 2.36 fF
from ION to C3 in rf_stage, and 0.64 fF between IOP and ION, all in the quad. Each of the
quad's collectors couples 0.92 to 0.95 fF to each emitter node. The layout's budget is
37 fF a node (14 fF the target), under 7 fF IOP-ION and under 1 fF a collector-emitter
pair: all but the 14 fF target are met. About 9 fF a node is the npn13G2 cells' own metal,
which no drawing of the wiring removes (Linearity of the core, The emitter nodes' wiring).

Area
----

Every block is drawn. The drawn column is each block's area from LVS (``CELL.area_um2`` of
``signoff run signoff/BLOCK.toml``, the CI run of 2026-12-26). The devices column is the sum of
each block's device footprints (``make area``, layout/estimate.py, which adds the kit's heads
and enclosures to each device and no wiring or spacing), so the ratio of the two shows what
wiring, spacing, dummies and ties added.

============ ============== ============= ===============
block        devices (um2)  drawn (um2)   outline (um)
============ ============== ============= ===============
rf_stage     30437          55435         384 x 144
quad         762            1200          36 x 34
bias         2131           6640          132 x 50
if_out       3953           13546         163 x 83
lo_buffer    2279           7568          81 x 94
total        39562          84388
============ ============== ============= ===============

The RF stage's six decoupling capacitors (40 pF) hold 26,600 um2 of MIM in it; its two rows
around the quad's channel cost 12,900 um2 over the one-row form that it replaced. if_out's
width is set by its two R_L resistors, which lie end to end (77 um each), and lo_buffer leaves
room beside its coupling capacitors. The routes between the blocks and the pads are not in
the total.
