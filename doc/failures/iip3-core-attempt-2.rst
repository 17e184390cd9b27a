iip3_core, attempt 2: rf_stage's buses straight over the collector strips
=========================================================================

What changed
------------
From attempt 1, rf_stage's IOP and ION buses were moved from their own Metal3 track beside
the units, reached by short Metal1 jogs, to a straight run over the Q1 and Q4 collector
strips, joined to them by one row of Via1 cuts: first on Metal2, then on Metal3. The aim was
to drop the jogs and about 4 um of bus width per unit.

Figures
-------
Both forms were DRC and LVS clean (``signoff run signoff/rf_stage.toml --only drc,lvs``).
The wiring rose (``make wiring`` on each form, rf_stage's part only; the quad as in
attempt 1):

================== ========== ========== ==========================================
bus                IOP (fF)   ION (fF)   largest new couplings
================== ========== ========== ==========================================
attempt 1 (kept)   8.29       8.33       (IOP-GND 5.93, ION-C3 2.36)
Metal2 over strips 10.19      10.28      IOP to each Q1 emitter 0.49, ION-C3 4.98
Metal3 over strips 11.11      11.33
================== ========== ========== ==========================================

A bus over the collector strip lies 1 to 2 um above the unit's emitter metal, and the
emitter nodes E1A to E1J of Q1 and C3 under Q4 see it across that thin gap; the jogs of
attempt 1 keep the bus outside the cell. Every group of the emitter nodes' wiring costs
intercept at slow_hot (Linearity of the core, The emitter nodes' wiring), so both forms were
dropped on their extraction and not simulated; attempt 1's bus stands.

The run
-------
``python3 layout/core.py rf_stage``, ``signoff run signoff/rf_stage.toml --only drc,lvs``,
``make wiring``, 2026-12-24, on each form of layout/rf_stage.py (not committed).
