Design review
=============

The plan was reviewed by reading, before any design work, in two rounds, and again after each
landing and on each revised plan, in five more. Each finding is a failing case worked through
the plan or the design. The table keeps the case, its severity, the fix and
the test or run that covers it. doc/review.md gives the result of each one now.

First round
-----------

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - S2's hold-side junctions sit on HOLD with their wells on the rails: about 10 pA of
       drain leakage at fast_hot against 8.9 pA allowed on 4.45 pF.
     - binding row (droop)
     - S2's wells on FB when bootstrapped, on the rails otherwise, switched in track only.
     - droop bench, signed leakage per level
   * - R2
     - At ss, 1.62 V, -40 C a standard-Vt T-switch has a dead band near mid-supply.
     - binding row (function)
     - lvt S1, S3 and guard TGs; S2 in bootstrapped wells; S2 sized first.
     - make s2size; function bench at every corner
   * - R3
     - At slow_cold the PMOS pair has no headroom at mid-supply, and a hand-over at vdd/2
       steers the tail into it.
     - binding rows (offset, phase margin)
     - hand-over from a PMOS replica; lvt class-AB loop and cascodes; headroom row.
     - stab.gain_mid_db; offset sweep
   * - R4
     - Settling was budgeted at typical; weak-inversion pairs slew at about 0.5 V/us.
     - binding row (settle)
     - pin buffer designed at slow_cold for slew and bandwidth.
     - settle bench at slow_cold
   * - R5
     - At the mismatch tail the pin ratio has no margin; channel leakage of the ESD devices
       cancels in the reference.
     - binding row (pin ratio)
     - J3 side at least 4x the J2 side by drain area; long-L ESD devices; buffer sigma budget.
     - pin bench; pin_ratio_mc
   * - R6
     - Guard hand-over and power-up can forward-bias pin-side junctions.
     - project row (mode)
     - slow guard TG turn-on; BON held until START; BOOT only in track.
     - mode bench
   * - R7
     - Leakage signs can cancel in the sequencer's ratio, and ngspice's default tolerance
       cannot resolve the pass-1 droop.
     - binding row (seq)
     - current balance at the hold node with tight tolerances, signed figures.
     - seq bench; known-answer tests
   * - R8
     - Whole-channel transients on every sample do not fit CI.
     - CI time
     - sampled rows on operating points and short holds; tightening as a make target.
     - .ci/run time; make tighten
   * - R9
     - A hold count of 0 wraps to 65,536 cycles; boot changing in hold shorts OUT to VSS.
     - logic
     - count 0 taken as 1; boot changes one clock after track rises.
     - seq bench; logic bench (pending)

Second round
------------

All four cases held for the plan as it stood.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With S2's wells on FB, a new level at the start of track takes MID up to 1.6 V away
       from the wells and forward-biases S2's junctions on MID.
     - reliability (substrate injection on silicon)
     - S2's wells go to the rails as S3 opens and return to FB once HOLD has followed MID,
       still in track, inside alano_tsw.
     - mode bench, S2's junctions
   * - C2
     - A full-scale pin step through 10 kOhm runs ahead of a 4 V/us guard by about 1 V and
       forward-biases J3; the kit's diode has no vertical PNP, so the bench looks benign.
     - reliability, and a settle figure judged on wrong behaviour
     - the mode row applies to full-scale steps in track and hold; the pin buffer's slew is
       set from it (about 18 V/us).
     - mode bench, steps at 26, 36 and 40 us
   * - C3
     - With a track count of 0 or 1 the sequencer drops track on the clock that raises boot,
       so the drivers latch the old boot and the two passes hold in swapped modes.
     - test escape (droops read swapped)
     - each pass raises track, changes boot, waits a fixed guard settling time, then counts.
     - alano_seq; logic bench at counts 0 and 1 (pending)
   * - C4
     - The guards feed back to PIN through J2 and J3, and PIN is fed through 10 kOhm: a
       stiff-source stability bench overstates the pin buffer's margin by about 20 degrees.
     - binding row (phase margin)
     - stability measured in the channel with PIN through 10 kOhm and the loop broken at the
       pin buffer's own output.
     - stab bench (pm_pin_track, pm_pin_hold)

Third round
-----------

A review of the first landing: the netlists, benches and records were read, the channel and
the buffer alone were run at the three corners, and other mismatch draws than CI's were tried.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The buffer's summing currents lag the input hand-over (a slow feed mirror): a 100 ns
       ramp into vdd/2 overshoots by up to 0.34 V at slow_cold, and the guards overshoot the
       pin in the channel.
     - binding rows (droop, mode) and reliability
     - buffer revision 3: short-L tail and feed mirrors, a bleed that holds the off pair's
       tail, degenerated feed.
     - buf_step bench and row (excursion past the final value at most 50 mV); mode bench
   * - F2
     - pin_ratio_mc passes CI's draw by luck: another draw gives 3.6 at fast_hot.
     - binding row (pin_ratio_mc)
     - pin buffer offset sigma at most 1.5 mV at every level.
     - offset_mc, pin_ratio_mc; two more draws recorded in doc/review.md
   * - F3
     - J3's p-well on PIN is the emitter of a vertical PNP to the substrate that the kit's
       diode does not show; it carries its transport current at zero bias.
     - binding rows (pin_ratio, pin_ratio_mc)
     - the PNP estimated in the top level from the kit's pnp_05v5 by emitter area; J3 on a
       smaller p-well.
     - pin bench and pin_ratio_mc with the estimate in
   * - F4
     - The stab bench's hold cases are the rails-tied hold.
     - binding rows (pm_pin_hold, pm_out_hold)
     - hold cases with the BOOT latch held in its bootstrapped state, and checked.
     - stab bench
   * - F5
     - The drivers make before they break on BOOT edges: the rail tie and the guard TG
       overlap, and S2's well logic reads the slow guard ramp.
     - reliability, supply spikes
     - separate tie and well-control signals from alano_drv, each break-before-make.
     - drv bench and its row (drv_order); mode bench prints GUARD and OUT disturbance
   * - F6
     - The crossings of the specification's ranges were never run.
     - unknown failures at corners no row names
     - `make crossings`: each block's shortest bench at four crossing corners.
     - the crossings record in doc/review.md
   * - F7
     - A track shorter than S2's well delay kicks HOLD.
     - function at short tracks
     - a stated minimum track time of 1.5 us.
     - function bench, last level tracked for 1.5 us
   * - F8
     - The forced-HOLD ammeter of the droop bench was never checked against a floating hold.
     - binding row (droop) read on a wrong figure
     - one floating-hold run at fast_hot.
     - `make droopcheck` and its record in doc/review.md

Fourth round
------------

A review of the second version's plan (architecture.md, "Second version") by reading and
hand calculation, with two short probes of the channel: an on-resistance sweep at ss, 1.62 V,
-40 C and the mode stimuli at slow_cold.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - In the rails-tied hold S4 holds MID on VSS while S2's p-well sits on FB: S2's MID
       junction is forward by the held value.
     - reliability, seq_leak_ratio
     - S2's p-well on FB only in the bootstrapped hold, on VSS otherwise.
     - mode bench (S2's MID junction in the rails-tied hold); seq bench
   * - V2
     - A boosted S2 gate on an upward step at the start of track stands about 3.2 V across S2
       at fast_hot.
     - device stress
     - S2 closes first with MID at the held value or VSS; S1 then closes through a
       current-limited gate ramp.
     - stress row
   * - V3
     - The boost capacitor is charged only after a hold: a first track after power-up or EN
       never closes S2; a DC point cannot hold the boosted node; the boosted node leaks about
       0.2 V/ms at fast_hot.
     - function at power-up; benches read at a wrong point
     - C_b charged whenever S2 is off, a charge interval after START, a stated maximum track
       time; DC benches set the boosted node through a fixture checked by a transient.
     - wake and track_max rows; stab and offset transient checks
   * - V4
     - A slew-boosted tail alone gives 8.3 V/us; the fold currents that 17 V/us needs break
       the supply row.
     - mode row, supply row
     - a slew booster raising fold and tail currents together, with no quiescent cost; at
       most 140 uA a buffer.
     - buf_step slew figures; supply row
   * - V5
     - A 5 MHz buffer lags the pin's 96 ns edge by about 0.27 V by hand, 1.6 times more
       measured.
     - mode row
     - GUARD's lag at most 0.2 V at slow_cold, with f_u at least 10 MHz and the booster;
       checked on a pin step in hold before drawing.
     - mode bench, pin steps in track and hold (fwd_steps_mv)
   * - V6
     - settle_fast at 0.75 us fails on the pin's own pole at slow_cold.
     - minor
     - settle_fast at 1 us of track.
     - settle bench
   * - V7
     - R_on flat within 30% is out of reach and buys nothing.
     - minor
     - target dropped; R_on at most 5 kOhm stays.
     - make s2size

Fifth round
-----------

A review of the second landing: the leaf netlists, top level, main benches, layout scripts,
model bench, flow and RTL were read; CI was run on a clean clone, with offset_mc on another
draw and probe decks (forced transient fallback, stab over 13 levels, device headroom at
0.1 V).

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The stab bench accepts ngspice's transient fallback as an operating point: HOLD, set
       through 1 GOhm, sits at 0.349 V at every level, and the gains read 73 against 81 dB.
     - binding rows (headroom, phase margin, offset)
     - benches that set a level through a large element fail on the fallback and check HOLD,
       GUARD and OUT against each case's level; levels set by an element exact at DC.
     - stab and offset post scripts and their tests
   * - L2
     - At 0.1 V and fast_hot the extracted PMOS pair sits 6.5 mV into triode and the loop gain
       falls to 49 dB.
     - binding row (offset_mc)
     - a buffer whose stack fits at both ends, with a stack table at fast_hot; a row on the loop
       gain at the ends.
     - headroom_ends row (stab bench)
   * - L3
     - The flow's 5 ns input hold is stated only in the SDC.
     - minor
     - a reset synchronizer and inputs from 0 ns, or the tester's timing in the datasheet.
     - flow rows; logic bench reset test
   * - L4
     - The rails-tied track does not settle at slow_cold (605 kOhm).
     - minor
     - the boosted S2 in both modes; a rails-tied track in the function bench.
     - function bench
   * - L5
     - A pin driven before the supply stops the channel transient.
     - minor
     - power-up with the pin held at 0.1 V and 1.98 V in the mode bench.
     - mode bench
   * - L6
     - Each unit of a matched group sits in its own guard ring, so the dummies give no
       continuity.
     - minor
     - the units of a group in one diffusion row and ring, with dummies at the row's ends.
     - layout scripts
   * - L7
     - The model's leakage and pin current are never compared with the transistors.
     - minor
     - a record of the model against the droop and pin benches at fast_hot, 125 C.
     - make records

Sixth round
-----------

A review of the third landing (revision 4 of alano_buf): the buffer's schematic and layout
script, the stab, offset and mode benches with their post scripts and the records were read;
CI was run on a clean clone (2,325 s), with mismatch draws the project had not run and probe
decks of the buffer as a follower into 2 pF (operating points at tt and slow_cold, and a
bisection of the operating point with nodes pinned at their solution).

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The plan's slew formula is wrong for revision 4: the feed adds half the tail to each
       fold top, so the Miller currents of CC1 and CC2 add, SR = I_tail/(CC1 + CC2); 10 MHz at
       4.6 pF needs three times the pair's gm, which 140 uA a buffer cannot carry.
     - project row (mode)
     - speed apart from precision (revision 5): a guard path that needs no precision.
     - revision 5: buf_step slews, stab f_u, mode.fwd_steps_mv
   * - M2
     - The NMOS tail and the fold feed do not copy their diode: at slow_cold, 0.81 V, MNT
       carries 10% less than MNSW and MNF 19% less than MNSW/6.
     - binding row (offset_mc)
     - MNF from MNSW's finger; MNT cascoded or given drain room.
     - revision 5: offset bench without mismatch, stack table
   * - M3
     - Every operating point of the channel fails plain Newton and converges only by dynamic
       gmin stepping (about 600 iterations); one offset sample on another draw does not
       converge at all (seed 2, slow_cold, sample 20003).
     - binding rows (offset_mc, CI time)
     - the cause found and mended, or each bench's operating points started from a converged
       state; .option noopiter removed; iteration counts recorded.
     - offset and stab benches' logs with no gmin-stepping note; doc/review.md, M3
   * - M4
     - CI cannot carry the second version: 12,242 core-seconds of spec rows, 90% in mismatch
       samples, and make test on one core for about 9 minutes.
     - CI time
     - M3's fix, make test in parallel, waits cut and tolerances set by a convergence record,
       the same samples, seeds, levels, corners and both orders.
     - .ci/run's run time; the per-bench table in doc/review.md
   * - M5
     - The buffer's layout script carries a general channel router.
     - minor
     - each net's channel, track and column from a hand-written table.
     - revision 5: reading the layout script
   * - M6
     - The droop bench stops at tt, 85 C, 1.7 V ("timestep too small" at node pin on the
       nominal run and 10 of 20 samples): its forcing source drives HOLD to the new level the
       instant the pin steps, while the channel still tracks.
     - binding rows (droop, droop_mc)
     - force HOLD only in hold, with the forced and floating figures in agreement.
     - droop bench at tt, 85 C, 1.7 V, once; make droopcheck

Seventh round
-------------

A review of the revision 5 plan (architecture.md, "Revision 5: speed apart from precision" and
"CI time") against the specification and the revision 4 records, with probe decks of the buffer
alone as a follower into 2 pF. Not run: a channel-level stab at 1.5 pF, mismatch runs (the sigma
figures are Pelgrom arithmetic), a real booster circuit.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - 1.5 pF of Miller capacitance leaves 11 to 42 deg of margin and still misses 10 MHz.
     - binding rows (phase margin)
     - drop the capacitance target; plan speed from a table of non-dominant poles.
     - revision 5: stab bench, every loop
   * - P2
     - A boost into nsw cannot reach 17 V/us through the folds.
     - project row (mode)
     - fold-top copies of the full tail increment in both regions, or a path outside the folds.
     - revision 5: buf_step, mode bench
   * - P3
     - The 0.2 V lag does not follow from the plan's numbers, and a dead-zone boost risks a
       limit cycle.
     - project row (mode), phase margin
     - budget the lag from a transient of the pin-like edge; a stab case where a boost begins.
     - revision 5: mode bench, stab bench
   * - P4
     - The pin ratio needs a sigma of at most 0.85 mV at the range ends; revision 4 reads 0.99
       to 1.48 mV, and the speed fixes widen it.
     - binding row (pin_ratio_mc)
     - precision in alano_buf, speed in a separate path.
     - revision 5: offset_mc, pin_ratio_mc on three draws
   * - P5
     - Mending the operating point alone leaves about 8,600 core-seconds of spec rows: a pin
       run spends 76% of its time in its transient (8,496 points).
     - CI time
     - a budget of core-seconds per bench (pin 3,000, droop 2,700, offset 300, the rest 2,000);
       the pin transient's length and step limit cut to what its figure needs.
     - the per-bench table in doc/review.md

Eighth round
------------

A review of the guard-speed path chosen in revision 5's first part (doc/review.md, "Guard speed
path: the candidates"), by one reviewer who had no part in the choice, against the
specification, the architecture's revision 5, S2 and power-down sections and the third and
plan reviews. It read the record, the probe circuits and decks, and their post scripts, and ran
the candidates' decks and its own (benches/guard/review/, `make candreview`) on the schematic,
one thread a run: links that a circuit can give in place of the bound, a dead-zone link, and
the channel's settle and mode benches on split-band. Not run: the link in transistors,
mismatch with any link, extraction, tt, the supply row with the link, the function, droop and
pin benches, the crossings, the mode bench at tt and fast_hot.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - Split-band keeps S1 on alano_buf's output: the held error after 1 us of track reads
       326 mV at slow_cold with the link's bound, and a single pole at 1.29 MHz behind the
       pin's 96 ns leaves 1.75 mV at 1 us even without a slew limit.
     - the boosted S2's row (settle_fast)
     - say where S1's 1 us precision comes from: a fast node nulled by alano_buf on S1's side,
       or a pin buffer fast in slew and bandwidth.
     - part 2: `make settle1us` on the built path, every corner
   * - Q2
     - The bound (1 uA of limit at 10 kOhm, 10 mV from balance to limit) is under kT/q: a MOS
       limiter lags 196 and 222 mV (slow_cold, fast_hot), a differential pair 296 and 311 mV
       with J2 310 mV forward.
     - project row (mode)
     - a link specified by what a circuit gives, its conductance near balance and its current
       when open set apart (a switch outside a dead zone); the lag margin from C_f and XF.
     - part 2: the lag deck with the link in transistors; mode.fwd_steps_mv
   * - Q3
     - The lag was judged at slow_cold alone; split-band's binds at fast_hot (183 mV with the
       bound, 222 mV with the MOS limiter).
     - project row (mode)
     - the candidates' lag at slow_cold, tt and fast_hot.
     - part 2: `make candidates`
   * - Q4
     - The limited link returns GUARD slowly after an edge, while the junctions from PIN to the
       guards draw through the source: settle at 2 us 0.336 mV (fast_hot) and 0.308 mV
       (slow_cold) against the channel's 0.015 and 0.127 mV.
     - binding row (settle)
     - GUARD's return after an edge, to under about 1 mV well inside 1 us, a design figure of
       the link.
     - part 2: settle and the 1 us figure on the built path
   * - Q5
     - Power-down not worked out: C_f keeps its charge and only the link returns it; charged to
       VDD, 42 us against the 10 us wake row (arithmetic from a probe's 42 mV/us).
     - the power-down rows (wake)
     - C_f discharged, or the link bypassed, while EN is low and for a wake interval; BON held
       until GUARD is near PIN.
     - power-down: mode bench with EN edges, wake row
   * - Q6
     - The record's sigma at 0.1 V, fast_hot (0.94 mV for the channel, 0.92 mV with split-band,
       its own draw) misses the 0.85 mV aim without saying so, and an active link adds its
       offset to GUARD.
     - binding row (pin_ratio_mc)
     - state the miss; count the link's offset in part 2's sigma.
     - part 2: offset deck and pin_ratio_mc on three draws with the built link
