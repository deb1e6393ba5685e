# Design review: findings and what holds them

The plan was reviewed eight times: findings R1 to R9 and cases C1 to C4 before design, F1 to
F8 after the first landing, V1 to V7 on the second version's plan, L1 to L7 after the
second landing, M1 to M6 after the third landing and P1 to P5 on the revision 5 plan. doc/design_review.rst keeps the failing cases and their
fixes. This table says which bench, test or run holds each one and what it shows now.

Three runs give the figures. "CI" is the `signoff run` of .ci/run on a clean clone, with
alano_buf and alano_tsw drawn and extracted and the other blocks schematic. "sweep" is
`signoff sim` of every bench at tt, slow_cold and fast_hot without mismatch, and "mc" the
same for pin, droop and offset with CI's mismatch samples; both ran before the buffer was
drawn (alano_tsw extracted, alano_buf schematic). Every row still missed is in
signoff/pending with its figure.

| # | finding | held by | result now (run) |
|---|---|---|---|
| R1 | S2's HOLD-side junctions not bootstrapped | droop bench: one transient through the held values up then down, signed leakage per level from the forced-HOLD current balance 10 to 12 us into each hold, HOLD forced only in hold (M6); wells of S2 on FB in hold | droop met: 0.069 mV/ms worst (fast_hot, CI of 80f7872); droop_mc 0.339 mV/ms worst of 60 samples (CI of 80f7872). The hold after the step down no longer drifts (F1) |
| R2 | T-switch dead band at slow_cold | `make s2size` (R_on of S1+S2 at slow_cold, leakage at fast_hot); function bench, 9 levels up and down, every corner | S2 feasibility still fails: no TG size meets both ends (24.5 kOhm worst at 1.04 V against 12 kOhm; 2.9 pA of S2 leakage at fast_hot). function met at every corner, 5.04 mV worst (fast_hot, CI of 80f7872). A gate-bootstrapped NMOS S2 is planned (architecture, "S2 with a boosted gate") |
| R3 | buffer headroom and spill-over hand-over at slow_cold | stab.gain_mid_db (headroom row); offset bench, 17 levels at every corner; stack table in alano_buf's notes | headroom met: 92.8 dB worst (slow_cold, CI of 80f7872); tightest devices MN4 and MN3 with 17 and 18 mV to spare at 0.1 V, slow_cold (stack table of revision 5, `make bufop`) |
| R4 | settling and slew at slow_cold | settle bench at every corner; stab prints each buffer's f_u | settle met: 0.489 mV worst (slow_cold, CI of 80f7872), with 20 ns source edges; revision 5 slews at 1.05 to 1.24 V/us at slow_cold, so the 2 us track leaves about half the row, and after 1 us of track the error is 367 mV (`make settle1us`) |
| R5 | pin ratio has no margin at the mismatch tail | pin bench: ratio and signed currents per level, the levels up then down in one transient and again at DC, worst of both; pin_ratio_mc | pin_ratio met: 34.9 worst with the PNP estimate in (fast_hot, 125 C, CI of 80f7872); pin_ratio_mc met: 13.8 worst of 60 samples (CI of 80f7872), 14.2 and 14.5 worst at fast_hot on seeds 2 and 3 |
| R6 | guard hand-over and power-up forward-bias pin-side junctions | mode bench (project row, at most 300 mV): BOOT edges both ways at 0.1 and vdd-0.1 V, two power-ups, full-scale pin steps | missed: 781 mV at slow_cold and at least 537 mV at every corner (CI of 80f7872, drawn buffer), J2 on the pin steps. See "Mode row" below |
| R7 | seq_leak_ratio: signs can cancel, resolution | seq bench: hold-node current balance in each pass's hold at mid-supply, signed; known-answer cases of pin, droop and seq in `make test`; F8's floating-hold run | seq_leak_ratio met: 4325 (tt, 125 C, CI of 80f7872). The floating-hold slope check is F8 |
| R8 | CI time | .ci/run prints its run time and each bench's cost in the channel's sign-off; `make tighten` reruns pin (125 and 27 C), droop and seq with tolerances ten times tighter | see the records below (M4) |
| R9 | sequencer counts and BOOT timing | alano_seq: count 0 taken as 1, boot changes one clock after track rises; seq bench | seq_passes met (2). Logic bench (tb/alano_seq_tb.sv): failures = 0 (`signoff sim ... logic`, RTL with the model); counts 0, 1 and 65535 crossed for n_track and n_hold, and boot moves only one clock after track rises. Stock flow: 0 violations, setup slack 60.61 ns (slow), hold slack 0.19 ns (fast) (`signoff sim ... flow`) |
| C1 | S2's wells on FB while MID jumps at the start of track | alano_tsw keeps S2's wells on the rails from S3 off until about 0.55 us after S1 closes (1.04 us at slow_cold); mode bench watches S2's junctions | fixed for the start of track. Full-scale steps during track still forward-bias S2, because the wells follow OUT while MID runs ahead by S2's RC (mode row) |
| C2 | full-scale pin step forward-biases J3 | mode bench applies full-scale steps in track and in hold; 8.5 pF MIM from PIN to VSS | J2 291 mV and J3 264 mV on the steps at slow_cold with the revision 2 buffer; with revision 3 (slower slew) J2 679 mV (CI). Open |
| C3 | sequencer counts of 0 or 1 hold in swapped modes | alano_seq waits SETTLE_CYCLES (16) after boot changes before counting n_track | fixed in the RTL, and met in the logic bench: in every hold clock the model's latched mode is the pass's own (pass 1 bootstrapped, pass 2 rails-tied), at counts 0 and 1 too, with the tt and fast_hot model figures. The planted fault seq_boot_on_hold (boot set where track falls) swaps the modes and fails 15 cases |
| C4 | pin buffer phase margin ignores the guards' feedback to PIN | stab bench opens XBP's loop at its own output inside the channel, PIN fed through 10 kOhm | met: pm_pin_track 60.5 deg worst (fast_hot, CI of 80f7872), with the revision 5 buffer's 6.6 pF a side (29.5 deg before the pin MIM) |
| F1 | buffer's large-signal response through its hand-over | buf_step bench and project row (excursion past the final value, at most 50 mV); mode bench | met: 1.99 mV worst (fast_hot, CI of 80f7872, drawn buffer), 1.03 mV at tt; revision 2 gave 132, 339 and 219 mV at tt, slow_cold and fast_hot |
| F2 | pin_ratio_mc passed CI's draw by luck | offset_mc, pin_ratio_mc; two more draws (record below) | met with the revision 5 buffer, drawn (CI of 80f7872): offset_mc 2.97 mV worst of 90 samples, each buffer's sigma 0.45 to 0.76 mV at every level; pin_ratio_mc 13.8 worst of 60 samples. Seeds 1 to 3 in "Buffer revision 5" below (0.88 mV the largest sigma, on seed 3) |
| F3 | vertical PNP under J3 | PNP estimate in the top level (39 kit pnp_05v5 devices by J3's 446 um^2 p-well, about 32 pA at ff, 125 C); pin bench and pin_ratio_mc | met with it in: pin_ratio 15.8, pin_ratio_mc 6.51 (CI). The estimate stands in the pin bench, the one that reads pin current: in the top level it stopped the mode transient at -40 C. J3 moved to L = 4 um on one shared drain, p-well 700 to 446 um^2 |
| F4 | stab bench's hold cases rails-tied | stab bench: the BOOT latch held at the case's level through 1 kOhm, and each case's latch state checked by the post script; rails-tied holds printed as pm_*_hold_ref | met: pm_pin_hold 61.3 deg, pm_out_hold 64.6 deg worst (fast_hot, CI of 80f7872), bootstrapped hold |
| F5 | drivers make before they break on BOOT edges | drv bench and project row drv_order (smallest gap between a finished break and its make, at least 2 ns); mode bench's GUARD and OUT disturbance | met: 6.16 ns worst (fast_hot, CI), BOOT rising 72 to 109 ns; on BOOT edges GUARD moves by 39 to 62 mV and OUT by 36 to 58 mV (sweep), mostly charge shared between GUARD and GL, GU |
| F6 | crossings never run | `make crossings` (record below) | every block's bench meets its rows at all four crossings |
| F7 | a track shorter than S2's well delay kicks HOLD | minimum track time 1.5 us; the function bench's last level is tracked for 1.5 us | function met with it: 4.26 mV worst (fast_hot, CI). In the sweep the short-tracked level reads the same error as the 2 us tracks at 0.1 V before it (-3.46 mV at fast_hot) |
| F8 | forced-HOLD ammeter never cross-checked | `make droopcheck` (record below) | the floating slope agrees with the forced figure within 6% at 0.1 V and 0.1% at vdd/2 |
| V1 | S2's p-well on FB in the rails-tied hold | the S2 revision (p-well on VSS outside the bootstrapped hold); mode bench prints S2's MID junction (fwd_s2n_mid_mv) | not built here: later work on S2 holds it |
| V2 | boosted S2 gate overstressed on an upward step | the S2 revision; stress row | not built here: later work on S2 holds it |
| V3 | boost charge only after a hold | the S2 revision; wake and track_max rows | not built here: later work on S2 holds it |
| V4 | a slew-boosted tail alone cannot give 17 V/us | buffer revision 4; buf_step prints slew_up_vus and slew_down_vus; supply row | open: no booster; revision 5 slews at 1.24 V/us up and 1.05 V/us down at slow_cold (buf_step, CI of 80f7872); one buffer draws 139.6 uA at tt, vdd/2 (`make bufop`); the guard's speed is to come from the separate path (candidates below) |
| V5 | GUARD lags the pin's 96 ns edge | mode bench, fwd_steps_mv (pin steps in track and in hold, a step up in hold added) | open: pin steps 531 to 781 mV (CI of 80f7872), J2 behind GUARD; see "Mode row" and the candidates below |
| V6 | settle_fast at 0.75 us fails on the pin pole | settle bench with the settle_fast row (S2 revision) | not built here: later work on S2 holds it |
| V7 | R_on flat within 30% out of reach | `make s2size` record | target dropped in the plan; nothing to build |
| L1 | stab bench accepts the transient fallback | stab and offset post scripts fail on "Transient op" in run.log and on HOLD, GUARD or OUT more than 5 mV (stab) or 10 mV (offset) off each case's level; tests on a log that fell back, a missing log and each node off its level (tests/test_stab.tcl, tests/test_transients.tcl); HOLD in the stab bench set by a 1e12 H inductor from the source (exact at DC), the 1 GOhm beside it as the held input's AC ground | built: the CI run of f08c2ac (clean clone) printed no transient-fallback note, and the stab bench samples seven levels; on another draw (seed 2, slow_cold) one offset sample still fell back, and the post script failed it; with the offset bench's quasi-static levels (M3) all 30 samples of that draw give a figure (records below) |
| L2 | stack does not fit at 0.1 V, fast_hot | buffer revision 4 (wider bottom mirror, lower bl, longer top cascodes, standard-Vt output devices beside MPO and MNO); stack table at slow_cold and fast_hot in alano_buf's notes; headroom_ends row (stab.gain_ends_db, seven levels) | met: headroom_ends 59.9 dB worst (fast_hot, CI of 80f7872), offset_mc 2.97 mV worst of 90 samples (fast_hot, sample 27), alano_buf revision 5 drawn and extracted |
| L3 | flow input hold assumed | flow rows, logic bench | not built here: later work on the sequencer holds it |
| L4 | rails-tied track does not settle at slow_cold | the S2 revision; function bench | not built here: later work on S2 holds it |
| L5 | pin driven before the supply | mode bench power-up cases | not built here: later work holds it |
| L6 | matched units each in their own ring | layout/alano_buf.tcl: each matched group one kit device, one diffusion row in one guard ring, dummies at its ends continuing poly and diffusion | built for alano_buf at revision 5 (DRC- and LVS-clean, 31,530 um^2 (265.9 x 118.6 um)); alano_tsw's script unchanged |
| L7 | model leakage and pin current never compared | make records | not built here: later work on the model holds it |
| M1 | the plan's slew formula is wrong for revision 4 | buf_step slews, stab f_u; the guard path's candidates (below) | measured on revision 5: I_tail / (CC1 + CC2) = 1.26 V/us by hand at slow_cold against 1.24 V/us up and 1.05 V/us down (buf_step, CI); no booster is built on the folds, and the candidates' record shows an enhancer inside alano_buf cannot pass 0.59 V of lag at revision 5's 1.29 MHz (below) |
| M2 | the NMOS tail and the fold feed do not copy their diode | buf_op bench (`make bufop`): copy_tail_pct_K, copy_feed_pct_K, copy_worst_pct at seven levels, three corners; stack table in alano_buf's notes | met: MNT and MNF within 1.28% of MNSW wherever MSW steers the whole tail (schematic), from one 6 um finger at one Vds under cascodes; inside the hand-over MNT still falls short, 34% at 0.56 V, slow_cold ("Buffer revision 5" below) |
| M3 | every operating point fails plain Newton | iteration counts of one operating point before and after (below, "Operating points"); the offset bench's levels as one quasi-static transient from a single operating point; gmin-stepping notes in each bench's log | open in the circuit: no cause found in three recorded attempts and more (doc/failures.md), so every bench's operating point still needs gmin stepping and .option noopiter stays. The offset bench needs one operating point a run instead of 17 (about 1,050 to 1,190 Newton iterations a run instead of about 15,000), its 90 samples and 3 nominal runs give every figure within 0.04 uV of the former DC sweep, and seed 2 at slow_cold gives a figure on all 30 samples (2.05 mV worst). The stab bench's operating points (each an AC analysis's own) still need gmin stepping |
| M4 | CI cannot carry the second version | .ci/run's time and its table of each bench's cost (benches/post/cost.tcl); make test in parallel; waits cut with their settling figures; tolerances loosened only with `make tighten`'s record | met: .ci/run on a clean clone of f869a84 took 945 s on 8 cores, with 5,259 core-seconds of spec rows (10,818 before); make test 87 s (470 s before). See "CI time and each bench's cost" below. With revision 5: 1,303 s and 7,267 core-seconds (CI of 80f7872, two per-bench budgets missed) and 1,158 s and 6,579 core-seconds (CI of 36aec26, offset's budget missed, 353 against 300) ("CI time with revision 5") |
| M5 | the buffer's layout script carries a general channel router | reading layout/alano_buf.tcl; its table checks and tests/test_layout_routes.tcl | met: each net's tracks and columns in a routes table written by hand beside the device table; no assignment, cycle search or packing left; DRC- and LVS-clean at revision 5, 31,530 um^2 (265.9 x 118.6 um) ("Buffer revision 5", Layout) |
| M6 | the droop bench stops at tt, 85 C, 1.7 V | droop bench with HOLD forced only in hold and 0.2 us pin steps, run once at tt, 85 C, 1.7 V; `make droopcheck` | met: figures on the nominal run and all 20 samples at that point; the forced figure within 0.3% and 3.3% of the floating hold's (records below) |
| P1 | C_c of 1.5 pF leaves too little margin and misses 10 MHz | stab bench, every loop; the candidates' stab decks | the C_c target dropped: revision 5 has 6.6 pF on each fold node and 60 deg or more in the channel at every corner (pm_pin_track 60.5 deg worst, at fast_hot, CI); speed is left to the guard path. A pole table of alano_buf was not made, since no speed is planned inside it |
| P2 | a boost into nsw cannot reach 17 V/us | the candidates' record (slew enhancer) | not built: the enhancer was judged by hand (at least 0.59 V of lag at revision 5's unity gain) and not drawn; the chosen path leaves alano_buf's slew as it is |
| P3 | the 0.2 V lag does not follow, and a dead-zone boost risks a limit cycle | lag from a transient of the pin-like edge (benches/guard, `make candidates`) | measured for each candidate on the schematic: split-band 248 mV with a linear link, 176 mV with the bound of a current-limited one, the composite 611 mV, the slower pin 846 mV, the channel as it stands 855 mV (below); no dead-zone boost built |
| P4 | the pin ratio needs a sigma of 0.85 mV | offset_mc and pin_ratio_mc on three draws, drawn buffer (records in "Buffer revision 5") | met on CI's draw: each buffer's sigma at most 0.84 mV at the range ends; on seeds 2 and 3 at most 0.75 mV but for the pin buffer at 0.1 V, fast_hot on seed 3, 0.88 mV (doc/attempts/sigma_1.md); pin_ratio_mc 13.8 (CI's draw, every corner), 14.5 and 14.2 (seeds 2 and 3, fast_hot) worst on three draws at fast_hot, 125 C |
| P5 | mending the operating point alone leaves about 8,600 core-seconds | per-bench budgets (pin 3,000, droop 2,700, offset 300, the rest 2,000) against the cost table of .ci/run | within 25 minutes (1,303 s) and 8,000 core-seconds (7,267) in the CI of 80f7872, pin (2,592) and droop (2,089) within their budgets; offset (385 against 300) and the rest (2,201 against 2,000) missed there, in a run where the drv and flow benches, whose circuits did not change, took 1.5 times their time in the CI of f869a84; in the CI of 36aec26 (1,158 s, 6,579 core-seconds) only offset misses (353 against 300; "CI time with revision 5" below) |
| Q1 | split-band keeps S1 on alano_buf's output, so settle_fast (1 mV after 1 us) is out of its reach, which the choice did not say | settle bench at ttrack = 1 us on the built path, every corner (`make settle1us`); `make candreview` for the probe | open for part 2: with the link's bound the held error after 1 us reads 326 mV at slow_cold (the channel as it stands 348 mV) and 0.93 mV at fast_hot (schematic); a single pole at 1.29 MHz behind the pin's 96 ns leaves 1.75 mV at 1 us even without a slew limit. Fix: part 2 says where S1's 1 us precision comes from (a fast node nulled by alano_buf on S1's side, as in the composite, or a pin buffer fast in slew and bandwidth) |
| Q2 | the link's bound cannot be built: 1 uA of limit at 10 kOhm is 10 mV between limit and balance, under kT/q | lag deck with the link in transistors at slow_cold and fast_hot; mode.fwd_steps_mv at every corner | open for part 2: links a circuit gives (`make candreview`, schematic): a MOS limiter lags 196 mV at slow_cold and 222 mV at fast_hot, a differential pair 296 and 311 mV with J2 310 mV forward against the mode row's 300; a dead-zone link 171 and 181 mV. Fix: the link specified by what a circuit gives (conductance near balance and current when open set apart: a switch outside a dead zone), and the lag margin won from C_f against GUARD's own capacitance and from XF, with room for extraction and mismatch |
| Q3 | the candidates' lag was judged at slow_cold alone, where split-band's binds at fast_hot | the candidates' lag at slow_cold, tt and fast_hot | open for part 2: the bound lags 174 mV at slow_cold and 183 mV at fast_hot, the MOS limiter 196 and 222 mV (schematic). Fix: the lag at three corners in `make candidates` |
| Q4 | the limited link returns GUARD slowly after each edge, and the junctions from PIN to the guards draw current through the source meanwhile | settle row and the 1 us figure on the built path, every corner | open for part 2: settle at 2 us with the bound 0.336 mV at fast_hot and 0.308 mV at slow_cold against the channel's 0.015 and 0.127 mV (schematic); 0.095 mV with a 10 uA link, 0.039 mV with the dead-zone link. Fix: GUARD's return after an edge, to under about 1 mV well inside 1 us, a design figure of the link |
| Q5 | power-down is not worked out for split-band: C_f keeps its charge and only the link returns it | mode bench with EN edges; the wake row (power-down revision) | open for part 2 (arithmetic from a probe at slow_cold: after power-up GUARD returns at about 42 mV/us; with C_f charged to VDD the return would take 42 us against the 10 us wake row). Fix: C_f discharged, or the link bypassed, while EN is low and for a wake interval; BON held until GUARD is near PIN |
| Q6 | the record's sigma at 0.1 V, fast_hot misses the 0.85 mV aim without saying so, and an active link adds its own offset to GUARD | offset deck and pin_ratio_mc on three draws with the built link | stated: the candidates' offset deck (schematic, operating points from zero, its own draw) reads 0.94 mV for the channel and 0.92 mV with split-band at 0.1 V, fast_hot; the channel's offset bench reads 0.67 to 0.88 mV there for each buffer on three draws, drawn ("Buffer revision 5"). Fix: the link's offset counted in the sigma of part 2 |

## Pin node (C2, C4)

The pin's own capacitance is mostly to the guards: 0.61 pF from J3's and J2's drains and
J3's p-well (AC probe of alano_esd, tt), against about 0.06 pF of wire to VSS. A step through
10 kOhm therefore moves the pin within a few ns, ahead of any buffer, and the guards' motion
feeds back onto PIN. In the pin buffer's loop this is a lag doublet,
1 - H = (1 + sRC_p)/(1 + sR(C_p + C_g)), with its pole near 40 MHz and its zero near 250 MHz,
close to crossover. Shrinking J3's p-well moved neither figure (pm_pin_track 29.47 deg at
fast_hot, mode 758 mV at slow_cold). A cap_mim_m3_1 from PIN to VSS moves the doublet below
crossover and makes it small, C_p/(C_p + C_g) = 0.93, and slows the pin to about 85 ns.
Runs with the revision 2 buffer:

| pin MIM | J2 forward on pin steps, slow_cold | pm_pin_track, fast_hot |
|---|---|---|
| none | 758 mV | 29.5 deg |
| 45 x 45 um (4.1 pF) | 565 mV | 52.8 deg |
| 55 x 55 um (6.1 pF) | 433 mV | 53.8 deg |
| 65 x 65 um (8.5 pF) | 291 mV | 53.9 deg |
| 70 x 70 um (9.8 pF) | mode transient stopped at slow_cold ("timestep too small" on GU) | not run |

65 x 65 um was chosen. Settle stays far inside its row (0.074 uV at slow_cold after 2 us). A
larger capacitor would need about 30 pF to keep the pin under the revision 3 buffer's slew,
which costs settle (a 300 ns time constant leaves about 1.7 mV after 2 us).

## Mode row

The row (project row, at most 300 mV) is missed, with four recorded attempts (doc/attempts/):

1. First landing, revision 2 buffer, no pin capacitor: 757 mV at slow_cold (CI), J2 on pin steps.
2. 8.5 pF pin MIM, break-before-make drivers and well control, revision 2 buffer: 623 mV at
   slow_cold, set by S2's NMOS junction at power-up; pin steps give J2 291 mV and J3 264 mV.
3. Revision 3 buffer with the same pin node: 881 mV at slow_cold, 626 at tt (sweep), and
   679 mV at slow_cold once the buffer is drawn (CI, J2 on the pin steps). The revision 3
   buffer slews at about 5.5 V/us at slow_cold against 10.5 for revision 2, so the guards and
   OUT lag the pin again.
4. Revision 4 buffer, no slew booster: pin steps 519 to 702 mV, BOOT edges 58 to 105 mV and
   power-ups 632 to 840 mV (schematic, mode bench by kind of event); CI below. The 2.2 pF
   Miller capacitors that keep 60 deg of margin where both pairs conduct at fast_hot slow the
   buffer to 2.8 to 3.9 MHz and 2.9 V/us down at slow_cold.

Revision 5 of the buffer (precision first, the first part of the plan's revision 5) is slower still:
781 mV at slow_cold (CI of 80f7872; pin steps 531 to 781 mV, power-ups 537 to 766 mV, BOOT
edges 95 to 136 mV). It is not counted as an attempt at the row: the guard's edge speed is
left to the separate path chosen below, not yet built.

What remains has three causes, none in the pin node. S2's junctions forward-bias on steps in
track because the wells follow OUT while MID runs ahead by S2's RC (tens of kOhm into 5 pF);
the gate-bootstrapped S2 below would cut that RC about tenfold. At power-up S2's p-well
couples up through its deep n-well on VDD while the logic is dead (a p-well pull-down in
alano_tsw would hold it), and J3 opens because START is high during the supply ramp (a
power-good condition in alano_bias). The pin steps themselves need a buffer that slews at
about 17 V/us at slow_cold with f_u of 10 MHz: the slew booster of the plan (not built) and a
flatter gm over the hand-over, so that the Miller capacitors can shrink, are the fixes not yet
tried. The out_of_reach key is off the row while they are.

## Buffer revision 5: precision and true copies (M2, M5, P4)

Revision 5 keeps alano_buf precise and leaves the guard's edge speed to a separate path
(architecture, "Revision 5: speed apart from precision"; the candidates below). What changed
against revision 4, each size's reason beside it in xschem/alano_buf.sch:

| devices | revision 4 | revision 5 | why |
|---|---|---|---|
| MN1/MN2 (lvt) | 16/9 | 48/8 | 0.39 mV sigma of Vt difference (was 0.64), and gm/Id up against the loads' mismatch |
| MP1/MP2 (lvt) | 96/5 | 160/6 | 0.50 mV sigma of Vt difference (was 0.70); W/L kept near 27 for its headroom at 0.1 V |
| MN3/MN4 | 60/3 | 120/4 | 0.22 mV sigma of Vt difference (was 0.35) and 30 mV less Vdsat, given to the PMOS pair by RBNC (84 um, was 90) |
| MPS1/MPS2, MPFD | 72/2, 24/2 | 108/2.5, 36/2.5 in 18 um fingers | 0.50 mV sigma (was 0.69), and the 1:3 finger for finger |
| MNSW, MNT, MNF | 12/1, 12/1, 2/1, each at its own Vds | six, six and one 6/1 fingers under cascodes MNSWC, MNTC, MNFC on vbn | M2: the tail and the feed copy their diode at one Vds |
| MPT | 100/4 | 105/4 | 5% more tail for the settle row on the extraction (doc/failures.md) |
| CC1, CC2 | 33x33 um, 2.2 pF each | 80x20 um on metal 3 with a second 80x20 um MIM stacked on metal 4-5, 6.6 pF each | the larger devices' poles and gm; 60 deg of margin in the channel |

The sigma figures in the table are the kit's Pelgrom terms (sw_mm_vth0 of each device over
the square root of its area). Probe decks of the buffer alone, with each pair's term times its
gm over the input pair's (not committed), put the offset sigma at 0.56 to 0.73 mV at the range
ends at fast_hot and slow_cold, and 200 mismatch samples of the buffer alone at an earlier point of
the design (MN1/MN2 32/8, single 40x40 um capacitors stacked; same probes) read 0.61 to
0.71 mV there.

### Offset sigma and the pin ratio on four draws (P4)

offset_mc in the channel with the drawn buffer extracted, 30 samples a corner
(`signoff sim signoff/alano.toml offset --corner fast_hot,slow_cold --samples 30 --seed N` on
commit b21a594, the final design; sigma by `tclsh benches/post/spread.tcl`), and CI's own draw
(the CI run of 80f7872, samples 1 to 30, which no --seed gives). Worst sample of the row, then each buffer's sigma at 0.1 V, vdd/2 and vdd-0.1 V (mV):

| draw | corner | worst sample | pin buffer sigma | output buffer sigma |
|---|---|---|---|---|
| CI's | fast_hot | 2.97 mV (27) | 0.75, 0.45, 0.49 | 0.76, 0.49, 0.57 |
| CI's | slow_cold | 2.23 mV (27) | 0.71, 0.48, 0.47 | 0.66, 0.53, 0.53 |
| seed 1 | fast_hot | 2.30 mV (10017) | 0.69, 0.42, 0.49 | 0.84, 0.48, 0.58 |
| seed 1 | slow_cold | 1.62 mV (10017) | 0.59, 0.47, 0.47 | 0.75, 0.56, 0.55 |
| seed 2 | fast_hot | 2.47 mV (20029) | 0.74, 0.39, 0.52 | 0.71, 0.41, 0.58 |
| seed 2 | slow_cold | 1.91 mV (20029) | 0.63, 0.51, 0.51 | 0.62, 0.54, 0.54 |
| seed 3 | fast_hot | 2.52 mV (30028) | 0.88, 0.56, 0.71 | 0.67, 0.44, 0.53 |
| seed 3 | slow_cold | 1.93 mV (30025) | 0.75, 0.66, 0.65 | 0.59, 0.52, 0.51 |

On CI's draw every sigma at the range ends is at most 0.76 mV (the output buffer at 0.1 V,
fast_hot), within the 0.85 mV aim, and so on seeds 1 and 2 (0.84 and 0.74 mV at most); on
seed 3 the pin buffer at 0.1 V, fast_hot reads 0.88 mV, a miss of the aim
(doc/attempts/sigma_1.md), its other figures at most 0.75 mV. Revision 4 read 0.66 to 1.48 mV on its three draws (records below, "Other mismatch
draws"). A draw is a draw of every finger of the extraction, and a change of the layout draws
some devices anew: on two earlier drawings of revision 5 (fd6eea4, with 5% less tail and
twice the bleed, and a8f4c5a, with twice the bleed) the same seeds read 0.62 to 0.93 mV and 0.63 to 0.80 mV for the
buffer at 0.1 V, fast_hot, whose sigma over these nine draws of thirty is about 0.75 mV (pin
buffer) and 0.68 mV (output buffer). On the schematic (commit acf633f) the same three seeds
read 0.46 to 0.76 mV at the range ends.

pin_ratio_mc, 20 samples at fast_hot, 125 C (`signoff sim signoff/alano.toml pin --corner
fast_hot --samples 20 --seed N`, commit b21a594, extracted): 14.51 on seed 2 (sample 20017) and 14.16 on seed 3 (sample 30018); CI's draw in the CI run below. Revision 4: 9.96 on
CI's draw and 5.44 on a draw the project never ran. The CI run's figures at all three corners
are in the README.

### Copies and the stack (M2)

The buf_op bench (`make bufop`: benches/buf_op.spice and benches/post/buf_op.tcl, the buffer
alone as a follower biased by alano_bias, schematic, since it reads the devices by name) prints
the stack table of xschem/alano_buf.sch and each copy at seven levels. MNT and MNF copy MNSW
within 1.28% wherever MSW steers the whole tail (at least 90% of MNSW's largest current):
1.28% at slow_cold (MNT at 0.81 V), 0.42% at tt and 0.44% at fast_hot (commit b21a594). Revision 4: MNT 10% and MNF 19% low at slow_cold, 0.81 V. Inside the hand-over
the tail's cascode has no room and MNT falls short (34% at 0.56 V, slow_cold; 26% at 0.3 V,
fast_hot, where MSW steers a few uA), as revision 4's did (70% there); the bench prints those
levels as copy_tail_pct_K. The buffer's own supply at tt is 139.6 uA at vdd/2, the supply row's
level, and 111 to 146 uA over the range (idd_buf_ua_K; revision 4's probe read about 138 and
146 uA). The bleed into nsw was halved to hold the 140 uA at vdd/2 with 5% more tail.

### Systematic offset (aim 0.25 mV), phase margin, speed

- Systematic spread without mismatch: missed at fast_hot, 0.40 mV at least (0.536 mV at 0.1 V
  against 0.139 mV at vdd/2, schematic); 0.13 and 0.11 mV at tt and slow_cold. The attempt,
  its cause and the fix that meets it at an area cost are in doc/attempts/systematic_1.md.
- Phase margin of both buffers in the channel, track and hold, every corner: at least 60 deg
  (CI of 80f7872: pm_pin_track 60.5 to 69.2 deg, pm_pin_hold 61.3 to 69.9, pm_out_track 64.1 to 71.4, pm_out_hold 64.6 to 72.4 deg over the corners).
- Speed: unity gain 1.2 to 1.8 MHz in the channel (stab) and slew 1.05 to 3.26 V/us (buf_step),
  both CI of 80f7872. The slew follows M1's formula: by hand, I_tail / (CC1 + CC2) =
  16.6 uA / 13.2 pF = 1.26 V/us at slow_cold (revision 4's measured tail of 15.8 uA, 5% more),
  against 1.24 V/us up and 1.05 V/us down measured.
- settle (2 us of track): 0.489 mV worst at slow_cold (CI of 80f7872). The held error after 1 us of track (`make settle1us`, the
  settle bench at ttrack = 1 us, drawn buffer, commit b21a594), a figure and not yet a row:
  27.3 mV at tt, 367 mV at slow_cold and 2.33 mV at fast_hot (err_max; the step down sets each). The boosted S2 needs 1 mV there; the pin buffer's speed through S1 sets it, and
  the guard path below does not move it as chosen (S1 stays on alano_buf's output).

### Layout (M5)

layout/alano_buf.tcl draws the buffer from tables written by hand: the devices (total W, L,
fingers drawn, nets), the resistors, the two stacked Miller capacitors (a cap_mim_m3_1 with a
cap_mim_m3_2 over it, 80 x 20 um each) lying over the resistor row, the matched groups with
their finger orders (each one diffusion row in one guard ring, common centroid checked), the
rows, the quiet input tracks, and the routes: for each net its tracks as channel/track and the
x of its metal 4 columns. No procedure assigns channels or packs tracks; the routes table was
started once from the former router's choice and is kept by hand. What remains draws from the
tables and checks them against the placement (two nets meeting on a track, stubs from two
sides crossing, a column too close to another, across the quiet span or across a capacitor's
row, a track near a capacitor's metal 3); each check stops the build with a message and has a
test case in tests/test_layout_routes.tcl. The area is 31,530 um^2 (265.9 x 118.6 um), 10% over revision 4's
28,557: revision 5 about doubles the gate area of the pairs, mirror and spill sources and adds
the cascoded tail mirror, while the capacitors over the resistors and wider fingers hold the
rows to 266 um. DRC-clean (KLayout and Magic) and LVS-clean (`signoff run
signoff/alano_buf.toml`, SIGNOFF PASS; buf_step on the extraction 0.77 to 1.99 mV (CI of 80f7872)).

## Guard speed path: the candidates (revision 5)

The four candidates of architecture.md ("Revision 5: speed apart from precision") were sketched
in transistors as probe subcircuits and run beside the channel as it stands. Everything here is
from the schematic of every block (`signoff sim --schematic`: alano_buf revision 5 as first drawn up
(commit acf633f's sizes), alano_tsw's schematic, not the drawn cells), one thread a run, no extraction.
Figures are from `make candidates` at commit 162280b (build/cand; later commits changed the
decks' comments only); revision 4 figures in brackets are from `make candidates` at commit
71d629d, before the merge, with the lag deck's earlier 10 us windows and the offset deck's
operating points from zero (every other deck the same). Circuits and decks are in benches/guard/
(cand.toml lists them); the figures come from benches/post/guard_lag.tcl, guard_stab.tcl and
guard_offset.tcl (tests/test_guard_*.tcl) and the supply bench's post script.

- lag: the channel powered up from 0 V, the source stepping 0.1 V <-> vdd-0.1 V through 10 kOhm
  with 2 ns edges, up and down in track and in the bootstrapped hold; the lag is the largest
  abs(GUARD - PIN) from each edge to the next, and GUARD must sit within 20 mV of PIN before each
  edge or no figure is given. slow_cold.
- margins: Tian's method at each loop's own driver pin (pin: XBP, fast: the fast path's driver,
  out: XBO), at 0.1 V, 0.3 V and vdd/2, in track and in the bootstrapped hold, with the channel's
  loads and the 10 kOhm source, so that the pin node's feedback through the junctions is in each
  loop. fast_hot. A composite's "pin" loop is its outer loop, its "fast" loop the inner one
  opened at the follower's output, which holds the outer loop too.
- GUARD's DC error: abs(GUARD - PIN) at the margin cases' operating points, no mismatch,
  fast_hot (125 C).
- sigma: GUARD - PIN at DC at 0.1 V and vdd-0.1 V, 30 mismatch samples at fast_hot with signoff's
  seeds; signoff's sigma, the same as benches/post/spread.tcl's (n - 1).
- supply: the supply bench's stimulus and post script (track and hold, pin at vdd/2), tt.

### What each candidate is

1. Split-band guard drive (benches/guard/split.spice): a small fast follower XF drives GUARD
   through C_f, a 100 x 100 um cap_mim_m3_1 (about 20 pF); alano_buf follows on its own output
   BO (INN = BO), which feeds S1 as GUARD does today and reaches GUARD through R_f, 0.35 x 165 um
   of res_high_po (165 kOhm at tt, 155 at fast_hot, 177 at slow_cold, from the resistor alone).
   XF (benches/guard/fol.spice) is two single-stage current-mirror OTAs whose outputs join (an
   lvt NMOS pair into a PMOS mirror, an lvt PMOS pair into an NMOS mirror), loaded only by its
   output and biased from the pin buffer's own bias line: 4.5 IB by design, and the supply rises
   48 uA at tt. C_f is about 15 times GUARD's own capacitance to the rails once XBP's input and
   S1 are off it (1.35 pF, from an edge in an exploratory probe on revision 4). A second point,
   R_f at a third (55 kOhm at tt, split50.spice), shows the trade.
2. Composite with an offset null (comp.spice): XF drives GUARD alone (INN = GUARD); alano_buf
   compares PIN with GUARD as today and drives XF's auxiliary PMOS pair (tail IB, about half of
   XF's gain at the range ends) against XF's bias diode REF. S1 stays on GUARD.
3. Slew enhancer in alano_buf: not sketched in transistors (below).
4. A slower pin (slowpin.spice): one more cap_mim_m3_1 of 26 x 26 um on PIN, about 1.4 pF, which
   takes the pin's time constant from 96 to about 110 ns at cap high, the most that settle and
   settle_fast allow.

### Figures

| candidate | lag, track / hold, slow_cold | margin: pin / fast / out, fast_hot | GUARD's DC error, fast_hot | sigma at 0.1 V / vdd-0.1 V, fast_hot | supply, tt |
|---|---|---|---|---|---|
| the channel as it stands (reference) | 855 / 854 mV [738 / 736] | 60.9 / - / 64.5 deg [59.9 / - / 61.5] | 0.54 mV [0.81] | 0.94 / 0.44 mV, mean -0.60 / -0.43 [1.24 / 0.93] | 288.9 uA [288.0] |
| 1. split-band, R_f 165 kOhm | 248 / 248 mV [156 / 156] | 62.2 / 100.6 / 64.5 deg [60.7 / 100.8 / 61.5] | 3.30 mV [3.53] | 0.92 / 0.43 mV, mean -3.33 / -3.49, worst sample -5.16 mV [1.22 / 0.91] | 336.9 uA [335.9] |
| 1. split-band, R_f 55 kOhm | no figure: the transient stalled (below) | 62.3 / 104.8 / 64.5 deg | 1.47 mV | not run | not run |
| 1. split-band, ideal current-limited link in place of R_f (a bound) | 176 / 176 mV | 62.8 / 115.9 / 64.5 deg | 0.72 mV | not run (the link is R_0 at DC: as R_f 165 kOhm, with 0.18 mV of shift) | not run (the link is behavioural) |
| 2. composite | 611 / 319 mV [572 / 314] | 70.3 / 63.2 / 61.5 deg [57.2 / 56.1 / 60.1] | 0.57 mV [0.87] | 0.94 / 0.49 mV; on sample 19 the null sits on the rail (B = 1.98 V) and GUARD is -1.63 mV off against the reference's -0.33 [1.24 / 0.92] | 347.0 uA [346.1] |
| 3. slew enhancer | not run; at least 0.59 V by hand (below) | not run | not run | not run | not run |
| 4. slower pin | 846 / 845 mV [702 / 700] | 61.7 / - / 64.5 deg [60.5 / - / 61.5] | 0.54 mV [0.81] | alano_buf's own (the reference's): untouched | 288.9 uA [288.0] |

Targets: lag at most 0.2 V; every margin at least 60 deg; sigma at most 0.85 mV; supply at most
350 uA at tt.

The margins are the smallest over the three levels and both modes; "-" is a loop the candidate
does not have. Every probed loop holds 60 deg on revision 5 (the composite's did not on revision
4: 57.2 and 56.1 deg). The lag counts the whole window after each edge. The forward bias of J2
on the falling edges and of J3 on the rising ones (fwd_j2_mv, fwd_j3_mv, the same runs) sits at
most 73 mV and 44 mV under the lag of those edges for every candidate; split-band's are 248 and
232 mV.

Slew enhancer, by hand. An enhancer takes away the slew limit and leaves alano_buf's
small-signal speed. A single-pole follower of time constant tau_b on the pin's edge
(1.42 V, tau_p = 96 ns) lags at most 1.42 V x r^(1 / (1 - r)), r = tau_b / tau_p, with unlimited
slew. alano_buf revision 5 crosses unity at 1.29 MHz at slow_cold (pin loop in track at 0.3 V,
`make candidates`, the reference's stab run at slow_cold): tau_b = 123 ns, r = 1.28, at least
0.59 V; revision 4's 2.8 MHz at slow_cold (the review's table) gives 0.39 V. The 0.2 V target
needs r <= 0.22, about 7.6 MHz by
this figure and 10 MHz by the 1.6 times that revision 3 measured against it, which P1 showed
costs the loop's margin. So no enhancer within alano_buf meets the target without a faster
buffer, and it was not drawn in transistors; its margin, sigma and supply were not run.

Where split-band's lag comes from (revision 5, the lag run's own record of XF's output FD and
alano_buf's BO): the lag peaks 0.8 to 0.95 us after the edge, when PIN has arrived and XF sits
40 to 44 mV from it, while BO, slewing, is still 432 to 452 mV behind; GUARD is 188 to 208 mV
behind XF. That is C_f's division (about 6% by the 1.35 pF, 90 mV of the edge) and the charge
that the lagging BO draws from GUARD through R_f. On revision 4 the same circuit lagged 156 mV:
the lag follows alano_buf's slew through R_f, the very dependence that split-band is meant to
remove. GUARD's DC
error is the guards' leakage (their rail-side junctions) through R_f: 2.76 mV above the
reference over 155 kOhm at fast_hot, about 18 nA, and 0.93 mV over a third of it, in proportion.
Under 0.25 mV it would need R_f under about 14 kOhm, and by hand the pull through R_f would
then need C_f of hundreds of pF.

### The choice: split-band, with a non-linear link in place of R_f

Split-band is the only candidate within reach of the 0.2 V lag. The composite's follower
carries S1's hold capacitor and alano_buf's input pair (160/6 um PMOS, 48/8 um NMOS) in track
(611 mV) and its null range runs out at vdd-0.1 V on one sample of 30; the slower pin moves
the lag by 9 mV; the enhancer cannot pass 0.59 V. Split-band's fast loop has 100 deg, it leaves
alano_buf's loop and its sigma as they are (C_f blocks XF's offset: 0.92 / 0.43 mV against
0.94 / 0.44), and it costs 48 uA at tt (336.9 uA against the 350 uA row) and a 100 x 100 um
MIM. As probed, with a linear R_f, it misses twice: 248 mV of lag, and a systematic 2.8 mV on
GUARD that the pin ratio reads as offset. Both come from R_f alone, so the next step builds
split-band with a link from BO to GUARD that is low-resistance near balance (DC error under
0.25 mV with about 18 nA of guard leakage) and passes little current while BO is far from GUARD
(a current-limited link, or a switch that opens while abs(BO - GUARD) is above a dead zone
wider than the offsets). A behavioural bound of such a link (benches/guard/splitlink.spice,
I = I_lim tanh((BO - GUARD) / (I_lim R_0)) with R_0 = 10 kOhm and I_lim = 1 uA, run by
`signoff sim benches/guard/cand.toml lag_splitlink --corner slow_cold --schematic` and
stab_splitlink at fast_hot, on the decks committed in 3a1d890; not part of `make candidates`) lags
176 mV, with XF 38 mV from PIN and GUARD 138 mV behind XF at the peak (C_f's division and 1 uA
of pull), margins 62.8 / 115.9 / 64.5 deg and GUARD's DC error 0.72 mV (0.18 mV over the
reference's). The link in transistors is not designed or run here; the choice stands on it and
goes to the reviewer with it.

### Not run

- The slew enhancer in transistors (by hand only, above).
- The current-limited link in transistors (only its behavioural bound, above), and with it the
  lag at other corners, supply and mismatch.
- split-band at R_f 55 kOhm: its lag transient at slow_cold stalled (not finished in the bench's
  5 minutes; the other lag runs take about a minute). Shortened copies of the deck (exploratory)
  reach 17.0 us in 10 s and do not reach 17.5 us in 90 s: it stalls 1.0 to 1.5 us after the first
  rising edge, while BO slews up toward vdd-0.1 V. Its loops are not the cause by the small
  signal: `signoff sim benches/guard/cand.toml stab_split50 --corner slow_cold --schematic`
  gives 74.4 / 101.1 / 75.1 deg (stab_split there: 74.4 / 95.8 / 75.1 deg, GUARD's DC error
  0.22 mV at -40 C). The cause was not found. Its supply and mismatch were not run.
- Mismatch at slow_cold: on revision 5 the reference fell back to ngspice's transient operating
  point on 2 of 30 samples with operating points from zero at each end and on 1 of 30 with the
  DC sweeps, and the composite on 2 of 30 (from zero; not run with the sweeps), so those runs give
  no figure and `make candidates` runs fast_hot only. On revision 4 (71d629d): reference
  1.08 / 0.77 mV,
  split-band 1.07 / 0.77 mV, composite 1 of 30 fell back. alano_buf revision 5's own sigma at
  slow_cold is not in this record.
- settle, settle_fast, function, the mode bench (power-up, BOOT edges), pin_ratio and droop with
  any candidate; the lag at tt and fast_hot; the margins at slow_cold (reference only) and at
  seven levels; the crossings; layout and extraction.

### Review of the choice (Q1 to Q6)

One reviewer who had no part in the choice read the record and ran the candidates' decks and
its own (benches/guard/review/, `make candreview`, schematic): links that a circuit can give,
a dead-zone link, and the channel's settle and mode benches on split-band. Its six findings are
in the review table (Q1 to Q6) with their fixes, and in doc/design_review.rst (eighth round).
The choice stands as the direction for part 2 with them: split-band's link is to be specified
by what a circuit gives (Q2) and judged at three corners (Q3), with GUARD's return after an
edge as a figure of its own (Q4), a defined state in power-down (Q5) and its offset counted
(Q6); and part 2 must say where S1's 1 us precision comes from (Q1), which split-band as probed
does not give. The record above is from commit 162280b, before the input tail and the bleed of
the final revision 5 buffer; `make candidates` is to be rerun on part 2's buffer.

The design failures met in the probes (exploratory decks, not kept) are in doc/failures.md,
"Guard-speed candidates: failures in the probes".

## Records outside CI

### Floating-hold droop (F8)

(The same check on the droop bench as changed for M6 is under "Droop bench at tt, 85 C, 1.7 V
(M6)" below.)

`make droopcheck` at fast_hot, 125 C, schematic with alano_tsw extracted, revision 3 buffer.
OUT's slope in a floating hold of 1 ms against the droop bench's forced figure:

| hold | forced, 25 to 27 us | floating, 25 to 27 us | floating, 100 to 950 us |
|---|---|---|---|
| vdd/2, after a step down | -0.0129 mV/ms | -0.0129 mV/ms | -0.0134 mV/ms |
| 0.1 V, after a step down | -0.259 mV/ms | -0.274 mV/ms | -0.276 mV/ms |

The same run with the revision 2 buffer read +18.3 mV/ms in the early window at 0.1 V (forced
18.28) and -0.145 mV/ms over the long window: the forced ammeter was right, and the miss was
a settling transient of the output buffer, which revision 3 removed.

### Crossings (F6)

`make crossings`: the shortest bench of each block once at ss 1.98 V -40 C, ff 1.62 V 125 C,
ff 1.98 V -40 C with res and cap high, and ss 1.62 V 125 C with res and cap low, revision 3
buffer, alano_tsw extracted. Every row met:

| bench (block) | ss 1.98 V -40 C | ff 1.62 V 125 C | ff 1.98 V -40 C, rc high | ss 1.62 V 125 C, rc low |
|---|---|---|---|---|
| startup time (alano_bias) | 0.13 us | 0.20 us | 0.16 us | 0.24 us |
| startup current | 8.34 uA | 11.8 uA | 8.20 uA | 15.0 uA |
| buf_step (alano_buf) | 0.46 mV | 1.88 mV | 0.078 mV | 0.41 mV |
| drv_order (alano_drv) | 3.94 ns | 10.0 ns | 2.69 ns | 12.3 ns |
| tsw_leak (alano_tsw, at the corner's temperature) | 1.6e-5 pA | 3.07 pA | 4.8e-5 pA | 2.49 pA |
| function (channel) | 3.62 mV | 2.77 mV | 3.90 mV | 2.49 mV |
| pin_ratio at 125 C (alano_esd) | 21.4 | 17.8 | 21.4 | 18.9 |

The bias start-up at ff, -40 C, 1.98 V that the review feared (START near its threshold) came
up in 0.16 us. The first crossings run, with the revision 2 buffer, met every row too.

### Other mismatch draws (F2)

offset_mc with the revision 4 buffer, drawn and extracted, on CI's draw (the CI run of
f08c2ac) and on two more (`signoff sim signoff/alano.toml offset --corner C --samples 30
--seed N`). Worst sample of the row, then each buffer's sigma at 0.1 V, VDD/2 and VDD-0.1 V:

| draw | corner | worst sample | pin buffer sigma (mV) | output buffer sigma (mV) |
|---|---|---|---|---|
| CI's | fast_hot | 3.29 mV | 1.07, 0.81, 1.09 | 0.96, 0.66, 0.94 |
| CI's | slow_cold | 2.78 mV | 0.97, 0.95, 0.92 | 0.85, 0.78, 0.76 |
| seed 2 | fast_hot | 2.50 mV | 0.89, 0.65, 0.99 | 0.66, 0.50, 0.89 |
| seed 2 | slow_cold | 2.05 mV in 29 samples; sample 20003 gave no figure (transient fallback). With the offset bench's quasi-static levels: 2.05 mV (sample 20002) on all 30 | 0.81, 0.86, 0.82 (0.80, 0.86, 0.83 on all 30) | 0.69, 0.82, 0.79 (0.68, 0.81, 0.78 on all 30) |
| seed 3 | fast_hot | 3.48 mV | 1.10, 1.04, 1.48 | 0.88, 0.77, 1.23 |
| seed 3 | slow_cold | 2.99 mV | 0.98, 1.25, 1.17 | 0.78, 1.06, 1.03 |

offset_mc holds on every sample that gave a figure. The sigma aim of 1.2 mV is missed on seed
3 by the pin buffer at VDD-0.1 V, fast_hot (1.48 mV) and at VDD/2, slow_cold (1.25 mV), and by
the output buffer at VDD-0.1 V, fast_hot (1.23 mV). Seed 2's sample 20003 at slow_cold fell
back to ngspice's transient operating point and the post script failed it (doc/failures.md):
the L1 check holds there, but this draw still had one operating point that did not converge
at DC. The offset bench now solves one operating point at vdd/2 and reaches its 17 levels in a
quasi-static transient; the same draw then gives a figure on every sample (`signoff sim
signoff/alano.toml offset --corner slow_cold --samples 30 --seed 2`, this design). Revision 3 on the schematic, for comparison, read 4.41, 4.49 and 4.34 mV on the three
draws at fast_hot.

### Operating points (M3)

One `op` of the channel as the offset bench builds it (alano_buf and alano_tsw extracted, the
other blocks schematic), at vdd/2, counted with `rusage totiter` in probe decks (one thread,
not committed). The circuit did not change, so these counts are the same before and after:

| deck | tt | slow_cold |
|---|---|---|
| channel at vdd/2, no options | 648, dynamic gmin stepping | 764, dynamic gmin stepping |
| channel at vdd/2, the bench's options (noopiter, 1 TOhm shunts) | 480 | 629 |
| channel at 0.1 V | 2,161, true gmin stepping | 2,126, true gmin stepping |
| alano_buf alone as a follower with alano_bias, schematic | 613 | 582 |
| the same, extracted | 625 | 551 |

What changed is how often the benches start from the initial guess. The kit runs ngspice in
its HSPICE compatibility mode, in which every point of a DC sweep is a new operating point from
the initial guess (doc/failures.md). Newton iterations of one offset run, the same probe with
`rusage` added to the bench:

| offset bench | tt | slow_cold |
|---|---|---|
| before: 17-point DC sweep, every point by gmin stepping (5 by true gmin at tt) | 15,613 | 14,765 |
| after: one operating point at vdd/2, then the levels in a transient | 1,048 (241 time points) | 1,192 (236 time points) |

Gmin stepping by bench after the change, counted in the run logs of the CI run of f869a84 as
starts of dynamic or true gmin stepping (an operating point whose dynamic stepping failed
counts twice): offset 1 a run (its one operating point); stab 105 to 115 a run (each AC
analysis solves its own operating point); pin 7 to 8 (six DC points and the transient's
start; 11 operating points before); droop 2 (the transient's start, by true gmin stepping);
buf_step 1; function and settle 1 at two corners and none at the third; mode 1 at one corner;
drv, startup, supply and seq none (their supply ramps from 0 V, or, for drv, they hold no
buffer). No run.log of that CI has "Transient op". The cause of the cold-start failure is not
found after three recorded attempts on the buffer (doc/failures.md): the fold tops as ideal
sources, the class-AB control as fixed voltages, and the input stage cut to the PMOS pair with
every bias node held; alano_bias alone also fails from the guess. An operating point of the
stab bench without gmin stepping therefore still needs a circuit that converges from the
initial guess; the analysis points at the chain of diode-connected mirror inputs (IBIAS, nsw,
fd) and the bias cell's cascodes, which no attempt here resized.

### Droop bench at tt, 85 C, 1.7 V (M6)

`signoff sim signoff/alano.toml droop --corner tt --at temp=85 --at vdd=1.7 -j 2` (one --at a
key; a comma is read as a sweep): with the former deck the nominal run stopped at 32.05 us
("timestep too small" at node pin). Forcing HOLD only in hold, with 20 ns pin steps, stopped
earlier, at the first step (16.07 us): the forcing was not the whole cause. With HOLD forced only
in hold and 0.2 us pin steps, droop reads 0.00219 mV/ms and droop_mc gives a figure on all 20
samples, 0.00213 to 0.0291 mV/ms (sample 19); no run fell back to the transient operating
point. A 50 ns step limit against the bench's 200 ns moved droop_max by 0.45% there. Run again
on the bench as CI runs it (chgtol 1e-13, commit f869a84; `-j 8`, build/sim/droop_m6, not
committed): droop 0.00219894 mV/ms, droop_mc 0.0021263 to 0.029225 mV/ms (sample 19) on all
20 samples, no transient fallback.

F8's check after the change (`make droopcheck`, fast_hot, 125 C, before chgtol was raised; the
droop bench's fast_hot figures did not move with it, 0.134902 mV/ms both ways; mV/ms):

| hold | forced (droop bench) | floating, 10 to 12 us | floating, 100 to 950 us |
|---|---|---|---|
| vdd/2 | -0.005715 | -0.005732 (0.3% from forced) | -0.007067 (only 0.0014 mV/ms apart) |
| 0.1 V | -0.1349 | -0.1393 (3.3%) | -0.1412 (4.7%) |

### make test

make test runs each test file in its own tclsh and run folder, side by side on the machine's
cores (TEST_JOBS sets fewer), and sums the files' closing lines. Timed on 8 cores: 470 s
before (the former runner, 257 cases, one core, load 6 to 10 from other work), 115 s after
(290 cases, load 2 to 6) and 87 s on this design (309 cases, with the offset and pin tests of
this change). The longest file is the seq bench's known-answer pair, run side by side.

### CI time and each bench's cost (M4, P5)

Each bench's cost in the channel's sign-off, from the run folders (`tclsh
benches/post/cost.tcl build/signoff/alano/spec`, which .ci/run prints): a run is one thread, so
its time from its command file to its last file is its core-seconds. "Before" is `signoff run
signoff/alano.toml -j 4` on a clone of the last landed commit 3d0401b, beside other work on the
machine (load about 8 on 8 cores), not a CI run; its folders are the only ones of that design
kept. "First CI" is .ci/run on a clean clone of 5f14f5c (offset, pin, seq and supply benches
changed, droop's forcing changed); "this CI" is .ci/run on a clean clone of f869a84, with the
droop bench's chgtol raised. Both CI runs: 8 cores, empty HOME, exit 0.

| bench | budget | before: runs, core-s, longest run | first CI (5f14f5c) | this CI (f869a84): runs, core-s, longest run |
|---|---|---|---|---|
| buf_step | rest | 3, 12, 4 s (fast_hot) | 12 | 3, 11, 4 s (fast_hot) |
| droop | 2,700 | 63, 3464, 85 s (fast_hot_temp_125_sample_18) | 3125 | 63, 1601, 29 s (fast_hot_temp_125_sample_14) |
| drv | rest | 3, 54, 19 s (fast_hot) | 61 | 3, 56, 20 s (slow_cold) |
| flow | rest | 1, 73, 73 s (tt) | 87 | 1, 84, 84 s (tt) |
| function | rest | 3, 134, 45 s (fast_hot) | 157 | 3, 147, 52 s (fast_hot) |
| logic | rest | 1, 10, 10 s (tt) | 10 | 1, 12, 12 s (tt) |
| mode | rest | 3, 100, 34 s (fast_hot) | 131 | 3, 113, 42 s (tt) |
| model | rest | 3, 273, 92 s (slow_cold) | 345 | 3, 322, 111 s (fast_hot) |
| offset | 300 | 93, 2040, 30 s (fast_hot_sample_7) | 277 | 93, 249, 4 s (slow_cold_sample_20) |
| pin | 3,000 | 64, 4014, 86 s (fast_hot_temp_125_sample_18) | 2193 | 64, 2105, 41 s (slow_cold_temp_125_sample_7) |
| seq | rest | 1, 110, 110 s (tt_temp_125) | 87 | 1, 87, 87 s (tt_temp_125) |
| settle | rest | 3, 146, 53 s (tt) | 94 | 3, 73, 25 s (fast_hot) |
| stab | rest | 3, 307, 105 s (slow_cold) | 367 | 3, 328, 119 s (slow_cold) |
| startup | rest | 3, 70, 26 s (tt) | 98 | 3, 64, 24 s (fast_hot) |
| supply | rest | 1, 11, 11 s (tt) | 7 | 1, 7, 7 s (tt) |
| the rest together | 2,000 | 1300 | 1456 | 1304 |
| all spec rows | 8,000 | 10818 | 7051 | 5259 |

The first CI took 1,246 s in all (spec rows 906 s of wall time, faults 209 s) with 7,051
core-seconds of spec rows; droop missed its budget there (3,125). This CI took 945 s in all
(spec rows 666 s, faults 187 s; make test's longest file 74 s) with 5,259 core-seconds: every budget is
met. The first CI's log and this CI's run logs show no transient-fallback note. Per-sample costs went
from about 63 to 33 s (pin), 55 to 25 s (droop) and 22 to 2.7 s (offset). What was cut:

- offset: one operating point at vdd/2 and the 17 levels in a quasi-static transient, in place of
  17 operating points from the initial guess (M3 above; every figure of the 93 runs within
  0.04 uV of the DC sweep's).
- pin: levels of 15.5 us (18 before; the transient 77.7 us against 90.2), the bootstrapped
  current read 8 to 10 us after BOOT rises and the rails-tied 2 to 3.5 us after it falls, each
  with its settling figure beside it in the deck; reltol 1e-4 (1e-5), with its record; each DC
  level solved once (six operating points a run against ten, the same currents).
- droop: HOLD forced only in hold (M6), 0.2 us pin steps, a 200 ns step limit (50 ns) and chgtol
  1e-13 (1e-14), with their records.
- seq: START at 8 us (20) and the record 24 us long (40); supply: track and hold 6 and 4.2 us
  (13 and 10 us); each with its settling figure in the deck.

Samples, seeds, levels, corners and both orders are as before. The model bench (345 and 322
core-seconds, its longest run 111 to 116 s) and the stab bench (105 operating points a run by
gmin stepping) are now the largest of the rest.


### CI time with revision 5 (the CI of 80f7872)

.ci/run on a clean clone of 80f7872 (8 cores, empty HOME, exit 0) took 1,303 s in all (the
channel's spec rows 925 s of wall time, faults 247 s), with 7,267 core-seconds of spec rows.
Each bench's cost (`tclsh benches/post/cost.tcl`, as .ci/run prints it) against the CI of
f869a84:

| bench | budget | f869a84: core-s | 80f7872: runs, core-s, longest run | ratio |
|---|---|---|---|---|
| buf_step | rest | 11 | 3, 17, 6 s (slow_cold) | 1.5 |
| droop | 2,700 | 1601 | 63, 2089, 47 s (fast_hot_temp_125_sample_18) | 1.3 |
| drv | rest | 56 | 3, 82, 28 s (fast_hot) | 1.5 |
| flow | rest | 84 | 1, 119, 119 s (tt) | 1.4 |
| function | rest | 147 | 3, 206, 75 s (tt) | 1.4 |
| logic | rest | 12 | 1, 14, 14 s (tt) | 1.2 |
| mode | rest | 113 | 3, 212, 75 s (tt) | 1.9 |
| model | rest | 322 | 3, 559, 187 s (fast_hot) | 1.7 |
| offset | 300 | 249 | 93, 385, 6 s (fast_hot_sample_17) | 1.5 |
| pin | 3,000 | 2105 | 64, 2592, 50 s (fast_hot_temp_125_sample_2) | 1.2 |
| seq | rest | 87 | 1, 147, 147 s (tt_temp_125) | 1.7 |
| settle | rest | 73 | 3, 119, 42 s (tt) | 1.6 |
| stab | rest | 328 | 3, 610, 218 s (tt) | 1.9 |
| startup | rest | 64 | 3, 105, 38 s (slow_cold) | 1.6 |
| supply | rest | 7 | 1, 11, 11 s (tt) | 1.6 |
| the rest together | 2,000 | 1304 | 2201 | 1.7 |
| all spec rows | 8,000 | 5259 | 7267 | 1.4 |

The run stays within 25 minutes and within 8,000 core-seconds, and pin and droop within their
budgets; offset (385 against 300) and the rest (2,201 against 2,000) miss theirs. Two causes,
not parted by a run. The machine ran slower than at the CI of f869a84: drv and flow, whose
circuits and flow did not change, took 1.5 and 1.4 times as long, and the same drv deck at tt
timed 18, 22 and 24 s in single runs on the idle machine after this CI (about 19 s a run in the
CI of f869a84, 27 s in this one), so one run's time moves by a fifth from run to run. And the
buffer grew: the drawn revision 5 extracts to 219 devices and 370 capacitors a buffer against
revision 4's 195 and 328; an offset run spends about 4.5 s of its 6 s before its analyses
start (1.6 s of analysis, 1,309 Newton iterations, 270 time points; a timed copy of a CI run
folder's deck). The benches with the buffers in them grew most (mode, stab, model 1.7 to 1.9
times); which part of that is the slower buffer's and which the machine's was not measured. No bench was cut for this run: the two budgets stand missed on this record.

A second clean-clone .ci/run, on 36aec26 (the same design; docs, a post script's file reading
and the schematic's notes changed), took 1,158 s with 6,579 core-seconds of spec rows and every
row's figure as in 80f7872's run: pin 2,471, droop 2,115, offset 353, the rest 1,640 (stab 449,
model 389, function 183, mode 142, seq 103, settle 98, startup 94, flow 84, drv 63, buf_step 15,
logic 12, supply 8). drv and flow read about as in the CI of f869a84 there (63 against 56, 84
against 84), so on this run the machine was near its former speed: the offset bench misses its
300 core-seconds by itself (353, about 3.8 s a run, most of it the set-up before the analyses),
and the rest is within its 2,000. Not mended here.

### CI time and the mismatch samples (R8, the record of f08c2ac)

.ci/run of f08c2ac on a clean clone took 4,358 s, against the 25 minutes the plan aims at:
the aim is missed. `signoff run signoff/alano.toml` took 3,247 s for its rows and 357 s for
its faults, and `make test` about 17 minutes. Wall time of one mismatch sample in that run
(eight at a time on 8 cores), against the stop before this one:

| bench | samples | before (earlier CI) | this CI, tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pin | 20 a corner | 48 s | 179 s | 188 s | 148 s |
| droop | 20 a corner | 34 s | 127 s | 103 s | 125 s |
| offset | 30 a corner | 26 s | 46 s | 43 s | 47 s |

Two causes were measured here. First, the machine was slower than in the earlier CI: the
nominal pin and droop runs at tt of the earlier commit 688546f took 95 s and 66 s, one thread
each with two runs side by side, against 48 s and 34 s a sample in the earlier CI. Second, the
revision 4 buffer lengthens the transients: the same runs on this commit took 131 s and 79 s,
although the pin bench's bootstrapped part is 12 us instead of 30 and the droop bench's hold
15 us instead of 30. The offset sweep has 17 points instead of 33, each of which needs gmin
stepping. The stab bench
samples seven levels instead of three (229 s at fast_hot). The halving the plan asked for was
not reached, and no further cut was tried.

### Tolerance tightening (R8, M4)

`make tighten` (tests/tighten.tcl) reruns pin (at 125 C and at 27 C), droop and seq at tt with
every tolerance on the bench's option line divided by 10 (gmin and abstol 1e-16; reltol 1e-5 for
pin, 1e-6 for droop and seq), and the pin and droop step limits divided by 10, against the plain
benches. Run on the benches as changed here, before the pin bench's DC levels were each solved
once (the same operating points, not repeated); its output is not committed:

- pin at 125 C (reltol loosened from 1e-5 to 1e-4): every current and ratio moved 0.01% at most;
  the check figure tran_dev_pa (the transient against the operating points) read 5.0 against
  0.9 fA.
- pin at 27 C (the stretch row, which gates nothing): ratio_min moved 2.7% (101.1 against 98.4),
  the operating points' ratios up to 15% and the bootstrapped currents (5 to 20 fA) up to 47%.
  These move with gmin and abstol, which were not changed; reltol alone (1e-4 against 1e-5)
  moved ratio_min by 0.1% (doc/failures.md). So the 27 C figures miss the 1% record; the
  loosened reltol is not the cause.
- droop (step limit loosened from 50 to 200 ns): leakage moved 0.10% at most, the hold
  capacitance and droop_max 0.51%; the check figure leak_drift_pa (0.8 fA) moved 0.02 fA.
- seq: the tight run stops at 8.05 us ("timestep too small" at the forcing source), as the
  tight seq run stopped before; seq's tolerances are unchanged, and it has no tightened figure.
  This is a miss of the record, not a pass.

The earlier record (first landing's design): pin moved 0.00%, droop 0.03%, seq stopped.

## Open items

- Buffer revision 5 against the plan's target table (architecture.md, "Revision 5: speed apart
  from precision"), part 1 (alano_buf precise; the guard path is part 2):
  - met: the pin buffer's and the output buffer's offset sigma at most 0.85 mV at the range
    ends on CI's draw (0.84 mV worst, drawn) and on seed 2; pin_ratio_mc at least 6.5 on three draws; the
    tail and feed copies within 2% where the NMOS pair carries the tail; phase margin at least
    60 deg in the channel at every corner; offset_mc, headroom_ends, settle, buf_step,
    function and supply met (CI);
  - missed: the systematic spread at fast_hot (0.40 mV against 0.25 mV; doc/attempts/
    systematic_1.md); the sigma of the pin buffer at 0.1 V, fast_hot on seed 3 (0.88 mV;
    doc/attempts/sigma_1.md); the copies inside the hand-over (MNT 34% short at 0.56 V,
    slow_cold); the buffer's own supply at tt peaks at 146 uA at vdd-0.3 V against the 140 uA
    aim (139.6 uA at vdd/2, the supply row's level); the operating point still needs gmin stepping
    (M3).
  - The trade that set them: the precision that P4 asks for doubles the gate area of the pairs
    and mirror, and the 6.6 pF of Miller capacitance that keeps 60 deg with them slows the
    buffer (unity gain 1.3 to 1.6 MHz, 1 to 3 V/us) and the held value after 1 us of track
    (367 mV at slow_cold): the guard path of part 2 does not restore that, and the boosted S2's
    settle_fast (1 us) needs it.

- S2 architecture: a single nfet_01v8 S2 whose gate is bootstrapped to MID + VDD in track
  (constant Vgs) gives about 1.4 kOhm at every level at slow_cold and 0.39 + 0.39 pA of hold
  leakage at fast_hot, by estimate. It needs a boost capacitor and about five switches, no new
  port. It changes the architecture and needs the same review first. It would also close most
  of the mode row's S2 part.
- Pedestal of the chosen S2: up to 7.7 mV at vdd-0.1 V (block bench, fast_hot, first landing),
  against the 0.5 mV budget; the function row holds at 4.26 mV.
- Revision 3's output buffer sigma at fast_hot, 0.1 V (1.63 mV against the 1.5 mV aim) is
  superseded: revision 4 reads 0.96 mV there on CI's draw (records above).
- Hold leakage of the drawn T-switch at mid-supply changes sign with the output buffer's offset
  (about 0.3 nS across S2): S2's off channel conducts I_off/V_T near zero drain-source voltage.
- The supply bench stops at slow_cold ("timestep too small" on S2 at 19 ns); the supply row
  is judged at tt only, where it runs (288 uA).
- The stretch row reads 101 at tt, 27 C (CI of f08c2ac), 28.0 with revision 3 and 1.41 at the
  first landing: the pin MIM took the settling currents out of the transient's reading
  windows; the revision 4 buffer's smaller offset at tt (0.24 against 0.63 mV) is the likely
  cause of the rise, not checked by a run. The bootstrapped pin
  currents there are a few fA, near the benches' abstol and gmin times a volt, so the figure
  sits near the numerical floor.
