klomixcore datasheet
====================

klomixcore is a double-balanced active receive mixer for 860 to 930 MHz on IHP SG13G2. A
tee-padded micromixer input stage (R_Z = R_P = 20 ohm, I_Z = 650 uA at 27 C) feeds a
four-HBT switching quad, whose collectors share a resistive load (R_L = 255 ohm under
R_CM = 69 ohm) with a 0.98 pF IF filter. Emitter followers of 1.25 mA drive the IF pins. A
delta-V_BE PTAT cell with start-up and enable biases every block, and a limiting buffer with
an open-loop common-mode law drives the quad with a PTAT swing of about +-150 mV a side at
27 C. With EN low every block is off, the LO buffer's divider through a switch under its
diode stack.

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
pin with 60 ps edges, from 50 ohm through 2 pF. IF load 2 kohm in parallel with 2 pF. EN at
1.2 V. Amplifier mode holds the quad with 0.4 V DC across LOP and LON.

Figures by corner
-----------------

Transistors, core extracted: ``signoff run signoff/klomixcore.toml`` (the sign-off run of
CI, 2026-12-24), each row from the bench named in the architecture's bench table.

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
     - -23.4
   * - R_in at 900 MHz (ohm)
     -
     - 51.2
     - 46.7
     - 76.6
     - 35.1
     - 57.0
   * - conversion gain, two tones (dB)
     - 3 to 10
     - 9.05
     - 8.96
     - 7.91
     - 9.51
     - 9.13
   * - IIP3 (dBm)
     - +5 or more
     - +10.1
     - +8.2
     - +6.1
     - +12.1
     - +11.0
   * - input P1dB (dBm)
     - -6 or more
     - +0.9
     - +0.3
     - +0.5
     - +2.2
     - +2.3
   * - amplifier-mode NF, estimate (dB)
     - 9 or less
     - 9.21
     - 8.54
     - 10.45
     - 8.49
     - 10.17
   * - supply current, LO running (mA)
     - 6 or less at tt
     - 5.25
     - 4.40
     - 4.56
     - 6.38
     - 6.57
   * - start-up settling (us)
     - 5 or less
     - 1.10
     - 1.44
     - 1.30
     - 0.87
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
   * - supply current, EN low (uA)
     - 10 or less (own row)
     - 1.22
     - 0.07
     - 1.68
     - 1.51
     - 2.43

The V_CE row is run at 3.6 V and 125 C on each process corner, so slow_cold and slow_hot
share one result, as do fast_cold and fast_hot. Conversion gain spreads 1.61 dB over the
corners. Under ten fixed mismatch seeds at tt the gain lies between 8.63 and 9.34 dB and IIP3
between +9.1 and +10.7 dBm. The off current is the mean over the 0.5 us before EN rises.

S11 was also computed with 200 fF across RFIN, standing for a pad and its ESD protection
(s11_pad_worst_db of the s11 bench). It reads -26.6, -25.1, -13.2, -15.0 and -21.9 dB at
the five corners: the pad costs 0.2 dB at slow_hot, the worst corner, and 7.5 dB of the
deep match at tt, so the row keeps 3.2 dB of margin with the pad.

The layout costs intercept at the slow corners. On the schematic IIP3 is +10.1 dBm at
slow_hot and +9.9 dBm at slow_cold; extracted it is +6.1 and +8.2 dBm. At slow_hot, with
one block extracted at a time, the quad alone gives +6.9 dBm and the RF stage alone
+8.3 dBm, and the extracted quad without the capacitance of its LO lines gives +8.8 dBm
(twotone bench, ``signoff sim`` runs outside the sign-off configuration), so the load on
the LO lines is the largest single part of the quad's share of the loss.

The noise figure is an estimate from ``.noise`` with the quad held, because ngspice has no
periodic noise analysis and its devices are silent in a transient. It misses the
specification at tt, slow_hot and fast_hot. About 60 to 63 % of the output noise comes from the
RF stage (mostly the mirror Q2, Q3 and their emitter legs), 25 to 28 % from the IF load and
followers and 12 % from the source.

Model against transistors
-------------------------

The model bench (``signoff run signoff/klomixcore.toml``, row model_gain, and ``make model``,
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
     - 9.06
     - 8.97
     - 7.92
     - 9.52
     - 9.13
   * -
     - model
     - 9.03
     - 8.94
     - 7.95
     - 9.44
     - 9.11
   * - gain error, specification 0.5 or less (dB)
     - model
     - 0.03
     - 0.03
     - 0.04
     - 0.08
     - 0.02
   * - IIP3 (dBm)
     - transistors
     - +10.1
     - +8.2
     - +6.1
     - +12.1
     - +11.0
   * -
     - model
     - +9.3
     - +8.3
     - +8.5
     - +10.5
     - +11.1
   * - input P1dB (dBm)
     - transistors
     - +0.9
     - +0.3
     - +0.5
     - +2.2
     - +2.3
   * -
     - model
     - -0.3
     - -1.4
     - -1.3
     - +0.8
     - +1.5
   * - S11, worst 860 to 930 MHz (dB)
     - transistors
     - -34.1
     - -28.6
     - -13.5
     - -15.1
     - -23.4
   * -
     - model
     - -38.7
     - -29.4
     - -13.6
     - -15.1
     - -23.7

The model follows the conversion gain within 0.08 dB at every corner. It places the
compression 0.8 to 1.8 dB early, because it fits one cubic term to a clipping IF stage, and
its IIP3 lies within 1.6 dB of the transistors' except at slow_hot, where the transistors'
intercept is 2.4 dB lower. The model's noise figure equals the transistors' amplifier-mode
estimate by construction, since its noise source is taken from the same ``.noise`` run.

Curves
------

Every curve is drawn by ``make datasheet`` (sweeps/datasheet.py) from the runs it makes with
``signoff sim sweeps/datasheet.toml`` on the extracted core, 2026-12-24. The command of each
run is in build/datasheet/curves.json.

.. image:: curve_compression.png

Single-tone conversion gain and IF output against input power at tt (the p1db bench's own
levels). The gain holds within 0.02 dB up to -2 dBm and crosses 1 dB down at +0.93 dBm. Past
+4 dBm the IF output falls instead of flattening: -22.9 dBm at +6 dBm, with the gain near
-22 dB from +8 dBm.

.. image:: curve_intercept.png

Fundamental and IM3 against input power per tone at tt, two tones 900 and 905 MHz. Lines of
slope 1 and 3 fitted from -35 to -25 dBm cross at +9.7 dBm (output +2.8 dBm into 2 kohm);
the specification's single point at -25 dBm gives +10.1 dBm. The -40 dBm IM3 lines sit at
the record's numerical floor and are left out of the fit. Above -25 dBm the IM3 slope falls
to about 2.3 before it rises to 4.2 between -15 and -10 dBm.

.. image:: curve_s11.png

S11 against frequency at the five corners, quad held. Worst in band: -34.1, -28.6, -13.5,
-15.1 and -23.4 dB at tt, slow_cold, slow_hot, fast_cold and fast_hot.

.. image:: curve_noise.png

Amplifier-mode noise figure against frequency, an estimate from ``.noise`` with the quad
held. At 100 MHz: 9.21, 8.53, 10.43, 8.49 and 10.17 dB at the five corners. Above about
300 MHz the IF filter attenuates the signal and the estimate rises, a loss that mixing does
not have.

.. image:: curve_lo_amplitude.png

IIP3 against LO amplitude, transistors and model, from ``make sweep-lo`` (see LO amplitude
below).

.. image:: curve_layout.png

The drawn core at one scale (build/gds from ``make layout``).

LO amplitude
------------

Conversion gain and IIP3 against the LO level, two tones of -25 dBm, transistors with the
core extracted and the model beside each point (``make sweep-lo``, 2026-12-24; every point
and its run are in doc/sweep_lo.rst). The level is the peak-to-peak swing of each LO
source, 0.4 V in every other figure here.

================ ======= ======= ======= ======= ======= ======= =======
LO (V pp)        0.1     0.2     0.3     0.4     0.5     0.6     0.8
================ ======= ======= ======= ======= ======= ======= =======
tt gain          9.04    9.04    9.05    9.05    9.06    9.06    9.06
tt IIP3          +6.9    +10.7   +9.8    +10.1   +10.8   +11.5   +12.6
tt model         +9.3    +9.3    +9.3    +9.3    +9.3    +9.3    +9.3
slow_cold gain   8.94    8.95    8.96    8.96    8.96    8.96    8.97
slow_cold IIP3   +5.8    +8.1    +7.7    +8.2    +8.9    +9.5    +10.1
slow_cold model  +8.3    +8.3    +8.3    +8.3    +8.3    +8.3    +8.3
================ ======= ======= ======= ======= ======= ======= =======

Gain in dB, IIP3 in dBm; the model rows give the model's IIP3. The limiting buffer holds the gain within 0.03 dB from 0.1 to
0.8 V, and the model follows it within 0.03 dB at every point. IIP3 rises with the LO
level by 5.7 dB at tt and 4.4 dB at slow_cold, with a dip from 0.2 to 0.3 V at both. Every
point meets the gain and IIP3 rows. At slow_cold the benches' 0.4 V leaves 3.2 dB of IIP3
margin over the specification, and 0.1 V leaves 0.8 dB. The model holds its
only cubic term in the IF stage, so its IIP3 does not move with the LO level: the
LO-dependent part of the transistors' distortion is not in the model, and the model's IIP3
is off by up to 3.4 dB over the sweep.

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

Parameters by corner (``make model``, 2026-12-24, extracted core):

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
     - 57.0
   * - gm (mS)
     - 9.67
     - 10.60
     - 6.41
     - 14.08
     - 8.68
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
     - 264
     - 266
     - 162
     - 430
     - 260
   * - k3 (1/V^2)
     - -0.170
     - -0.240
     - -0.186
     - -0.171
     - -0.097
   * - vsw (mV)
     - 65.2
     - 53.9
     - 84.1
     - 51.8
     - 83.9
   * - lo_gain
     - 2.84
     - 2.46
     - 2.89
     - 2.78
     - 3.22
   * - lo_amplitude (V)
     - 0.305
     - 0.232
     - 0.392
     - 0.246
     - 0.419
   * - rlo (kohm)
     - 5.22
     - 4.83
     - 6.56
     - 3.80
     - 5.77
   * - clo (fF)
     - 60.1
     - 60.0
     - 61.4
     - 59.0
     - 60.0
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
     - 6.35
     - 6.55
   * - noise_density (nV/rtHz)
     - 1.23
     - 1.07
     - 1.72
     - 0.91
     - 1.46

vsw lies 22 to 34 % above 2 V_T (40, 52 and 69 mV at -40, 27 and 125 C), the width of an
ideal pair; the difference was not traced to its parts. The LO buffer's small-signal gain
from the pins to the quad bases is 2.5 to 3.2 at 800 MHz, and it limits at lo_amplitude,
4.3 to 5.0 times vsw, so the switch is hard at every corner.

The model leaves out what its bench does not measure: the IF stage's output impedance (the
measured gain includes the 2 kohm and 2 pF load), LO feedthrough and the LO's own
harmonics at the output, the RF stage's own distortion, and any dependence on VCC or
temperature other than through the corner's parameters.

Design figures
--------------

Transistors, core extracted, from the project's own printed figures of the same sign-off run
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
     - 635
     - 537
     - 544
     - 736
     - 777
   * - LO swing held, v(LOBP,LOBN) (V)
     - 0.30
     - 0.23
     - 0.39
     - 0.25
     - 0.42
   * - highest transient V_CE, two tones (V)
     - 1.27
     - 1.21
     - 1.30
     - 1.37
     - 1.47
   * - lowest follower current, two tones (mA)
     - 0.84
     - 0.65
     - 0.85
     - 0.90
     - 1.12
   * - lowest quad V_CE at -6 dBm (V)
     - 0.43
     - 0.43
     - 0.37
     - 0.62
     - 0.56
   * - NF at 900 MHz, amplifier mode (dB)
     - 11.02
     - 10.63
     - 14.15
     - 9.26
     - 11.77

At 3.6 V and -40 C the highest static V_CE is 1.355 to 1.362 V. At -6 dBm the RF stage's
lowest V_CE (Q1 and Q4) is 0.73, 0.48, 0.43, 1.25 and 1.16 V at the five corners.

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
if_out       3330           4700 to 11100      estimate, not drawn
lo_buffer    2158           3000 to 7200       estimate, not drawn
============ ============== ================== ==========================================

The RF stage's six decoupling capacitors (40 pF) take about 27,600 um2 of it. The five
blocks come to an estimated 58,000 to 68,000 um2 before the routes between them and the
pads.
