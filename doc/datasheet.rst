klomixcore datasheet
====================

klomixcore is a double-balanced active receive mixer for 860 to 930 MHz on IHP SG13G2. A
tee-padded micromixer input stage (R_Z = R_P = 20 ohm, I_Z = 650 uA at 27 C) feeds a
four-HBT switching quad, whose collectors share a resistive load (R_L = 255 ohm under
R_CM = 69 ohm) with a 1.53 pF IF filter, which puts the differential pole near 190 MHz.
Emitter followers of 1.25 mA drive the IF pins. A delta-V_BE PTAT cell with start-up and
enable biases every block, and a limiting buffer with an open-loop common-mode law drives the
quad from 173 ohm with a PTAT swing of about +-90 mV a side at 27 C. With EN low every block
is off, the LO buffer's divider through a switch under its diode stack.

Each figure below names its source. Transistor figures come from the whole mixer in
ngspice 45 with the kit's models, with the core (rf_stage, quad and bias) simulated from its
extracted layout (wiring capacitance, no wire resistance) and if_out and lo_buffer from
their schematics with estimated wire loads. signoff's own tables call such a mixed netlist
"schematic". Model figures come from the Verilog-A model (model/klomixcore.va) with the
parameters that the model bench measured on those transistors at the same corner.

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

Transistors, core extracted: ``signoff run signoff/klomixcore.toml`` (the CI run of
2026-12-24), each row from the bench named in the architecture's bench table. IIP3 is read at
the IF pins unless the row names the quad collectors (CP-CN).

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
     - -34.1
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
     - 8.45
     - 8.35
     - 6.69
     - 9.24
     - 8.50
   * - IIP3 (dBm)
     - +5 or more
     - +12.8
     - +9.3
     - +10.0
     - +11.8
     - +17.9
   * - IIP3, 1 pF load (dBm)
     - +5 or more (own row)
     - +11.4
     - +9.1
     - +9.1
     - +13.4
     - +13.4
   * - IIP3, 4 pF load (dBm)
     - +5 or more (own row)
     - +8.1
     - +6.6
     - +8.7
     - +6.1
     - +9.2
   * - IIP3 at the quad collectors, CP-CN (dBm)
     - +10 or more (target)
     - +10.8
     - +9.0
     - +8.2
     - +13.4
     - +11.8
   * - input P1dB (dBm)
     - -6 or more
     - +0.8
     - -0.1
     - +1.0
     - +1.6
     - +2.2
   * - amplifier-mode NF, estimate (dB)
     - 9 or less
     - 9.27
     - 8.61
     - 10.58
     - 8.51
     - 10.22
   * - supply current, LO running (mA)
     - 6 or less at tt
     - 5.24
     - 4.40
     - 4.56
     - 6.38
     - 6.56
   * - start-up settling (us)
     - 5 or less
     - 1.10
     - 1.44
     - 1.30
     - 0.88
     - 0.80
   * - IF output impedance peaking (dB)
     - 1 or less
     - 0
     - 0
     - 0
     - 0
     - 0
   * - highest static HBT V_CE at 3.6 V, 125 C (V)
     - 1.5 or less
     - 1.379
     - 1.388
     - 1.388
     - 1.373
     - 1.373
   * - highest V_BC of Q1 and Q4, two tones (V)
     - 0.45 or less (own row)
     - +0.02
     - +0.34
     - +0.22
     - -0.42
     - -0.51
   * - supply current, EN low (uA)
     - 10 or less (own row)
     - 1.22
     - 0.07
     - 1.68
     - 1.51
     - 2.43

The V_CE row is run at 3.6 V and 125 C on each process corner, so slow_cold and slow_hot
share one result, as do fast_cold and fast_hot. Conversion gain spreads 2.55 dB over the
corners, within the project's goal of 3 dB. Under ten fixed mismatch seeds at tt the gain lies
between 8.00 and 8.74 dB, IIP3 between +10.3 and +17.8 dBm and IIP3 at CP-CN between +9.9 and
+11.5 dBm. The off current is the mean over the 0.5 us before EN rises.

The stretch row of +9 dBm IIP3 at the IF pins is met at every corner. The target of +10 dBm
at CP-CN (stretch row iip3_core) is met at tt, fast_cold and fast_hot and missed at slow_cold
and slow_hot, and it stands among the open items. The 1 pF and 4 pF rows are there because
the followers' own IM3 adds to the core's or cancels part of it depending on the load
(Linearity of the core).

Negative V_BC figures mean that Q1 and Q4 stay reverse biased over the whole two-tone record.
The row's 0.45 V limit is the V_BC at which the held RF stage's IM3 has risen 1 dB (Linearity
of the core, Q1's V_BC limit).

S11 was also computed with 200 fF across RFIN, standing for a pad and its ESD protection
(s11_pad_worst_db of the s11 bench). It reads -26.6, -25.1, -13.2, -15.0 and -21.8 dB at
the five corners. The pad costs 0.2 dB at slow_hot, the worst corner, and 7.5 dB of the deep
match at tt, so the row keeps 3.2 dB of margin with the pad.

The drawn core costs intercept at the quad collectors. From the schematic (``signoff sim
signoff/klomixcore.toml twotone --schematic --corner tt,slow_hot,slow_cold`` on this circuit,
Linearity of the core, What remains) IIP3 at CP-CN is +16.7, +12.6 and +11.6 dBm at tt,
slow_hot and slow_cold, against +10.8, +8.2 and +9.0 dBm with the core extracted. At the IF
pins the same run gives +11.3, +14.8 and +9.2 dBm, against +12.8, +10.0 and +9.3 dBm
extracted, so there the layout's cost shows at slow_hot alone.

The noise figure is an estimate from ``.noise`` with the quad held, because ngspice has no
periodic noise analysis and its devices are silent in a transient. It misses the
specification at tt, slow_hot and fast_hot. By the noise bench's split of the output noise
power, 58 to 63 % comes from the RF stage (3 to 7 % from R_Z alone), 25 to 29 % from if_out
(the IF load and followers) and 11 to 13 % from the source.

Blocks alone
------------

Each drawn block is also signed off on its own (``signoff run signoff/BLOCK.toml``,
2026-12-24). The block is simulated from its extracted layout and the rest of the mixer from
schematics, at the three corners of that block's configuration. All three runs pass, DRC and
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
     - -34.1
     -
     - -13.5
     - -15.1
     -
   * - quad, single-tone conversion gain at -30 dBm (dB)
     - 3 to 10
     - 8.47
     -
     - 6.72
     - 9.25
     -
   * - bias, start-up settling (us)
     - 5 or less
     - 1.09
     - 1.43
     -
     -
     - 0.80

Model against transistors
-------------------------

The model bench (row model_gain of ``signoff run signoff/klomixcore.toml``, the CI run of
2026-12-24) measures the model's parameters on the transistors at each corner, then runs the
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
     - 8.45
     - 8.36
     - 6.69
     - 9.25
     - 8.50
   * -
     - model
     - 8.36
     - 8.23
     - 6.68
     - 9.11
     - 8.44
   * - gain error, specification 0.5 or less (dB)
     - model
     - 0.09
     - 0.13
     - 0.02
     - 0.13
     - 0.06
   * - IIP3 (dBm)
     - transistors
     - +12.8
     - +9.3
     - +10.0
     - +11.8
     - +17.9
   * -
     - model
     - +9.0
     - +8.1
     - +8.6
     - +11.9
     - +11.2
   * - input P1dB (dBm)
     - transistors
     - +0.8
     - -0.1
     - +1.0
     - +1.6
     - +2.2
   * -
     - model
     - -0.8
     - -1.6
     - -1.1
     - +2.2
     - +1.4
   * - S11, worst 860 to 930 MHz (dB)
     - transistors
     - -34.1
     - -28.6
     - -13.5
     - -15.1
     - -23.3
   * -
     - model
     - -38.6
     - -29.4
     - -13.5
     - -15.2
     - -23.5

The model follows the conversion gain within 0.13 dB at every corner. It places the
compression 0.8 to 2.1 dB early at four corners and 0.6 dB late at fast_cold, because it fits
one cubic term to a clipping IF stage. Its IIP3 lies within 1.4 dB of the transistors' at
slow_cold, slow_hot and fast_cold, and 3.8 dB (tt) and 6.8 dB (fast_hot) below it. The
model's noise figure lies within 0.03 dB of the transistors' amplifier-mode estimate, since
its noise source is taken from the same ``.noise`` run.

Curves
------

Every curve is drawn by ``make datasheet`` (sweeps/datasheet.py) from the runs it makes with
``signoff sim sweeps/datasheet.toml`` on the extracted core, 2026-12-24. The command of each
run is in build/datasheet/curves.json.

.. image:: curve_compression.png

Single-tone conversion gain and IF output against input power at tt. The levels are those of
the p1db bench run with clip_sweep=1: its own steps up to the bracketed 1 dB point, then 2 dB
steps to +10 dBm, which sign-off does not run. The gain holds within 0.05 dB up to -2 dBm and crosses 1 dB down at
+0.78 dBm. The IF output is highest at +0.5 dBm in (-7.9 dBm). Past +1 dBm it falls instead of
flattening, to -26.8 dBm at +6 dBm and -31.6 dBm at +8 dBm, and rises again to -23.3 dBm at
+10 dBm.

.. image:: curve_intercept.png

Fundamental and IM3 against input power per tone at tt, two tones 900 and 905 MHz. Lines of
slope 1 and 3 fitted from -35 to -25 dBm cross at +11.7 dBm (output +4.1 dBm into 2 kohm),
and the specification's single level of -25 dBm gives +12.8 dBm. The IM3 does not follow
slope 3. Its slope is about 1.8 from -40 to -30 dBm, 2.6 to 2.9 from -30 to -15 dBm and 3.5
from -15 to -10 dBm, so the intercept read at one level is +6.7 dBm at -40 dBm, +9.8 dBm at
-35 dBm and +12.5 to +14.6 dBm from -30 to -10 dBm. The IM3 lines stand at least 19 dB above
the record's floor at every level.

.. image:: curve_s11.png

S11 against frequency at the five corners, quad held. Worst in band, at 930 MHz every time,
-34.1, -28.6, -13.5, -15.1 and -23.3 dB at tt, slow_cold, slow_hot, fast_cold and fast_hot.

.. image:: curve_noise.png

Amplifier-mode noise figure against frequency, an estimate from ``.noise`` with the quad
held. At 100 MHz it reads 9.26, 8.60, 10.55, 8.51 and 10.21 dB at the five corners. Above
the IF pole the filter attenuates the signal and the estimate rises, a loss that mixing does
not have. It is 1 dB above its 100 MHz value at 290 MHz at slow_hot and at 410 to 710 MHz
at the other corners.

.. image:: curve_lo_amplitude.png

IIP3 against LO amplitude, transistors and model, from ``make sweep-lo`` (see LO amplitude
below).

.. image:: curve_layout.png

The drawn core at one scale (build/gds from ``make layout``).

LO amplitude
------------

Conversion gain and IIP3 against the LO level, two tones of -25 dBm, transistors with the
core extracted and the model beside each point (``make sweep-lo``, 2026-12-24). Every point
and its run are listed in the LO-amplitude sweep document. The level is the peak-to-peak
swing of each LO source, 0.4 V in every other figure here.

================ ======= ======= ======= ======= ======= ======= =======
LO (V pp)        0.1     0.2     0.3     0.4     0.5     0.6     0.8
================ ======= ======= ======= ======= ======= ======= =======
tt gain          8.32    8.44    8.44    8.45    8.45    8.45    8.45
tt IIP3          +8.8    +11.7   +12.4   +12.8   +13.0   +13.1   +12.8
tt model         +9.2    +9.0    +9.0    +9.0    +9.0    +9.0    +9.0
slow_cold gain   8.26    8.34    8.35    8.35    8.35    8.36    8.36
slow_cold IIP3   +6.5    +8.8    +9.2    +9.3    +9.4    +9.3    +9.2
slow_cold model  +8.3    +8.1    +8.1    +8.1    +8.1    +8.1    +8.1
================ ======= ======= ======= ======= ======= ======= =======

Gain is in dB and IIP3 in dBm, and the model rows give the model's IIP3. From 0.2 to 0.8 V
the limiting buffer holds the gain within 0.02 dB, and at 0.1 V it lies 0.13 dB (tt) and
0.09 dB (slow_cold) below its value at 0.4 V. The model's gain lies 0.09 to 0.13 dB below the
transistors' from 0.2 V up and 0.21 to 0.27 dB below at 0.1 V. IIP3 rises from 0.1 V by
4.4 dB at tt, to its highest at 0.6 V, and by 2.9 dB at slow_cold, to its highest at 0.5 V,
and it falls by 0.3 and 0.2 dB from there to 0.8 V. Every point meets the gain and IIP3 rows.
At slow_cold the benches' 0.4 V leaves 4.3 dB of IIP3 margin over the specification, and
0.1 V leaves 1.5 dB. The model holds its only cubic term in the IF stage, so its IIP3 moves by
0.3 dB at most over the sweep. The LO-dependent part of the transistors' distortion is not in
the model, and the model's IIP3 is off by up to 4.1 dB (tt, 0.6 V).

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
outputs                      IFP, IFN = vocm +- v_IF / 2 through 1 ohm
supply                       I(VCC) = idd
enable                       i_RF, the outputs and I(VCC) are scaled by
                             (1 + tanh((V(EN) - 0.6 V) / 50 mV)) / 2
============================ =====================================================================

Every parameter is measured on the transistors at the corner in use, by the decks of
benches/model/, before the model is run. None is taken from the conversion gain that the
model is compared with. The EN threshold and width and the 1 ohm output resistance are fixed
values of the model and are not measured.

============================ =====================================================================
parameter                    simulation
============================ =====================================================================
rin                          .ac with the quad held (0.4 V DC across LOP, LON): real part of
                             the input impedance at 900 MHz
pole, amplifier gain G0      the same .ac: first-order fit to v(IFP, IFN) / v(RFIN) down to
                             3 dB below its 1 MHz value
rl, follower_gain            .ac of a current across the quad's collectors, 1 MHz: the load
                             impedance and the followers' gain
gm                           G0 / (rl follower_gain)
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
                             held: a1 and a3 fitted to the fundamentals up to the first level
                             1 dB compressed, then k3 = a3 follower_gain^2 / a1^3
============================ =====================================================================

Parameters by corner, from the model bench of the same CI run (core extracted). The model
stage of ``make sweep-lo`` (2026-12-24) measured the same values at tt and slow_cold.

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
     - 14.03
     - 8.63
   * - rl (ohm)
     - 507
     - 458
     - 753
     - 347
     - 572
   * - follower_gain
     - 0.970
     - 0.969
     - 0.958
     - 0.979
     - 0.970
   * - pole (MHz)
     - 182
     - 183
     - 111
     - 298
     - 179
   * - k3 (1/V^2)
     - -0.220
     - -0.305
     - -0.241
     - -0.142
     - -0.118
   * - vsw (mV)
     - 65.3
     - 54.0
     - 83.8
     - 52.1
     - 83.7
   * - lo_gain
     - 1.71
     - 1.47
     - 1.77
     - 1.67
     - 1.96
   * - lo_amplitude (V)
     - 0.180
     - 0.136
     - 0.231
     - 0.146
     - 0.249
   * - rlo (kohm)
     - 5.29
     - 4.89
     - 6.74
     - 3.83
     - 5.87
   * - clo (fF)
     - 58.3
     - 58.3
     - 59.5
     - 57.4
     - 58.1
   * - vlocm (V)
     - 2.28
     - 2.14
     - 1.70
     - 3.04
     - 2.62
   * - vocm (V)
     - 1.92
     - 1.62
     - 1.64
     - 2.52
     - 2.52
   * - idd, quad held (mA)
     - 5.22
     - 4.36
     - 4.54
     - 6.34
     - 6.54
   * - noise_density (nV/rtHz)
     - 1.23
     - 1.08
     - 1.74
     - 0.91
     - 1.47

vsw lies 22 to 34 % above 2 V_T (40, 52 and 69 mV at -40, 27 and 125 C), the width of an
ideal pair. The difference was not traced to its parts. The LO buffer's small-signal gain
from the pins to the quad bases is 1.5 to 2.0 at 800 MHz, and it limits at lo_amplitude, 2.5
to 3.0 times vsw, where tanh(lo_amplitude / vsw) is within 1.3 % of 1 at every corner. The
pole, measured with the 2 kohm and 2 pF load in place, is lowest where rl is highest, at
111 MHz at slow_hot, close to the 100 MHz IF.

The model leaves out what its bench does not measure: the IF stage's output impedance (the
measured gain includes the 2 kohm and 2 pF load), LO feedthrough and the LO's own
harmonics at the output, the RF stage's own distortion, and any dependence on VCC or
temperature other than through the corner's parameters.

Design figures
--------------

Transistors, core extracted, from the project's own printed figures of the same CI run
(``signoff run signoff/klomixcore.toml``, 2026-12-24): iz_ua and lob_hold_v of the s11 bench,
vce_peak_v and follower_min_ma of the twotone bench, quad_vce_min_v and rf_vce_min_v of the
p1db bench, nf_900mhz_db of the noise bench and vce_max_cold_v of the op bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - I_Z, Q1 collector current (uA)
     - 634
     - 537
     - 544
     - 735
     - 772
   * - LO swing held, v(LOBP,LOBN) (V)
     - 0.18
     - 0.14
     - 0.23
     - 0.15
     - 0.25
   * - highest transient V_CE, two tones (V)
     - 1.24
     - 1.18
     - 1.26
     - 1.33
     - 1.43
   * - lowest follower current, two tones (mA)
     - 0.97
     - 0.77
     - 0.94
     - 1.05
     - 1.25
   * - lowest quad V_CE at -6 dBm (V)
     - 0.52
     - 0.50
     - 0.50
     - 0.68
     - 0.67
   * - NF at 900 MHz, amplifier mode (dB)
     - 12.53
     - 12.30
     - 16.44
     - 10.06
     - 13.14

At 3.6 V and -40 C the highest static V_CE is 1.305 to 1.313 V. At -6 dBm the RF stage's
lowest V_CE (Q1 and Q4) is 0.75, 0.49, 0.45, 1.26 and 1.18 V at the five corners. The quad's
lowest V_CE is the own row quad_headroom, 0.3 V or more, met at every corner. The NF at
900 MHz equals the noise curve's value there, well above the IF pole.

Area
----

Drawn blocks, from LVS (``CELL.area_um2`` of ``signoff run signoff/BLOCK.toml``, 2026-12-24).
if_out and lo_buffer are not drawn: their rows are estimates from their schematics, the sum
of their devices' footprints (``make area``, layout/estimate.py, which adds the kit's heads
and enclosures to each device and no wiring or spacing). The same sum for the drawn blocks
shows what wiring and spacing added there, a factor of 1.40 to 3.34, and the estimated
outlines of if_out and lo_buffer use that range.

============ ============== ================== ==========================================
block        devices (um2)  drawn (um2)        outline
============ ============== ================== ==========================================
rf_stage     30437          42506              356 x 119 um, from LVS
quad         762            1115               30 x 37 um, from LVS
bias         1920           6416               130 x 50 um, from LVS
if_out       3714           5200 to 12400      estimate, not drawn
lo_buffer    2148           3000 to 7200       estimate, not drawn
============ ============== ================== ==========================================

The RF stage's six decoupling capacitors (40 pF) take about 27,600 um2 of it. The five
blocks come to an estimated 58,000 to 70,000 um2 before the routes between them and the
pads.
