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

Every figure below is a simulation of the whole mixer in ngspice 45 with the kit's models,
from ``signoff run signoff/klomixcore.toml --only spec`` on 2026-12-24. The mixer core
(rf_stage, quad and bias) is simulated from its extracted layout, with wiring capacitance
and no wire resistance; if_out and lo_buffer are schematics with estimated wire loads. None
is from the Verilog-A model, which does not exist yet.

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

Design figures
--------------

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

Drawn blocks, from LVS (``CELL.area_um2`` of ``signoff run signoff/BLOCK.toml``, 2026-12-24):

============ ============ =================
block        area (um2)   outline (um)
============ ============ =================
rf_stage     42506        356 x 119
quad         1115         30 x 37
bias         6416         130 x 50
============ ============ =================

The RF stage's six decoupling capacitors (40 pF) take about 27,600 um2 of it. if_out and
lo_buffer are not drawn, so the mixer's whole area is not given here.
