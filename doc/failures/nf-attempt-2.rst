nf, attempt 2: a larger IF load and stronger followers
======================================================

What changed
------------
The IF load R_L raised from 200 to 270 ohm, for more conversion gain ahead of the followers'
noise, and the followers given four units instead of two.

Figures
-------
Schematic, nominal devices (no mismatch), R_Z = R_P = 20 ohm:

- noise figure at tt: 9.86 dB before, 9.15 dB after (0.7 dB off);
- conversion gain at fast_cold with R_L = 270 ohm: 9.97 dB, against the specification's
  10 dB ceiling.

R_L was therefore set back to 255 ohm, which leaves 9.21 dB at tt (the figure of attempt 1's
20 ohm point). The four-unit followers were kept.

The run
-------
``signoff sim signoff/klomixcore.toml noise --corner tt`` and ``... twotone --corner
fast_cold`` (its gain_db), on the IF stage of spice/if_out.spice as changed in the commit
that raised the IF load and follower current.
