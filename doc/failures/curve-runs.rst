Datasheet and LO-sweep runs
===========================

Two slips of the recorded runs (``make datasheet`` and ``make sweep-lo``), 2026-12-24.

Tone level refused by signoff
-----------------------------
The two-tone level deck of the datasheet (sweeps/datasheet/twotone_levels.sp) first computed
its tone amplitude from a formula that named ``tone_dbm`` only inside an expression.
``signoff sim ... --at tone_dbm=...`` refused it, saying that the deck never uses
``{tone_dbm}``, and ran nothing. The deck now copies the value once
(``.param level_dbm={tone_dbm}``) and computes the amplitude from that.

Every LO-sweep point recorded as failed
---------------------------------------
The first run of sweeps/sweep_lo.py read the figures of ``signoff sim``'s summary line as if
they were separated by spaces. signoff separates them with a comma and a space, so no point's
gain or IIP3 was found, and all 14 transistor points were written down as failed although
every simulation had ended well. The parser now reads the comma-separated list. The rerun gave every
point, and the 0.4 V point at tt, on the extracted core, matches the twotone bench of the
sign-off run exactly (9.053 dB, +10.10 dBm).
