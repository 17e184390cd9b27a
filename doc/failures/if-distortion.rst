IIP3 limited by the IF side, not by the input stage
===================================================

Symptom
-------
With ideal bias currents and an ideal 60 ps LO at the quad bases, the first core (R_Z = R_P =
20 ohm, R_L = 200 ohm, 1 mA followers) gave an IIP3 of +6.9 dBm at tt against the
+19 dBm that a DC sweep of the RF stage alone predicts.

Cause
-----
A two-tone run that recorded the current into the quad, the collector voltage and the
output separately showed the IM3 growing along the chain: -93 dBc in the RF stage's
differential current, -71 dBc at the collectors and -64 dBc at IFP-IFN. The followers
turn the 1.7 GHz sum products left after the IF filter into second-order beats that remix
with the IF lines, and the quad's switching adds the rest. Turning self-heating off changed
nothing, and neither did larger base-line decoupling or a 10 nF DC block.

Fix
---
The followers run at 1.25 mA (25 sink units a side). At fast_cold, the corner with the
largest IF swing, this moved IIP3 from +5.4 to +7.4 dBm with R_L = 255 ohm. A second RC pole
at the follower bases (50 ohm, 1 pF) gave +10.6 dBm there but cost 0.2 dB of noise figure,
which is the row at risk, so it was not kept. All runs were schematic simulations
(``signoff sim``, twotone bench, no mismatch).

Once the core was redrawn around short emitter nodes, the followers' own IM3 set the IF
pins' intercept, and they were raised to 1.4 mA (28 sink units a side); Linearity of the
core, The emitter nodes' wiring, gives the runs.
