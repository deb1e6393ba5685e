# Design review: findings and what holds them

The plan was reviewed twice before design: findings R1 to R9 in the first round, and four
cases (C1 to C4) in a second round. doc/design_review.rst keeps the cases and their fixes.
This table says which bench, test or run holds each one and what it shows now. Figures are
from the schematic. "CI" means the `signoff run` of .ci/run, whose figures are in
signoff/pending for every row still missed.

| # | finding | held by | result now (run) |
|---|---|---|---|
| R1 | S2's HOLD-side junctions not bootstrapped | droop bench: one transient through the held values up then down, signed leakage per level from the forced-HOLD current balance 25 to 27 us into each hold; wells of S2 on FB in hold | the S2 part holds: every hold reached from below reads under 0.16 mV/ms at fast_hot (-0.75 pA worst), 0.21 mV/ms at tt. The row is missed at 18.3 mV/ms (fast_hot, CI) on the hold at 0.1 V reached by a step down: the output buffer's off NMOS pair settles slowly and couples into HOLD (doc/failures.md) |
| R2 | T-switch dead band at slow_cold | `make s2size` (R_on of S1+S2 at slow_cold, leakage at fast_hot); function bench, 9 levels up and down, every corner | missed: no TG size meets both ends. Chosen S2 (lvt 2/0.5 n, 16/0.5 p): 24.5 kOhm worst at 1.04 V against 12 kOhm; S2 leakage 2.88 pA at fast_hot (budget 3 + 1 pA). function still met at every corner (6.1 mV worst, fast_hot, CI). A gate-bootstrapped NMOS S2 is proposed below |
| R3 | buffer headroom and spill-over hand-over at slow_cold | stab.gain_mid_db (headroom row); offset bench fine sweep at every corner | headroom met: 86 dB worst (fast_hot), 98 dB at tt (CI); hand-over from a PMOS replica (0.59 V at slow_cold) |
| R4 | settling and slew at slow_cold | settle bench at every corner; stab prints each buffer's f_u | settle met (0.029 mV worst, fast_hot, CI); pin buffer f_u in track 7.1 MHz at fast_hot, 9.0 at slow_cold, 8.6 at tt (CI). Block bench slew 15.8 V/us rising, 12.9 falling at slow_cold: under the 18 V/us that C2 asks for |
| R5 | pin ratio has no margin at the mismatch tail | pin bench: ratio and signed currents per level, the levels up then down in one transient and again at DC, worst of both; pin_ratio_mc | pin_ratio met (29.5 worst, fast_hot, 125 C) and pin_ratio_mc met (6.88 worst of 60 samples) in CI; J3 side 6.2x the J2 side at ff, 125 C (block bench of alano_esd). The junction/channel split per level is printed by the block bench only |
| R6 | guard hand-over and power-up forward-bias pin-side junctions | mode bench (project row, at most 300 mV): BOOT edges both ways at 0.1 and vdd-0.1 V, two power-ups | row missed (757 mV at slow_cold, CI), from the pin steps of C2. The BOOT edges themselves stay under the row; power-up with the pin at 94% of VDD gives 511 mV on J3 at tt, because the rail tie is off below its threshold |
| R7 | seq_leak_ratio: signs can cancel, resolution | seq bench: hold-node current balance in each pass's hold at mid-supply, signed; known-answer cases of pin, droop and seq in `make test` | seq_leak_ratio met: 2394 (on -0.056 pA, off -134 pA, tt, 125 C). Slope cross-check of R7 not built |
| R8 | CI time | .ci/run prints its run time; `make tighten` reruns pin, droop and seq with tolerances ten times tighter | see the record below |
| R9 | sequencer counts and BOOT timing | alano_seq: count 0 taken as 1, boot changes one clock after track rises; seq bench | seq_passes met (2). Logic bench with counts 0, 1 and 65535 not built (pending) |
| C1 | S2's wells on FB while MID jumps at the start of track | alano_tsw keeps S2's wells on the rails from S3 off until 0.55 to 0.65 us after S1 closes; mode bench watches S2's junctions | fixed for the start of track: no S2 forward bias on the track edge after a pin step in hold (mode bench). Full-scale steps during track still forward-bias S2 by up to 695 mV at tt, because the wells are on FB by then |
| C2 | full-scale pin step forward-biases J3 | mode bench applies full-scale steps in track and in hold | open: J2 757 mV, J3 628 mV for about 100 ns at slow_cold (CI). Needs pin buffer slew of about 18 V/us or more; now 12.9 to 15.8 V/us at slow_cold |
| C3 | sequencer counts of 0 or 1 hold in swapped modes | alano_seq waits SETTLE_CYCLES (16) after boot changes before counting n_track | fixed in the RTL; the check of the latched mode in hold at counts 0 and 1 belongs to the logic bench (pending) |
| C4 | pin buffer phase margin ignores the guards' feedback to PIN | stab bench opens XBP's loop at its own output inside the channel, PIN fed through 10 kOhm | open: pm_pin_track 29.5 deg at fast_hot, 38.6 at tt (CI), against 55 |

## Open items the block designs raised

- S2 architecture: a single nfet_01v8 S2 whose gate is bootstrapped to MID + VDD in track (constant Vgs) gives about 1.4 kOhm at every level at slow_cold and 0.39 + 0.39 pA of hold leakage at fast_hot, in the block designer's estimate. It needs a boost capacitor and about five switches, no new port. This changes the architecture and needs the same review first.
- Guard hand-over: alano_esd has BON and BONB only, so the rail ties and the guard TGs overlap during the 1 us BON ramp. The ties are weak (about 20 kOhm) so that the pin buffer wins. A strict break-before-make needs a separate tie signal from the drivers.
- START rises at VDD of 1.0 to 1.2 V on a 100 us supply ramp, before the buffers have full headroom.
- Pedestal of the chosen S2: up to 7.7 mV at vdd-0.1 V (block bench, fast_hot), against the 0.5 mV budget; the function row still holds at 9.1 mV.
- Buffer rev 2 draws up to 141 uA per buffer at one level, over its 140 uA plan budget; the channel's supply row (350 uA) is met at 277 uA.
- The offset bench's operating point converged only through ngspice's transient fallback (signoff's note in CI); the channel is in track there, so no latch is involved, but a slow node may be unsettled.
- At tt, 27 C the bootstrapped DC pin currents are 4 to 8 fA, a few times the benches' abstol (1e-15 A) and gmin times a volt (1 fA). The stretch figure therefore sits near the numerical floor; the tightening record was run at 125 C only.
- The stab bench's hold cases run in the rails-tied hold (S4 on), because an operating point always powers the drivers' BOOT latch up low. The bootstrapped hold, with the output buffer driving MID through S3, is not measured yet.

## Tolerance-tightening record (R8)

`make tighten` reran pin, droop and seq at tt, 125 C with gmin and abstol of 1e-16 and
reltol of 1e-6, against the benches' 1e-15 and 1e-5:

- pin: no figure moved (0.00%; ratio_min 70.379 both ways).
- droop: the leakage figures moved by 0.03% at most (droop_max 0.21395 against 0.2140 mV/ms); the settling checks moved by 0.16% of their floor.
- seq: the tight run stopped with "timestep too small" at 27.2 us on the forcing source, so seq has no tightened figure. This is a miss of the record, not a pass.
