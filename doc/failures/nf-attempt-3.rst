nf, attempt 3: harder degeneration of the mirror legs
=====================================================

What changed
------------
The noise bench's summary by device puts about 36 % of the output noise in the mirror output
Q3 and its emitter legs and 17 % in the diode Q2 and its legs. The mirror legs (Q2, Q3 and
QZ2) were degenerated harder than Q1's, R_M = 40 and 60 ohm, and the input was trimmed back
to 50 ohm.

Figures
-------
Schematic, nominal devices (no mismatch), at tt:

========= ===================== ========
R_M (ohm) noise figure change   iip3_dbm
========= ===================== ========
40        -0.55 dB              +5.2
60        -0.97 dB              +2.2
========= ===================== ========

The RF stage loses its class-AB symmetry, so the intercept falls from about +10 dBm. The
change was not kept.

The run
-------
``signoff sim signoff/klomixcore.toml noise --corner tt`` and ``... twotone --corner tt``
on the schematic with the changed rf_stage. The change was not committed, so these figures
stand only in this record.
