nf, attempt 5: smaller tee resistors on the drawn core
======================================================

What changed
------------
R_Z = R_P was set to 19, 18 and 16 ohm with I_Z reset for R_in = 50 ohm at 27 C (IBRF 60, 55
and 50 uA against 65 uA at 20 ohm), and rf_stage was redrawn at each point. layout/rf_stage.py
reads the legs' and the tee's lengths from the schematic, so each point's drawing follows
its netlist, and the 16 ohm cell gave SIGNOFF PASS on signoff/rf_stage.toml (DRC, LVS and
S11). R_L is 273 ohm (attempt 4).

Figures
-------
rf_stage and quad extracted, bias, if_out and lo_buffer from their schematics, nominal
devices. Noise figure in dB, intercepts in dBm:

====== ===== ======== ======== =========== =========== =========== =========== =========
R      NF tt NF       NF       IIP3 2 pF   IIP3 4 pF   IIP3 4 pF   IIP3 core   IIP3 core
(ohm)        slow_hot fast_hot slow_cold   slow_cold   fast_cold   slow_cold   slow_hot
====== ===== ======== ======== =========== =========== =========== =========== =========
20     9.17  10.46    10.12    +9.07       +5.96       +5.71       +11.41      +13.36
19     9.00  10.30    9.95     +12.58      +6.83       +5.91       +14.16      +10.18
18     8.84  10.16    9.78     +9.21       +6.96       +5.89       +8.11       +6.82
16     8.59  9.91     9.52     +4.32       +4.26       +4.74       +3.76       +3.51
====== ===== ======== ======== =========== =========== =========== =========== =========

Each ohm takes about 0.15 dB off the noise figure at every corner, close to the hand model of
doc/failures/noise-figure.rst (0.17 dB an ohm at slow_hot). The intercept does not fall
evenly: the core's IM3 changes sign near 19 ohm at slow_cold, so the collectors' intercept
there peaks at +14.2 dBm, while at slow_hot it falls from +13.4 to +6.8 dBm between 20 and
18 ohm. At 16 ohm IIP3 misses the specification's +5 dBm at tt (+4.94), slow_cold and
slow_hot. At 18 ohm every locked row holds, but the collectors' +10 dBm target is missed
at slow_cold and slow_hot.

19 ohm holds every row and the target, with 0.18 dB of the target left at slow_hot and 3.4 dB
lost within the next ohm. Its 1 pF two-tone record at slow_cold could not be read: the IM3
line stood 9.6 dB over the record's floor, under the 10 dB that klomix.twotone requires, so
the own row iip3_load_1pf would fail there for want of a figure. The highest V_CE at 3.6 V
and 125 C rises from 1.37 to 1.44 V between 20 and 16 ohm, so the stack needed no re-split.

19 ohm would buy 0.16 dB at slow_hot (10.30 dB) and leave tt at 9.00 dB, still over 9 dB, for
the target's margin and an unreadable record. The change was not kept, and R_Z = R_P stays
at 20 ohm. Review case 17 of the plan (no intercept to spend) holds on the drawn core.

The run
-------
``make sweep-levers`` (sweeps/nf_levers.py) on 2026-12-25, whose table is doc/nf_levers.rst
with S11, gain, the quad's emitter currents, Q4's V_CE, the supply current, P1dB and the op
bench's V_CE at every point. The 1 pF record at 19 ohm is from ``signoff sim
signoff/klomixcore.toml twotone --corner slow_cold --samples 0`` on a copy of the project
made by the sweep's own point builder. The 16 ohm cell's sign-off was ``signoff run signoff/rf_stage.toml`` on its copy.

The figures above are from the sweep's run of the same day before every mixer deck shunted
its nodes (doc/failures, Simulation set-up failures). The table in doc/nf_levers.rst is the
rerun with the shunts; where both runs gave a figure they agree within 0.08 dB, and the rerun
still found no operating point in six of its runs at fast_hot or at 125 C, which read failed
there.
