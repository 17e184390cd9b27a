Core layout slips
=================

Met while drawing rf_stage, quad and bias with layout/core.py and checking each block with
its own configuration (``signoff run signoff/BLOCK.toml``). Each was fixed before the
block passed.

Bench probes lost in the extraction
-----------------------------------
The RF stage's first layout passed LVS "with 9 symmetries": the ten units of each device
are connected alike, so LVS could not tell them apart although each Q1 unit has its own
emitter net. The extracted Q1 units came out as X58, X60 and so on, and the probes
``@q.xdut.xrf.xq1a.qnpn13g2[ic]`` that the s11, op and start-up benches sum for I_Z would
have failed. The layout now labels each unit's emitter net with the schematic's name
(E1A to E3J, EZ1, EZ2, Metal2 text). LVS pairs the units by those names, and the
extracted Q1 units keep their instance names.

Two cut grids on one spot (rf_stage)
------------------------------------
DRC failed on Via1 and Via2 width and space (V1.a, V1.b, V2.a, V2.b) near x = 180 um,
where the capacitors' ground via stacks overlapped the tie columns' stacks and put two
grids of cuts over each other. The capacitor bottom plates now reach ground through the
tie columns.

Thick-oxide and implant spacing (bias)
--------------------------------------
The first bias layout broke three rules. The nmosHV row at 1.32 um spacing left the
ThickGateOx of neighbours 0.78 um apart against 0.86 um (TGO.e), so the row was spread.
The pmosHV PCells at a 3.1 um pitch left their own pSD shapes 0.06 um apart (pSD.b), so
each PMOS row is now covered by one pSD rectangle. The xq1 collector-to-base straps came
within 0.20 um of the emitter Metal1 against 0.22 um (M1.e) and were narrowed.

Unequal coupling in the quad
----------------------------
With every pair's jogs on the same side in every column, the extracted quad had CN to ION
6.2 fF against CN to IOP 3.2 fF, and CP to LOBP 4.0 fF against CP to LOBN 2.2 fF. The
collector and base pairs are now mirrored column by column, and the LO buses moved 1 um
clear of the collector buses. The pairs then read 4.18/4.21 fF (CP to IOP/ION), 4.74/4.70
fF (CN to IOP/ION) and 2.61/3.03 fF (CP to LOBP/LOBN). Note that ``signoff run`` does not
rewrite build/extracted/quad.spice: coupling is read from a fresh ``signoff extract``.

HBT collector contacts and the latch-up rule
--------------------------------------------
layout/latchup.py counts the npn13G2's collector contact as N+ Activ outside NWell, which
it is: it lies outside the cell's pSD. The first RF stage layout failed the rule in 12
places, with ties only at the ends of groups. Ties now sit under every Q4 and on every
Q2/Q3 boundary, 42 in all.

Circuit faults no longer caught once the core was extracted
-----------------------------------------------------------
The planted faults quad_straight and startup_kick_open patched only spice/quad.spice and
spice/bias.spice. With the quad and the bias cell given their layout keys, the whole-mixer
configuration simulates them from the unchanged layout, so the slip never reached the
simulation: under quad_straight, function_tt still read 9.06 dB at tt (``signoff run
signoff/klomixcore.toml --only faults``, 2026-12-24). Each patch now makes the same slip in
the schematic and in the layout script, and its build step redraws that block, so LVS still
matches and the row sees the slip: function_tt then read -21.6 dB, and the start-up run
rested at 0.24 mA against the live 5.2 mA with no figure printed. The layout-only form of
the quad slip is the layout fault, which the quad's LVS catches.

Jogs of mirrored rows in the 4 x 4 quad
---------------------------------------
Rows of the 4 x 4 quad alternate upright and mirrored, so that two rows share each channel
of collector tracks and each channel of base tracks. With the same jog offsets in both
rows, the Metal1 jogs that the two rows bring into one channel met, and LVS of
``signoff run signoff/quad.toml --only drc,lvs`` failed on the short. A mirrored row now
takes its jogs on the other side of its emitter column (layout/quad.py, the loop over the
units and their taps), so the facing jogs in one channel stand 1.4 um apart.

Via1 without its Metal2 cover (rf_stage)
----------------------------------------
At the IBRF junctions between two centre units of the two-row rf_stage, Via1 cuts of the
junction pad first stood where the Metal2 leg that carries IBRF to its Metal3 track did
not cover them. DRC flagged them (M2.c1, Metal2 enclosure of Via1) and LVS saw IBRF open.
The Metal2 leg now runs from the IBRF track over the whole pad (layout/rf_stage.py, the
base junctions).

Pieces of one net left apart in the simulated netlist
-----------------------------------------------------
A quad drawn without its Metal4 straps (the third attempt on the core intercept,
iip3_core, attempt 3) leaves each emitter net in two columns, joined only by rf_stage's
bus in the whole mixer. ``joined = ["IOP", "ION"]`` was set in signoff/quad.toml alone, and
the quad's DRC and LVS passed. The whole-mixer configuration's own entry for the quad did
not say so, and the netlist that ``signoff sim signoff/klomixcore.toml twotone`` extracted
kept the second column of each net as an internal net (``iop_``, ``ion_``): four quad units
a side floated, and the bench read +13.64 dBm at tt against +16.83 dBm with the straps.
With the same ``joined`` line in signoff/klomixcore.toml's quad entry, a conversion run at
tt (``signoff sim signoff/klomixcore.toml conversion --corner tt``, 2026-12-25) extracted
the quad with every unit on IOP or ION and no internal piece left. A cell drawn in pieces
needs ``joined`` in every configuration that extracts it. That form was not adopted; the
straps stand.

LO lines coupled unequally to the collectors
--------------------------------------------
The quad's LO spines lie side by side left of the array and the collector spines right of
it, so the inner LO spine (LOBP) stood nearer the collector tracks' ends than LOBN. In the
extracted quad (``signoff extract signoff/quad.toml quad``, layout/wiring.py, 2026-12-25) CP
coupled 0.209 fF to LOBP and 0.202 fF to LOBN, CN 0.197 and 0.190 fF, so part of the
differential LO reached each collector. Swapping the two LO spines on a copy swapped the
excess to LOBN, which located it. A grounded Metal3 strip over each tie column, between the
array and the spines and joined to the ties by via stacks, now stands in the way: CP reads
0.2002 and 0.2000 fF, CN 0.1900 and 0.1899 fF, and ``make wiring`` fails if a collector's
two couplings lie more than 2 % apart. The strip adds about 0.4 fF to ground on each LO line
and 0.3 fF on each collector; the quad's own configuration still gives SIGNOFF PASS.
