Design review
=============

The plan was reviewed by reading, before any design work, in two rounds. Each finding is a
failing case worked through the plan. The table keeps the case, its severity, the fix and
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
