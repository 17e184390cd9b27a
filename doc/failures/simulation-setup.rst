Simulation set-up failures
==========================

Large-signal steps at -40 C
---------------------------
At slow_cold the p1db bench stopped with "timestep too small" in the quad (0 dBm) and in Q4
(+2 dBm) with ``method=gear reltol=1e-4``. The bench now runs gear with the default
reltol. At -30, 0 and +2 dBm the two settings agreed within 0.01 dB where both ran.

All-off operating point at full supply
--------------------------------------
At fast_hot the start-up bench's enable-step run could not find its starting point with EN
low and VCC at 3.6 V. The supply now comes up first with EN low, from an all-zero start, and
EN steps at 3 us.

Control-language traps
----------------------
In the p1db bench, ``p1db_$&index.dat`` was read as a variable named ``index.dat``, and a
vector made by ``compose`` before the first analysis was lost at ``destroy all``. Files are
now named ``p1db_N`` and the level is computed from the loop index. In the noise bench the
densities of the first run live in plot ``noise1`` and must be named so from a later plot.
A maximum of several figures is written as ``(a + b + abs(a - b))/2``, because ``vecmax(a,b)``
treats the pair as a complex number.

Operating point at the lowest enable level
------------------------------------------
With the LO buffer's off switch in place, an operating point with EN at 1.0 V did not
converge at the fast corners at 3.6 V and 125 C: the HBT temperature nodes went to NaN on
the first iteration, and gmin and source stepping failed after it. The same point with EN at
1.2 V converges, as did the earlier circuit at 1.0 V. A transient start with EN stepped to
1.0 V settled at tt, slow_cold and fast_hot (doc/crossings.rst), so the failure is the
simulator's. The benches keep EN at 1.2 V.

Stale PCell files when two drawings start together
--------------------------------------------------
A fault run rebuilt the quad and the bias layouts at the same moment, and one of them
stopped with FileNotFoundError on /tmp/rfnmos_code_pre.py: the kit's PCell library writes
and deletes fixed file names in the temporary folder while it loads. layout/kit.py now
points the temporary folder at a private one for that import. Four drawings started
together then all completed.

Held two-tone not settled at slow_hot
-------------------------------------
The held two-tone of sweeps/linearity was refused at slow_hot: its weaker IM3 line stood
only 8 dB over the median of the other bins from 700 to 1100 MHz. That floor fell smoothly
with frequency, the leakage of a drift still in the record after 30 ns of settling. A
tighter reltol (1e-5) left it where it was. In exploratory ngspice runs on the sign-off
netlist (not kept), 100 ns of settling lowered the floor from -127 to -152 dBV and moved the
weaker line from -119 to -125 dBV, so the deck now settles for 100 ns, and its recorded runs
pass the check. The mixing benches settle for 30 ns. Their IM3 lines stood 25 dB or more
over the same floor at every corner in the twotone records of a ``signoff sim`` run of the
mended mixer (2026-12-24).

V_BC row refused by its sign
----------------------------
The first full run with the row rf_headroom failed it at fast_hot, where the figure is
-0.51 V. signoff refuses a negative figure against a maximum unless the bench declares it as
printed, because such a figure is often a source current or an offset taken without abs. Here
a negative V_BC is the intended reading (Q1 and Q4 reverse biased throughout), so the twotone
bench now carries ``as_printed = ["rf_vbc_max_v"]``.

Planted faults over the CI budget
---------------------------------
With the finer P1dB steps, ``make test`` took 40 min, against an aim of 30. The planted faults
took 18 min of it, most of that in the p1db run of the straightened quad (17.8 min), which
judged the fault by the function row. The circuit faults are now judged by conversion_tt,
the conversion gain at tt from one 40 ns record, and the fault runs take under a minute. The
function rows keep their gain from the p1db bench at every corner.

Compression curve cut short
---------------------------
Once the p1db bench stopped at the bracketed 1 dB point, the datasheet's compression curve was
refused, because it needs levels up to +10 dBm. The bench now takes ``clip_sweep=1``, which
carries the sweep on from the next even level in 2 dB steps. Sign-off leaves it at 0, and
``make datasheet`` sets it with ``--at``.

A feedthrough test with no LO line
----------------------------------
The first test of ``lo_feedthrough_dbv`` (tests/test_twotone.py) gave the synthetic record
no 800 MHz line and expected no figure. The measure still read -144 dBV: the window's
leakage from the IF lines and DC leaves a floor at every bin. A line of 1 uV reads
-120.37 dBV, 0.37 dB over its level, and the tests take lines of 1 and 4 mV, read within
0.02 dB. The mixer's own feedthrough (-74 to -90 dBV in the twotone runs) lies 50 dB and
more over that floor.

A mismatch seed too linear to read at the quad collectors
---------------------------------------------------------
With the redrawn core, ``signoff run signoff/klomixcore.toml`` (2026-12-25) reported the rows
gain_mismatch and iip3_mismatch as errors: at tt sample 8 the v_core IM3 line at 95 MHz
stood 9.2 dB above the record's floor of -128.7 dBV, under the 10 dB that the measure
needs, and klomix.twotone refused the whole record, its IF figures with it. The core's
intercept there is simply too high for the record (about +21.6 dBm if read anyway), while the
IF pins' IM3 lines stood 28 dB over their floor. The measure now leaves out only gain_core_db and
iip3_core_dbm when the core's IM3 lines sink into the floor, and says why on stderr; any
other refusal, and the floor check at the IF pins, stand. A row that judges the core
figures at such a run finds no value and fails. The clean-clone CI run of the same day
printed the seed's IF figures (8.43 dB, +12.1 dBm) and met both rows. The test that had
required the whole refusal (tests/test_cli.py, the twotone refusal) now takes an IF-floor
record, and a second test takes the core-floor record.

A lever sweep that fed its own bias noise into ION
--------------------------------------------------
The first K points of the noise-lever sweep fed ION from a current-controlled source that
copied QZ2's leg current directly. The copy carried that branch's shot and thermal noise, 4
times over at K = 1.4, and the point read 11.59 dB at slow_hot against 10.07 dB once the copy
passed a 0.16 Hz low-pass (sweeps/nf_levers.py). The feed of a built K lever needs the same
filter, which is the plan's gate filter below 1 MHz.

Empty cells in a sweep that took a failed run for a figure
-----------------------------------------------------------
The first full run of the noise-lever sweep left three groups of cells blank (a two-tone
record and a noise run at fast_hot, and the op bench at fast_cold) without an error, because
it took a printed line without figures for a run with figures. The next run, which reports a
missing figure, showed the same cells failing for the operating point (Tied dummy HBTs that
stopped the operating point, below). A run that prints no figure for one of the table's columns
now fails the sweep and reads failed in the table, and each run has its own copy of its point,
so that no two signoff runs share a folder.

A planted fault that no longer applied
--------------------------------------
The IF filter fault (tests/faults/if_filter_decade.patch) carried the capacitor's old line, so
after R_L and C_IF were rescaled the first CI run could not apply it and failed the fault
check. The patch now carries the new line and its measured figure (-3.87 dB at tt against
9.09 dB unpatched).

An intercept too high to read at the IF pins
--------------------------------------------
At R_Z = R_P = 19 ohm (doc/failures/nf-attempt-5.rst) the 1 pF two-tone record at slow_cold
was refused: its IM3 line at 110 MHz stood 9.6 dB over the record's floor of -129.4 dBV,
under the 10 dB that klomix.twotone needs at the IF pins. The refusal stands there, since
the IF figures carry the specification's rows, so a design at that point would fail the own
row iip3_load_1pf for want of a figure until the record's floor is lowered.

Tied dummy HBTs that stopped the operating point
------------------------------------------------
Once R_L rose to 273 ohm, the op, twotone and p1db benches found no operating point at
fast_hot and 125 C (gmin and source stepping failed, then the transient start). ngspice named
the internal nodes of the drawn rf_stage's six tied dummies, whose four terminals all sit on
GND, and with those six devices taken out of the extracted netlist the point was found at
once. Every deck that simulates the mixer now sets ``rshunt=1e10``, a 10 Gohm shunt from each
node to ground. It carries 0.36 nA at most, some 15 nA over the whole mixer against the
off current's 0.07 to 2.97 uA, and its noise lies some 80 dB under the source's. The first
values tried held only some decks: 1e15 cleared the op bench but not the two-tone start, and
1e12 the two-tone start but not the model bench's held deck at fast_hot. A unit test
(tests/test_benches.py) requires the option in every such deck.

The shunt does not clear every case. In the noise-lever sweep's rerun (doc/nf_levers.rst) six
runs at fast_hot, or of the op bench at 125 C, still found no operating point: the op bench at
K = 1.2 and R_Z = 18 ohm, and the s11, noise or two-tone runs at fast_hot of R_Z = 16 and
18 ohm and K = 1.2. The circuit as it stands found its point in every run of the sign-off. The
cause, the tied dummies or the solver's path, was not traced further, and the sweep's table
shows those cells as failed.

