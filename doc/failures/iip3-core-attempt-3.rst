iip3_core, attempt 3: the quad without its emitter straps
=========================================================

What changed
------------
From attempt 1, the quad's Metal4 straps that join its two IOP columns above the array and
its two ION columns below it were left out. Each emitter column runs out to the edge where
rf_stage's bus meets it, and rf_stage's IOP and ION buses join the two columns of each net
in the whole mixer. signoff/quad.toml named IOP and ION as joined nets, so that the quad's
LVS accepts each net in two pieces, and the IOP/ION route estimates in
spice/klomixcore.spice became 0.3 and 0.55 fF, the longer stubs to the two columns.

Figures
-------
DRC and LVS passed (``signoff run signoff/quad.toml --only drc,lvs``). The quad's share of
the wiring fell from 10.38 to 9.02 fF on IOP and from 8.48 to 8.04 fF on ION (``make
wiring``), to IOP 17.51 fF and ION 16.67 fF in all with the old route estimates.

The first run of ``signoff sim signoff/klomixcore.toml twotone`` on this form named the
joined nets only in signoff/quad.toml, so its extracted quad kept each net's second column as
an internal net (``iop_``, ``ion_``), four of the eight units a side floated, and it read
+13.64 dBm at CP-CN at tt (doc/failures, Core layout slips, Pieces of one net left apart in
the simulated netlist). The two internal nets were renamed IOP and ION in that run's
extracted cells and its deck run again by hand with ngspice:

========== =============== ================ ===============
corner     attempt 1 (ext) attempt 3 (ext)  IF pins, 2 pF
========== =============== ================ ===============
tt         +16.83          +16.69           +10.89
slow_hot   +13.27          +13.37           +13.60
slow_cold  +11.36          +11.40           +8.84
========== =============== ================ ===============

IIP3 in dBm at CP-CN unless the column says IF pins. Leaving out the straps' 1.4 fF on IOP
and 0.4 fF on ION moved the intercept by -0.14 dB at tt, +0.10 dB at slow_hot and +0.04 dB
at slow_cold, far short of the 1.64 dB that the 1 dB bound at slow_hot still needed. The
straps, which keep each net one piece without a ``joined`` list, stand.

The run
-------
``signoff sim signoff/klomixcore.toml twotone --corner tt,slow_hot,slow_cold --samples 0``
on the strapless quad (2026-12-25), then by hand
``ngspice -b run.sp`` in copies of its run folders with ``iop_`` and ``ion_`` renamed in
cells.spice, and ``python3 -m klomix.twotone`` on each record. Not committed.
