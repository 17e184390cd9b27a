Gain ceiling under mismatch at fast_cold
========================================

Symptom
-------
The two-tone bench under the ten fixed mismatch seeds at fast_cold, every block extracted
(``signoff sim signoff/klomixcore.toml twotone --corner fast_cold,slow_cold --samples 10``,
2026-12-26), read a conversion gain of 9.29 to 10.17 dB. Seeds 4 and 7 exceed the
specification's 10 dB ceiling, at 10.17 and 10.16 dB. The nominal fast_cold gain is 9.86 dB,
and the locked mismatch row runs at tt only, where the same seeds give 8.50 to 9.41 dB, so
no sign-off row saw it. The per-seed table is in doc/crossings.rst (Thin corners under
mismatch).

Cause
-----
The gain appears to follow the bias cell's mismatch. The two seeds over the ceiling draw the
most supply current of the ten, 7.67 and 7.10 mA against 6.30 to 6.73 mA for the other eight
and 6.76 mA nominal, which points to a higher bias current and with it a higher RF stage
g_m. The run did not print I_Z per seed, so this is read from the supply current only.
R_L was set at fast_cold's gain ceiling with nominal devices for the noise figure
(nf-attempt-4), which leaves about 0.14 dB for this spread.

Fix
---
None yet. A lower R_L would keep the ceiling but costs the noise figure, which already misses
its row. Tighter matching of the bias cell's PTAT pair, resistor and mirror would narrow the
current spread without touching R_L; it has not been tried. The case stands open in
signoff/pending (gain_ceiling_mismatch).
