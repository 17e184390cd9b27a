nf, attempt 4: R_L to the gain ceiling
======================================

What changed
------------
R_L went from 255 to 273 ohm (rsil 2 um by 77.10 um), with C_IF and the two common-mode
capacitors scaled by 255/273 in area (30.93 um and 12.47 um squares), so that the IF pole
stays near 190 MHz. R_L's own noise, referred to the input, falls as R_L rises, and fast_cold
had 0.73 dB of gain left under the specification's 10 dB ceiling. A trial at 280 ohm read
10.08 dB there and was dropped.

Figures
-------
Core extracted (rf_stage, quad and bias), if_out and lo_buffer from their schematics, nominal
devices:

========= ========== ========== ==========================================
corner    nf at 255  nf at 273  other figures at 273
========= ========== ========== ==========================================
tt        9.26       9.17
slow_hot  10.57      10.46
fast_hot  10.21      10.12
fast_cold 8.51       8.42       gain 9.86 dB (twotone and p1db), IIP3 4 pF
                                +5.75 dBm (+6.26 at 255), 2 pF +10.26 dBm
========= ========== ========== ==========================================

The noise figure falls by 0.09 to 0.11 dB, as the design review of the IF pole expected
(about 0.1 dB). The larger IF swing costs 0.5 dB of the 4 pF intercept at fast_cold, which
is the followers' own distortion into the heavier load. The change is kept.

The run
-------
The 255 ohm figures are the CI run of 2026-12-25. The 273 ohm figures are ``signoff sim
signoff/klomixcore.toml noise --corner C --samples 0`` at each corner, and ``twotone p1db
noise --corner fast_cold`` for the gain and intercepts; the 280 ohm trial was the same
fast_cold run on a copy.
