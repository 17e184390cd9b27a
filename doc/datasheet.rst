klomixcore datasheet
====================

klomixcore is a double-balanced active receive mixer for 860 to 930 MHz on IHP SG13G2. A
tee-padded micromixer input stage (R_Z = R_P = 20 ohm, I_Z = 650 uA at 27 C) feeds a
four-HBT switching quad, whose collectors share a resistive load (R_L = 255 ohm under
R_CM = 69 ohm) with a 0.98 pF IF filter. Emitter followers of 1.25 mA drive the IF pins. A
delta-V_BE PTAT cell with start-up and enable biases every block, and a limiting buffer with
an open-loop common-mode law drives the quad with a PTAT swing of about +-150 mV a side at
27 C.

Every figure below is a schematic simulation of the whole mixer in ngspice 45 with the kit's
models, from ``signoff run signoff/klomixcore.toml --only spec`` on 2026-12-23. None is from
the Verilog-A model or from an extracted layout: neither exists yet. The core has no layout,
so no area is given.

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
     - -36.4
     - -29.1
     - -13.5
     - -15.1
     - -23.6
   * - R_in at 900 MHz (ohm)
     -
     - 51.2
     - 46.7
     - 76.7
     - 35.1
     - 57.0
   * - conversion gain, two tones (dB)
     - 3 to 10
     - 9.10
     - 9.01
     - 8.01
     - 9.53
     - 9.20
   * - IIP3 (dBm)
     - +5 or more
     - +10.2
     - +10.0
     - +10.4
     - +7.4
     - +9.3
   * - input P1dB (dBm)
     - -6 or more
     - -0.4
     - -1.3
     - -1.1
     - +1.5
     - +1.3
   * - amplifier-mode NF, estimate (dB)
     - 9 or less
     - 9.21
     - 8.54
     - 10.44
     - 8.49
     - 10.17
   * - supply current, LO running (mA)
     - 6 or less at tt
     - 5.53
     - 4.42
     - 4.70
     - 7.43
     - 7.47
   * - start-up settling (us)
     - 5 or less
     - 1.03
     - 1.37
     - 1.21
     - 0.83
     - 0.74
   * - IF output impedance peaking (dB)
     - 1 or less
     - 0
     - 0
     - 0
     - 0
     - 0
   * - highest static HBT V_CE at 3.6 V, 125 C (V)
     - 1.5 or less
     - 1.404
     - 1.405
     - 1.405
     - 1.402
     - 1.402

The V_CE row is run at 3.6 V and 125 C on each process corner, so slow_cold and slow_hot
share one result, as do fast_cold and fast_hot. Conversion gain spreads 1.52 dB over the
corners. Under ten fixed mismatch seeds at tt the gain lies between 8.60 and 9.32 dB and IIP3
between +8.6 and +11.0 dBm.

The noise figure is an estimate from ``.noise`` with the quad held, because ngspice has no
periodic noise analysis and its devices are silent in a transient. It misses the
specification at tt, slow_hot and fast_hot. About 62 % of the output noise comes from the
RF stage (mostly the mirror Q2, Q3 and their emitter legs), 25 % from the IF load and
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
     - 636
     - 538
     - 545
     - 736
     - 780
   * - LO swing held, v(LOBP,LOBN) (V)
     - 0.30
     - 0.23
     - 0.39
     - 0.24
     - 0.41
   * - highest transient V_CE, two tones (V)
     - 1.15
     - 1.15
     - 1.14
     - 1.35
     - 1.41
   * - lowest follower current, two tones (mA)
     - 0.84
     - 0.65
     - 0.84
     - 0.89
     - 1.11
   * - lowest quad V_CE at -6 dBm (V)
     - 0.25
     - 0.21
     - 0.10
     - 0.62
     - 0.51
   * - NF at 900 MHz, amplifier mode (dB)
     - 10.95
     - 10.56
     - 14.02
     - 9.23
     - 11.70

At 3.6 V and -40 C the highest static V_CE is 1.350 to 1.353 V. The lowest quad V_CE at
-6 dBm is below the plan's 0.42 V at the slow corners, where the quad comes close to
saturation on the signal peaks. The P1dB row still holds there.
