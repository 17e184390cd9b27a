Design review
=============

The plan was reviewed once before any circuit existed, by hand calculation from the kit's
model cards and Gilbert's paper, and fixed before the first block was drawn. A second reading
of the plan and the specification added the start-up case at the end of the table. Every
case is covered by a bench of the sign-off configuration or by a recorded run. The results
of cases 1 to 10 are schematic simulations of the first cut from ``signoff run
signoff/klomixcore.toml --only spec`` on 2026-12-23 at the five corners of the specification
(tt, slow_cold, slow_hot, fast_cold, fast_hot), nominal devices unless a mismatch run is
named. The later review below gives the figures of the circuit as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - With no IF filter the 1.7 GHz sum products reach the followers as large as the IF
       lines, the sinks cut off into the 2 pF load and IIP3 falls near -7 dBm at tt.
     - Blocks iip3, iip3_mismatch and ip1db at every corner.
     - C_IF of 0.98 pF across the collectors and 0.25 pF to VCC on each, for a pole near
       320 MHz. Followers at 1.25 mA, set by the fast_cold intercept.
     - twotone (iip3_dbm, follower_min_ma) and p1db at all corners.
     - IIP3 +7.4 to +10.4 dBm (+8.6 dBm lowest of ten mismatch seeds). Lowest follower
       current 0.65 mA, 58 % of its mean. P1dB -1.3 to +1.5 dBm.
   * - 2
     - The noise budget used the untee'd cell, a 108 ohm unit r_B and a 290 K device
       temperature. The tee-padded 20/20 stage is 1.8 nV/rtHz, so NF is near 9.4 dB at tt
       and 10 dB hot.
     - Blocks nf at the hot corners and probably at tt.
     - R_Z = R_P chosen from a recorded sweep, R_L raised to the gain ceiling, four-unit
       followers, 10-unit RF devices.
     - noise at all corners with its contributions by block, and the R_Z sweep.
     - Not met: 8.5 to 10.4 dB, above 9 dB at tt, slow_hot and fast_hot. Listed as pending
       after three recorded attempts.
   * - 3
     - The V_CE table assumed a balanced quad, a fixed LO swing and too steep a V_BE slope.
       Held in one state at 3.6 V and 125 C, Q1 and Q4 reached 1.53 V.
     - Blocks vce_max.
     - Shared R_CM above both R_L, V_LOCM near VCC/2 + 2 V_BE - 0.56 V, and the row judged
       in every static LO state.
     - op at 3.6 V, 125 C on every process corner in three LO states, and again at -40 C;
       twotone prints vce_peak_v.
     - Highest static V_CE 1.405 V (Q1, held), 1.353 V at -40 C. Highest transient V_CE
       1.41 V at fast_hot.
   * - 4
     - An LO buffer input bias 0.9 V under VCC put the input pair at 1.57 to 1.66 V V_CE at
       3.6 V.
     - Blocks vce_max.
     - Self-bias a PTAT 0.55 V below VCC. The buffer became one limiting pair driven from
       the pins, so no HBT of it sees the bias drop plus a full load.
     - op prints vce_max_lo_v at 125 C and -40 C.
     - 0.94 to 1.04 V at 125 C, 0.90 to 0.92 V at -40 C.
   * - 5
     - The running LO moves the supply current by 6 to 12 %, and timing the ramp case from
       its start left too little time, so the start-up figure never settled.
     - Blocks startup at every corner.
     - LO held by 0.4 V DC, timed from the EN step and from the end of the ramp.
     - startup at all corners.
     - 0.74 to 1.37 us, set by the EN step. The ramp case is settled when the ramp ends.
   * - 6
     - A hold applied through the LO coupling capacitors never holds the quad, so the
       amplifier-mode benches measured the wrong state.
     - Blocks s11, nf, if_stability and the model's gain.
     - 0.4 V DC directly across LOP-LON, with no coupling capacitors.
     - Every held bench prints lob_hold_v beside its figure.
     - 0.23 to 0.41 V, the buffer's full limited swing, at every corner.
   * - 7
     - Class-AB operation at -6 dBm pulls the collector DC down 0.1 to 0.15 V on top of the
       IF swing, and the quad reached 0.36 V V_CE at slow_cold.
     - Degrades margin, ip1db at risk.
     - The IF filter of case 1 and the recomputed V_CE table.
     - p1db prints quad_vce_min_v at -6 dBm at every corner.
     - Still short of the plan's 0.42 V: 0.21 V at slow_cold and 0.10 V at slow_hot, after
       R_L rose to 255 ohm for noise. The row itself held (P1dB -1.3 dBm worst). Mended
       in case 12.
   * - 8
     - NF at 860 to 930 MHz in amplifier mode multiplies the follower noise through the IF
       filter's loss, and stability judged from RFIN hides a follower resonance.
     - Makes nf and if_stability measure the wrong thing.
     - NF taken in the IF band with a 10 nF DC block; stability from the differential output
       impedance with the real load.
     - noise also prints nf_900mhz_db; stability at all corners.
     - 900 MHz figure 9.2 to 14.0 dB, for comparison only. Output impedance peaking 0 dB at
       every corner: the largest value is at 100 MHz.
   * - 9
     - A 21-level P1dB sweep at five corners costs 32 CPU-minutes and the whole run 70 to 100.
     - Degrades CI time.
     - P1dB on fewer levels, faults aimed at short benches, benches on all cores.
     - CI wall time in the README.
     - Nine levels a corner: the -30 dBm reference, then 2 dB steps from -12 to +2 dBm.
       Levels from -28 to -14 dBm are not run.
   * - 10
     - The start-up row passed with a bias cell that never starts: with EN high during a
       10 us ramp the dead cell's supply current is already flat, so the figure reads 0 us.
     - Lets a dead mixer ship.
     - The bench gives no figure unless both runs end within 2 % of the supply current of a
       live operating point (I_Z of 65 uA or more) at the same corner.
     - startup, and the planted fault startup_kick_open, which leaves the start-up kick
       device unconnected.
     - With the fault the cell rests at zero current, both runs end at 0.77 mA against the
       live 5.50 mA at tt, and no figure is printed.

Review of the first cut
-----------------------

The first transistor-level mixer was reviewed against the same requirements once it
converted at every corner. The results below are from ``signoff run signoff/klomixcore.toml
--only spec`` on 2026-12-24 with rf_stage, quad and bias extracted from their layouts and
if_out and lo_buffer as schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 11
     - With EN low and VCC up, the mixer drew 0.77 mA at tt (start-up bench, 1 to 3 us),
       because the LO buffer's load divider and diode stack ran straight from VCC.
     - A mixer that cannot be switched off.
     - An nmosHV switch under the diode stack, driven by the bias cell's level-shifted
       ENABLE, now a port of bias and lo_buffer. With EN low no other path of the buffer
       draws from VCC.
     - startup prints idd_off_ua, the mean supply current over the 0.5 us before the EN
       step; own row idd_off (at most 10 uA, every corner). The same run's EN step shows
       that the off state leaves nothing that stops the next start.
     - 0.07 to 2.43 uA over the five corners. Start-up from the off state 0.80 to 1.44 us.
   * - 12
     - At -6 dBm the quad's lowest V_CE was 0.10 V at slow_hot and 0.21 V at slow_cold,
       against the plan's 0.42 V, so the quad neared saturation on the signal peaks.
     - Degrades margin, ip1db at risk.
     - A new LO common-mode law. Below about 3 V the diode stack is off and V_LOCM sits a
       PTAT 0.64 V (27 C) under VCC. Above it the stack clamps V_LOCM through R_CM, which is
       trimmed so that Q1 and the quad reach the same static V_CE at 3.6 V and 125 C. The
       supply slope rose from about 0.6 to 0.8.
     - Own row quad_headroom (p1db.quad_vce_min_v at least 0.3 V, every corner); p1db also
       prints rf_vce_min_v; the row vce_max.
     - Quad 0.37 V (slow_hot) to 0.62 V, RF stage 0.43 V (slow_hot) to 1.25 V. Highest
       static V_CE at 3.6 V and 125 C 1.388 V, down from 1.405 V. P1dB +0.29 dBm or more.
       With more headroom the fast corners no longer compressed 1 dB by +2 dBm, so the
       p1db sweep now reaches +10 dBm, as the figure's definition asks.
   * - 13
     - R_in follows the rsil sheet and its temperature coefficient from 35 ohm (fast_cold)
       to 77 ohm (slow_hot), so S11 was -13.5 dB at slow_hot before any layout.
     - Margin only; a pad and its ESD protection take more.
     - None to the circuit: R_in tracks R_L, which holds the gain spread. The s11 bench
       prints s11_pad_worst_db with 200 fF across RFIN, and the datasheet states the cost.
     - s11 at every corner on the extracted rf_stage, and signoff/rf_stage.toml.
     - -13.47 dB at slow_hot extracted (-13.22 dB with 200 fF). The pad costs 0.2 dB at
       the worst corner and takes tt from -34.1 to -26.6 dB.
   * - 14
     - ``make tables`` imported matplotlib, which nothing installed, and ``make typical``
       on a fresh clone ends in make's "Error 1" because the nf row is missed, which reads
       as a broken set-up.
     - Blocks a new user.
     - One requirements file, installed by the Makefile's setup target (on which every
       other target depends) and by .ci/run. The README says beside ``make typical`` that
       its exit status is the missed nf row.
     - .ci/run on a clean clone with an empty HOME.
     - Exit 0 in 17 min 35 s on 2026-12-24, the packages installed by the run itself.
   * - 15
     - spice/bias.spice called a 60 uA budget "the specification's"; the specification has
       no such limit.
     - A false claim in the sources.
     - Every comment in spice/ was read once. Three were corrected: the bias budget, the
       start-up comment, which had the sense condition reversed, and the IF pole, which is
       near 280 MHz once the common-mode capacitors are counted.
     - Reading, once, on 2026-12-24.
     - Three comments changed, no circuit change.

Review of the drawn core
------------------------

These cases are the faults found in the drawn core's intercept and its measurements, and
the cases of the second phase in the Design review of the plan (section Second phase), with
what covers each. Results are from ``signoff run
signoff/klomixcore.toml`` (CI, 2026-12-24) with rf_stage, quad and bias extracted, unless a
row names another run. The runs that located the IM3 source are in doc/linearity.rst. Cases
24 to 27 belong to the noise-cancelling work, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 16
     - IIP3 at the quad collectors was +6.5 dBm at tt at every load. At the IF pins it read
       +10.1 dBm with 2 pF only because the followers' IM3 cancelled part of the core's:
       +7.3 dBm with 1 pF, +6.9 dBm with 4 pF, and +3.5 dBm with 4 pF at fast_cold.
     - Row met for a fragile reason; a different load or layout misses it.
     - The quad's switching was found to set the intercept (held stage +15.3 dBm). The LO
       swing was halved to +-90 mV a side from 173 ohm, and the IF pole lowered to 190 MHz
       for the followers.
     - twotone prints iip3_core_dbm; own rows iip3_load_1pf and iip3_load_4pf at every
       corner; stretch row iip3_core (+10 dBm target).
     - CP-CN +10.79 dBm at tt, +11.80 fast_hot, +13.36 fast_cold; target missed at slow_hot
       (+8.24) and slow_cold (+8.97), open in signoff/pending. IF pins at least +9.33 dBm
       with 2 pF (stretch met everywhere), +9.05 with 1 pF and +6.10 with 4 pF
       (fast_cold). Since the redraw of case 28 the target is met at every corner, and
       the item has left signoff/pending.
   * - 17
     - Q1 and Q4 sat at V_BC = -0.10 V and went 32 mV forward on the LO-crossing dips, and
       the plan's 0 V target cannot hold at 2.7 V and -40 C (Design review of the plan, Second phase, case 12).
     - Margin; the plan's target unreachable as written.
     - V_LOCM was found not to move the intercept (0.3 dB over 0.3 V of V_BC). The limit is
       the V_BC at which the held stage's IM3 rises 1 dB, 0.48 V at slow_hot, rounded down
       to 0.45 V.
     - Own row rf_headroom (twotone.rf_vbc_max_v at most 0.45 V, every corner); the
       held_twotone supply sweeps of sweeps/linearity.toml.
     - Met: highest V_BC +0.34 V (slow_cold), +0.22 V (slow_hot), +0.02 V (tt),
       -0.42 V (fast_cold), -0.51 V (fast_hot).
   * - 18
     - The two-tone extractor assumed -25 dBm and never checked it: a record at -30 dBm with
       an IIP3 of +6 dBm read +11.0, and a record without the 905 MHz tone was accepted.
     - A wrong intercept printed as met.
     - The record carries the source EMF (v_src). Both tones must be within 0.5 dB of each
       other and of the intended level, and the intercept uses the measured level. IM3
       lines less than 10 dB over the median of the other bins are refused.
     - tests/test_twotone.py: -30 dBm refused and read right when intended, tone missing,
       tones 1 dB apart, IM3 5 and 9.5 dB over the floor.
     - Passing. The bench records keep their IM3 lines 25 dB or more over the floor.
   * - 19
     - The swapped-order test only swapped phases, because the synthetic record sorted the
       tones.
     - A weaker-first record was never tested.
     - The synthetic record keeps the tones' order and levels, and the test swaps their
       amplitudes, so the weaker one comes first.
     - tests/test_twotone.py, test_swapped_tone_order.
     - Passing, for v_if and v_core.
   * - 20
     - The noise bench found R_Z by its schematic name, which extraction renames, so
       noise_rz_pct printed 0.0 where R_Z carries 4.9 % of the noise.
     - A wrong figure printed.
     - R_Z is found by its nodes (the one rsil between RFIN and N in rf_stage of the
       simulated netlist). A probe that matches no contribution fails.
     - tests/test_noise.py and tests/test_cli.py: schematic and extracted names, no match,
       two matches, missing netlist.
     - Passing. On the extracted core noise_rz_pct reads 4.88 % at tt and 3.23 to
       6.86 % over the corners.
   * - 21
     - The twotone, p1db and conversion benches started the LO at its low level, so the
       2 pF couplings still carried 21.6 mV of their charging step at the window's start.
     - A settling error inside the record.
     - Every LO source starts halfway up its first edge, at its mean (the model's decks and
       the datasheet's two-tone deck too).
     - tests/test_benches.py reads every LO source of the benches and the model's decks
       and requires it to start at its mean.
     - Passing. On the mixer before the change, core extracted, the tt intercept read
       +10.10 dBm in its CI run (commit 81bf6d1) and +10.0 dBm with the LO started at its
       mean (the load run of doc/linearity.rst, 2 pF).
   * - 22
     - The p1db bench stepped 2 dB around the clip, and at +10 dBm its record was not
       settled (RFIN DC 0.61 V against 0.79 V).
     - P1dB interpolated over a 2 dB step.
     - 2 dB steps from -14 dBm until the gain has moved 0.4 dB, then 0.5 dB steps from
       1.5 dB lower until it has moved 1.2 dB, and the sweep stops. Levels above +4 dBm
       settle for 80 ns.
     - tests/test_benches.py runs the deck on a behavioural tanh limiter in place of the
       mixer and checks the 2 dB and 0.5 dB steps, the stop, the 80 ns settling and the
       1 dB point (within 0.1 dB of the limiter's own); p1db at every corner.
     - Met: input P1dB -0.14 dBm (slow_cold) to +2.19 dBm (fast_hot); the quad's
       lowest V_CE at -6 dBm 0.50 V (slow_cold).
   * - 23
     - Design review of the plan, Second phase, case 12: V_BC at most 0 V on the crossings needs
       V_LOCM of 2.60 V at 2.7 V and -40 C, above the LO's 2.58 V ceiling.
     - The plan's own target unreachable.
     - As case 17: the limit comes from the held two-tone.
     - Own row rf_headroom.
     - See case 17. At slow_cold the held stage's IM3 rises 1 dB only at 0.72 V.
   * - 24
     - Design review of the plan, Second phase, case 10: noise cancelling with a DC bleed from IOP
       draws (K - 1)·I_Z twice and breaks the supply row.
     - Blocks idd.
     - Feed (K - 1)·I_Z into ION from VCC by a degenerated sg13_hv PMOS source; do R_Z = R_P
       first.
     - The K points of doc/nf_levers.rst, whose ideal feed draws its current from VCC.
     - Closed without building: K stays 1 after the lever sweep (case 32,
       doc/failures/nf-attempt-6.rst).
   * - 25
     - Case 11: at 2.7 V, -40 C and -6 dBm with K = 1.86 the ION quad pair runs past its
       f_T peak and its V_CE falls to 0.17 V.
     - Margin; quad_headroom and P1dB at risk.
     - The ION feed keeps I_Z a side in the quad; about 3 pF a side from CP and CN to VCC.
     - quad_headroom and p1db at every corner; the K points of doc/nf_levers.rst.
     - Closed without building: K stays 1 (case 32).
   * - 26
     - Case 13: an added source that stays on with EN low, or an unfiltered mirror gate,
       breaks idd_off or adds noise.
     - Margin; idd_off and nf at risk.
     - Switch the ION feed with EN and filter its gate below 1 MHz.
     - The K points of doc/nf_levers.rst, whose feed copies its current through a 0.16 Hz
       low-pass; an unfiltered copy of QZ2's current added 1.5 dB at slow_hot (doc/failures,
       Simulation set-up failures).
     - Closed without building: K stays 1 (case 32).
   * - 27
     - Case 14: noise cancelling alone yields about 0.6 dB, less than R_Z = R_P at 12 ohm.
     - Minor; the levers' order.
     - R_Z = R_P first, then K, then R_L at the gain ceiling.
     - doc/failures/nf-attempt-4.rst to nf-attempt-6.rst.
     - R_L first (0.11 dB at slow_hot), then the sweep of both levers: K = 1.4 with an ideal
       feed took 0.39 dB off at slow_hot but missed the 4 pF row, R_Z = R_P at 19 ohm 0.16 dB
       with every row kept. Neither was kept (doc/failures/noise-figure.rst).

Review of the emitter-node wiring
---------------------------------

These cases are the findings of a review of the drawn core's lost intercept and of the
plan's third phase (Design review of the plan, section Third phase), with what covers each.
The runs are in doc/linearity.rst (Linearity of the core, The emitter nodes' wiring).

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 28
     - The drawn core lost 5.9 dB of its intercept at CP-CN at tt and 4.4 dB at slow_hot.
       The extracted cells carried about 93 fF on IOP and 84 fF on ION, 44 fF IOP-ION;
       the same capacitors lumped into the schematic gave the extracted figure.
     - Blocked the core's +10 dBm target at slow_hot and slow_cold.
     - rf_stage redrawn in two rows around a channel that holds the quad, IOP and ION on
       their own buses; the quad as a 4 x 4 array with one emitter net a column. Route
       estimates from the cells' pin positions.
     - ``make wiring`` (in ``make test``) prints the IOP/ION totals from the extracted
       cells; twotone prints iip3_core_dbm (stretch row iip3_core) and
       lo_feedthrough_dbv at every corner; own item iip3_core_layout_loss.
     - Wiring IOP 18.87 fF, ION 17.11 fF, IOP-ION 0.64 fF, quad collector-emitter
       couplings 0.92 to 0.95 fF. CP-CN at least +11.36 dBm extracted (slow_cold): target
       met. Loss 0.95 dB at tt, 2.63 dB at slow_hot against a 1 dB bound, of which 1.57 dB
       is the device cells' own metal; open after three attempts.
   * - 29
     - The held noise estimate leaves out the quad's switching noise: with the LO's small
       swing each pair spends part of the period in its linear region.
     - Minor; nf is estimated low.
     - None: a larger swing or a stiffer LO source buys under 0.1 dB of noise figure and
       costs 1 to 7 dB of the core's intercept, so the LO stays as it is.
     - A review run of the noise bench at 15 DC LO states, weighted by the LO waveform at
       the quad bases, before the redraw. It is not a bench of the project and was not
       repeated on the redrawn core; its record does not say whether the core was
       extracted or simulated from its schematic.
     - Adds 0.12 dB (tt) and 0.17 dB (slow_hot) to the held estimate. The nf row keeps
       the held estimate; the figure is stated beside it in the datasheet.
   * - 30
     - Design review of the plan, Third phase, case 19: no extraction sees the routes
       between the blocks, where the quad's collectors pass the IOP/ION buses in the top
       cell.
     - Margin at risk, unseen.
     - Draw the whole mixer as one top cell and run every row on its extraction.
     - Not built yet: the later top cell (signoff/top.limits.toml, item ``top`` in
       signoff/pending). Until then the routes are estimates in spice/klomixcore.spice.
     - Open.

Review of the noise levers
--------------------------

These cases are the findings of a review of the missed noise figure and of the plan's third
phase (Design review of the plan, section Third phase, cases 15 to 18), with what covers
each. The figures are from ``make sweep-levers`` (doc/nf_levers.rst) and the noise bench,
core extracted, as named in each attempt record.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 31
     - The gain spreads 2.48 dB over the corners, mostly through the IF pole: R_L is rsil
       (+14 % at the slow corners, +3100 ppm/K) and C_IF is MIM, so the pole falls to
       112 MHz at slow_hot and rises to 299 MHz at fast_cold (the model bench's fits), which
       alone is 2.1 dB of the spread at 100 MHz.
     - Margin on gain_spread_db; flattening it would buy about 0.1 dB of noise figure.
     - Keep the pole, so that the 4 pF intercept holds; R_L rises only to the 10 dB ceiling
       at fast_cold.
     - The gain rows and the spread goal at every corner; doc/failures/nf-attempt-4.rst.
     - Spread 2.49 dB, 7.37 dB at slow_hot to 9.86 dB at fast_cold (CI run of 2026-12-25,
       core extracted, R_L = 273 ohm); the pole costs 2.55 dB at slow_hot and 0.46 dB at
       fast_cold at 100 MHz.
   * - 32
     - Plan case 15: a constant ION feed of (K - 1) I_Z does not follow the signal, so the
       ION quad pair starves at the two-tone peaks at slow_cold and Q4's V_CE rises at
       -6 dBm.
     - Blocks iip3 and vce_max at the corners if K is raised.
     - K at most (1 - i2/2)/(1 - i2); the twotone and p1db benches print the lowest emitter
       current of each quad side (quad_iop_min_ma, quad_ion_min_ma) and Q4's peak V_CE
       (vce_peak_q4_v), read through the emitter stubs' resistance in
       spice/klomixcore.spice.
     - twotone and p1db at every corner; the K points of doc/nf_levers.rst.
     - At slow_cold the ION pair's lowest emitter current falls from 0.16 mA at K = 1 to 0.10
       and 0.05 mA at K = 1.2 and 1.4, and the IF pins' intercept with it (4 pF: +5.90,
       +5.29, +4.36 dBm). Q4's peak V_CE stays at 1.34 V or under. K stays 1.
   * - 33
     - Plan case 16: flattening the gain moves the IF pole, and R_L's noise passes through
       that pole with the signal.
     - The plan's estimate (0.5 dB) was wrong.
     - As case 31.
     - doc/failures/nf-attempt-4.rst.
     - R_L 255 to 273 ohm took 0.09 to 0.11 dB off (9.17, 10.46 and 10.12 dB at tt,
       slow_hot and fast_hot, core extracted) and 0.5 dB off the 4 pF intercept at
       fast_cold (+5.75 dBm).
   * - 34
     - Plan case 17: R_Z = R_P below 20 ohm has no intercept to spend against the core's
       +10 dBm target.
     - Blocks iip3 and the core target if both levers are used.
     - Sweep R_Z on the redrawn core at slow_cold, slow_hot and fast_cold with the 4 pF load;
       spend any surplus on one lever only.
     - doc/failures/nf-attempt-5.rst and the R_Z points of doc/nf_levers.rst.
     - Confirmed. 18 ohm misses the target at slow_cold and slow_hot (+8.1 and +6.8 dBm),
       16 ohm the +5 dBm row. 19 ohm keeps 0.18 dB of the target at slow_hot for 0.15 dB of
       noise figure and was not kept.
   * - 35
     - Plan case 18: a lower I_Z lifts the quad's V_CE at 3.6 V and 125 C toward 1.5 V.
     - Blocks vce_max.
     - Re-split the stack's voltage at each point and run the op bench there.
     - The op bench at every point of doc/nf_levers.rst.
     - Not met as a fault: the highest V_CE rises from 1.37 to 1.44 V between 20 and 16 ohm
       (IBRF 65 to 50 uA), so no re-split was needed.

Review of the last two blocks and the model
-------------------------------------------

These cases are the repairs found by reviews of the drawn core and of the model, taken up when
if_out and lo_buffer were drawn. Figures are from ``signoff run`` of each configuration (the
CI run of 2026-12-25, every block extracted) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 36
     - if_out undrawn: its row, the followers' stability, judged on the schematic only.
     - Blocks the sign-off of the drawn mixer.
     - layout/if_out.py: R_L pair, C_IF and the common-mode capacitors mirrored about the
       CP-CN axis; followers and sinks in one interleaved row each with tied dummies; the
       script takes every passive's size from the schematic.
     - signoff/if_out.toml (DRC, LVS, if_stability at tt, slow_hot, fast_cold, extracted);
       tests/test_if_out.py (centroids, units against the schematic).
     - SIGNOFF PASS; peaking 0 dB at the three corners.
   * - 37
     - lo_buffer undrawn; a cross-quad of the limiting pair, as planned, needs two units a
       side.
     - Blocks the sign-off of the drawn mixer.
     - layout/lo_buffer.py: one unit a side mirrored between tied dummies (a cross-quad would
       halve the current density and double the capacitance on LOBP and LOBN); tail, shift
       sinks and reference in one common-centroid row; resistor pairs interdigitated; LOBP and
       LOBN out on the edge facing the quad, their wiring balanced (3.50 and 3.63 fF to
       other nets, ``signoff extract signoff/lo_buffer.toml lo_buffer``, extracted).
     - signoff/lo_buffer.toml (DRC, LVS, function at tt, slow_hot, fast_cold, extracted).
     - SIGNOFF PASS; conversion gain 9.12, 7.43 and 9.88 dB.
   * - 38
     - The bias cell's IBRF units sat 4.41 um off the reference's centre, and its eight PTAT
       segments had no end dummies.
     - Mirror error in I_Z over gradients; edge etch on the outer PTAT segments.
     - An IBRF unit between the two reference units (C M R M C), the halves mirrored; a tied
       dummy segment at each end of the PTAT row, in layout and schematic.
     - signoff/bias.toml; the start-up and op benches of the mixer.
     - IBRF, IBLO and IBIF centroids on the reference's centre; start-up 1.09 us at tt and
       supply current unchanged.
   * - 39
     - The quad's collectors coupled unequally to the two LO lines (CP 0.209 fF to LOBP,
       0.202 fF to LOBN), so the differential LO reached the collectors.
     - LO feedthrough.
     - A grounded Metal3 strip over each tie column, between the array and the spines.
     - ``make wiring`` (layout/wiring.py, in CI), each collector's two couplings within 2 %;
       lo_feedthrough_dbv of the twotone bench.
     - 0.08 % apart at each collector (``make wiring`` on the extracted quad, before and
       after the strip); feedthrough -73.0 to -88.2 dBV nominal.
   * - 40
     - layout/latchup.py took a tie whose Metal1 was a floating island, and printed PASS on an
       empty cell or on N+ drawn on a datatype that it did not read.
     - A latch-up hole passed as checked.
     - A tie counts only when its Metal1 reaches the GND-labelled net through metal and vias; a
       cell with no N+ area or no tie fails; Activ on an unjudged datatype is refused.
     - tests/test_latchup.py (floating island, tie joined by vias, empty cell, filler and
       mask datatypes); ``make layout`` on all five blocks.
     - The new cases fail as intended; all five blocks pass.
   * - 41
     - The stability bench judged only the differential output impedance.
     - A common-mode peaking of the followers into pin capacitance would pass unseen.
     - A second AC run: 1 pF from each IF pin to ground and equal test currents into both; the
       locked differential run is left as it was.
     - cm_peaking_db of the stability bench at every corner.
     - 0.02 dB at most (fast_cold).
   * - 42
     - The model drove its IF pins through a fixed 1 ohm, while the followers' differential
       output impedance is 44 to 86 ohm.
     - The model's gain is wrong on any load but the bench's.
     - The held deck measures the followers' unloaded gain and the output impedance by a
       current into IFP-IFN; both go to the model.
     - model_gain_500_db of the model bench (500 ohm and 2 pF), every corner.
     - -0.16 to -0.21 dB; into 100 ohm 5.10 dB against the transistors' 5.50 dB at tt (was
       8.82 dB).
   * - 43
     - The cubic was fitted jointly with a1 (13.88 dB against a -30 dBm gain of 13.01 dB at
       tt), so k3 was referred to the wrong gain.
     - Wrong model compression.
     - a1 held at the lowest level's gain and a3 fitted alone; the model bench runs the
       transistors' p1db deck and prints the difference.
     - tests/test_model.py (a1 held under a swelling gain); model_p1db_error_db at every
       corner.
     - -1.8 to +1.4 dB: one cubic term cannot follow a clipping IF stage (doc/failures,
       Model bench).
   * - 44
     - The model's IIP3 does not follow the LO level, while the transistors' rises by 4.4 to
       5.7 dB from 0.1 to 0.8 V peak-to-peak.
     - The model misleads a user who drives the LO otherwise.
     - Stated in the model's header and the datasheet: its intercept holds at 0.4 V
       peak-to-peak a pin only. No LO-dependent term is fitted.
     - Read in model/klomixcore.va and the datasheet's LO amplitude section.
     - Stated, not modelled.
   * - 45
     - The model bench kept an unused hold voltage while the held deck wrote 5 mV itself; the
       IF filter fault's comment named no row.
     - Two places for one number; a fault whose purpose is unclear.
     - The deck keeps the 5 mV; the comment names conversion_tt, and the fault now rebuilds
       if_out, whose script reads C_IF from the schematic.
     - The fault check of signoff/klomixcore.toml.
     - Caught: conversion_tt -3.90 dB against 9.08 dB.
   * - 46
     - With if_out extracted the two-tone bench's probes of the followers by instance name
       find no device, and no two-tone row is measured.
     - Blocks the two-tone rows on the drawn mixer.
     - Each side's follower current from the load's current (0 V sources) and a replica sink
       unit at the sinks' gate and the pin.
     - tests/test_benches.py (the replica against the schematic's sinks); follower_min_ma
       at every corner.
     - 1.091 mA at tt, 2 pF, against 1.09 mA by the old probes on the schematic; 0.87 mA at
       slow_cold.
   * - 47
     - With every block extracted the route estimates decide part of the core's intercept:
       the LO route's 10 fF (was 30 fF with the buffer's own wiring) costs 1.03 dB at CP-CN
       at slow_hot.
     - The core's layout loss; the top cell's LO route.
     - None in the circuit; the top cell will draw the route (plan case 19).
     - doc/failures, Core intercept with every block extracted; iip3_core_layout_loss in
       signoff/pending.
     - +12.73 dBm at slow_hot (2.29 dB under the schematic), +11.29 dBm lowest (slow_cold);
       the +10 dBm target holds.
   * - 48
     - With EN low, leakage lifts IBRF; avalanche latches Q1 and Q4 on (0.15 to 0.32 mA,
       3.6 V, 125 C).
     - Off current lost.
     - A switch holds IBRF low.
     - powerdown bench, own rows, a fault.
     - 0.30 uA or less (2026-12-26 CI).
