# Design failures

Each note says where the failure was seen, its cause and the fix. Figures are from the
schematic unless a note says otherwise.

## Kit deep n-well diodes lose current
Seen: block pin bench of alano_esd at ff, 125 C: 4.8 uA of pin current, GU 160 mV below VDD, and a 10 pA known-answer current read back as 2.4 pA. A lone pw2dn with its anode at 1.0 V and cathode at 1.5 V carried 0 A into the anode and 205 pA out of the cathode.
Cause: the kit's pw2dn and ps2dn models carry rs = 900e-12. ngspice makes an internal node with about 1e12 S to it, and round-off on that node breaks the current balance once the anode is off ground. Tighter tolerances, KLU and more iterations gave the same wrong answer.
Fix: benches/kit_dnw.spice sets rs = 0 at run time (altermod) on every deep n-well diode of the channel. The schematics keep the kit's devices. rs matters only at ESD currents.

## Deep n-well diode stops transients at ss
Seen: T-switch transients at ss stopped at the first time point with "timestep too small", on a ps2dn whose anode is VSS.
Cause: the same rs = 900e-12 of the kit's model.
Fix: the ps2dn instances are in the run-time list of benches/kit_dnw.spice too.

## Sequencer ran at twice its count in co-simulation
Seen: seq bench probe: boot rose 0.8 ns after track instead of one clock later, and track lasted 20 clocks instead of 41.
Cause: the adc_bridge passed through an unknown state between in_low and in_high, and Verilog takes both 0 to X and X to 1 as rising edges, so every clock edge counted twice.
Fix: in_low = in_high = vdd/2 on the bridge into the sequencer, so no unknown state is made.

## S2 transmission gate has a dead band at slow_cold
Seen: benches/s2_size.spice: R_on(S1+S2) 56 to 361 kOhm with standard or hvt PMOS at ss, 1.62 V, -40 C; with an lvt PMOS, 0.13 to 5 nA of hold leakage at ff, 125 C.
Cause: the standard nfet (0.71 V) and pfet (1.09 V) thresholds at slow_cold add up to more than 1.62 V, so a standard-Vt gate has a dead band near 1 V whatever its size. An lvt PMOS has only 0.1 V of gate drive to spare at vdd-0.1 V.
Fix: none within a transmission gate. S2 is lvt 2/0.5 NMOS with std 16/0.5 PMOS: 24.5 kOhm worst (against 12) and 2.9 pA of S2 leakage (within 3 + 1 pA). A gate-bootstrapped NMOS S2 is proposed in doc/review.md.

## Bias supply current 13.6 uA per output at tt
Seen: block start-up bench of alano_bias.
Cause: R1 of res_high_po at L = 26 um, about 9 kOhm.
Fix: L = 34 um (11.4 kOhm) gives 9.8 uA.

## START rose at 14% of the bias current
Seen: block start-up bench, 100 us ramp.
Cause: the comparator's mirror was too strong (MN1/2).
Fix: MS3 is MN1/6.4. START still rises at VDD of 1.0 to 1.2 V on a slow ramp; see the open items in doc/review.md.

## Bias deck fails at ss
Seen: a fatal model error at ss on the start-up pull-up.
Cause: the pfet_01v8 bin of W = 0.42 um, L = 20 um has a negative Pclm at ss.
Fix: pull-up widened to 0.55 um.

## Driver operating point fails at ss with L = 20 um
Seen: alano_drv's DC operating point gives NaN on S2 and S2B at ss, any temperature.
Cause: not found; the devices sat at the L = 20 um bin edge (the kit's longest model; 40 and 60 um have no model).
Fix: L = 16 um devices in series.

## Well rail ties too weak for the break-before-make gap
Seen: MID 0.32 V above S2's n-well at the start of track.
Cause: 0.42/0.5 ties did not bring the well to VDD within the 17 ns gap.
Fix: ties of 2/0.15 and 4/0.15; 0.08 V or less.

## Buffer top cascodes in triode
Seen: alano_buf's first operating point at tt: MP6 with 0.01 V across it.
Cause: the wide lvt output PMOS had a Vsg of 0.37 V, less than the fold source's Vsd plus the cascode's Vdsat.
Fix: output PMOS at a higher current density with L = 1 um, and its replica MBP1 to match.

## Buffer class-AB stack collapsed at slow_cold
Seen: vabp at 0.00 to 0.10 V with a standard-Vt output PMOS.
Cause: a standard and an lvt Vsg did not fit in 1.62 V at -40 C.
Fix: lvt output PMOS, and MBP2 at low density with its well on its source.

## Buffer phase margin near zero
Seen: first Tian run of alano_buf.
Cause: the PMOS pair loading OUT through its gate capacitance, a mirror pole near 17 MHz from L = 4 um, and 0.3 pF compensation.
Fix: PMOS pair WL 240 um^2, mirror L = 1 um, Miller capacitors 0.66 pF each, NMOS pair W/L 1.8.

## Buffer supply 148 uA at tt
Seen: 44 uA of quiescent output current in the NMOS-pair region.
Cause: the summing current there was below what the class-AB stacks were sized for.
Fix: class-AB control devices at twice their replicas; 131 uA.

## Buffer offset -6 mV at fast_hot, 0.1 V
Seen: after the bottom fold nodes were lowered.
Cause: the bottom mirror went into triode.
Fix: bottom cascode bias back to L = 4 um (fold nodes at 0.2 to 0.35 V).

## Droop bench held the wrong mode
Seen: droop bench at tt, 125 C: 134 pA out of HOLD at mid-supply, the same figure as the seq bench's rails-tied pass.
Cause: in hold the drivers' BOOT latch is bistable, and the operating point settled with BOOT latched low.
Fix: .nodeset on the latch node (bootstrapped) in the droop and stab benches.

## Measurement code
Seen: the post scripts' tests: wave::crossings gave whole-sample times on integer data, and the readers took "nan" as a number.
Cause: integer division in Tcl's expr, and Tcl's 'string is double' accepting nan and inf.
Fix: floating-point division, and a finite-number check in every reader.

## Buffer mismatch offset 12 to 14 mV
Seen: alano_buf block mismatch run, tt_mm, 24 to 30 samples: sigma 5.5 mV at 0.1 V, worst sample 14.2 mV.
Cause: the bottom mirror at L = 1 um (short-channel mismatch) carrying up to 38 uA, because the summing current changed by half the tail current between the two pair regions.
Fix: a copy of the switched tail feeds half of it into each fold top, so the summing current stays at 8 uA, and the mirror is L = 1.5 um (rev 2): sigma 2.6 mV, worst 6.3 mV. Still over the 5 mV row.

## Longer buffer mirror lost phase margin
Seen: mirror at L = 2 um, W = 32 um: 50 deg at fast_hot mid-supply and at slow_cold high.
Cause: the larger gate area put the mirror pole near crossover at 8 uA.
Fix: L = 1.5 um, W = 12 um.

## Buffer tracking error 3 mV at fast_hot, 0.1 V
Seen: block offset sweep, first cut.
Cause: the top cascode MP6 carried 26 uA there and went into triode (0.14 V against a 0.30 V Vdsat).
Fix: the tail feed of rev 2 leaves it 8 uA; -0.70 mV.

## Unequal Miller capacitors gave no slew
Seen: 0.31 pF and 0.88 pF: 12.6 V/us at slow_cold, 5 deg of margin lost, more overshoot.
Cause: the falling edge also loses tail current through the spill-over switch.
Fix: not kept; equal 0.66 pF capacitors.

## Narrow feed devices raised the buffer's supply
Seen: single-finger feed devices of 2.5 and 3 um.
Cause: their threshold differs from the 10 um fingers they copy, so the ratio broke.
Fix: equal finger widths; the feed's 5 uA could not be trimmed yet.

## Offset bench took 1.5 minutes a run
Seen: signoff run, offset bench: 162 dynamic gmin steppings in one run, 96 runs.
Cause: every point of the 10 mV sweep needed gmin stepping to converge.
Fix: the sweep has 33 points, (vdd-0.2)/32 apart, so 0.1 V, vdd/2 and vdd-0.1 V fall on it; 19 s a run.

## Pin bench transient stopped at 27 C
Seen: pin bench at tt, 27 C: "timestep too small" at 0.33 us of the power-up ramp.
Cause: a power-up with abstol at 1e-15 A, where the currents are femtoamperes.
Fix: the transient check starts from the rails-tied operating point and turns the bootstrap on at 1 us; it agrees with the operating point within 6e-5 pA.

## Tightened seq bench does not finish
Seen: `make tighten`: seq with abstol 1e-16 and reltol 1e-6 stops with "timestep too small" at 27.2 us, on the hold node's forcing source.
Cause: not found yet.
Fix: none yet; the tightening record says so.

## Droop after a step down: the output buffer's off pair settles slowly
Seen: droop bench as one transient through the five held values. At tt, 125 C, after the step from vdd/2 to 0.1 V: 274 pA into HOLD 2 us into the hold, 46 pA after 10 us, 0.4 pA after 30 us, against -0.23 pA at 0.1 V on the way up. At fast_hot the same hold still carries 87 pA, drifting 4 pA per us, 25 us in: 18.3 mV/ms. The earlier bench started every point from its own operating point and could not see it.
Cause: at 0.1 V the output buffer's NMOS input pair is off. Its tail (ntail), the spill-over node (nsw) and the feed node (fd) then settle on subthreshold currents, moving millivolts per microsecond 25 us into the hold (fast_hot), and the pair's gate capacitance couples that drift into HOLD.
Fix: the bench reads leakage 25 to 27 us into 30 us holds, which is enough at tt and slow_cold. In the buffer, none yet: the off pair's tail needs holding (a small bleed current, or a clamp) so that it cannot float. droop and droop_mc stay open until then.

## Pin bench levels had no history
Seen: the pin bench's five levels, up then down, were separate operating points, so both orders gave equal figures and nothing showed the effect of the previous level.
Cause: the bench was built on DC points only, with one transient check at one level.
Fix: one transient steps through the five levels in order, bootstrapped for 30 us and then rails-tied for 5 us at each; the ratio is the worst of the transient and the DC points. At fast_hot, 125 C, the hold at 0.1 V after the step down reads 1.1 pA in the transient against 81 pA at DC (worst ratio unchanged, 29.5). At tt, 27 C the reading windows still carry settling currents of a few pA against femtoampere leakage (rails-tied -9.0 pA against -1.29 pA at DC after the step down), so the stretch row reads 1.41 where the DC points give 133; longer holds would be needed to read 27 C leakage in a transient.

## Deep n-well diodes fail LVS on the drawn T-switch
Seen: alano_tsw, first LVS: "0 in the layout, 1 in the schematic" for XD1 and XD2.
Cause: Magic's SKY130 extraction has no device for the p-well/deep n-well and substrate/deep n-well junctions.
Fix: the diodes carry lvs_ignore in the schematic (the LVS netlist is built without them), and `make extracted` adds them, with the drawn areas, to the extracted netlist that the channel simulates.

## First DRC run of the T-switch failed
Seen: metal1/metal2 spacing at 0.32 um via pads on 0.44 um stripes, metal1 area at the kit's bottom gate contacts on small devices, metal3 notches at 0.4 um pads on 0.3 um tracks.
Cause: pads and tracks sized by hand without the rules' minimum area and notch widths.
Fix: 0.26 x 0.32 um via pads, gate contacts on top only, 0.4 um tracks.

## T-switch devices drawn too wide on a second run
Seen: W = 12.62 um against 12 in LVS after a rerun of the layout script.
Cause: the script drew over the device cells saved by the first run.
Fix: it deletes its saved cells first.

## Mode bench stopped on the drawn T-switch
Seen: "timestep too small" on PIN at 0.55 us of the power-up, only with the drawn wiring in.
Cause: not found; tracks running the whole 165 um row coupled HOLD to MID (16 fF) and FB (13 fF).
Fix: tracks end at their last via and HOLD's track runs between VSS and VDD (3.9 fF to MID, under 0.1 fF to FB); the mode bench runs.

## Extraction added 0.24 pF to HOLD
Seen: extracted hold node 0.24 pF above the MIM's own capacitance.
Cause: Magic counts the metal4 over metal3 overlap across the capacitor, which the top plate shields in silicon.
Fix: top plates contacted over a tenth of their width; the extra capacitance is 49 fF.

## PNP estimate with no junction charge stopped the settle bench
Seen: settle bench at slow_cold with the revision 3 buffer: "timestep too small" on GU at the pin step (10.004 us).
Cause: the vertical PNP estimate under J3 had its cje and cjc set to zero (to avoid counting DW3's and DS3's charge twice), which left its base node without charge of its own.
Fix: the estimate keeps the kit's junction charge, tens of fF against the pin's 8.5 pF; settle runs (0.07 uV at slow_cold).

## Offset sweep stopped on one mismatch sample
Seen: offset bench, slow_cold, mismatch sample 5 with the revision 3 buffer: every DC point needed gmin stepping, and the sweep stopped at 1.48 V with "trouble with node GU".
Cause: high-impedance nodes in the DC sweep (GU at -40 C, the drivers' latch, the bias start-up node), not a fault of the circuit: the same sample converges with a shunt.
Fix: the offset bench sets rshunt = 1e12 (1 TOhm to ground at every node); offsets move by under 0.3% on the samples that converged before.

## Stab bench's hold cases stayed rails-tied under a nodeset
Seen: stab bench with a .nodeset on the drivers' BOOT latch: BL at 1e-6 V in every hold case.
Cause: ngspice's gmin stepping discards the nodeset, and the operating point powers the latch up low.
Fix: the latch node is held at the case's BOOT level through 1 kOhm, which carries no current once the latch agrees, and the post script checks each case's latch state.

## Well control from the guard gate forward-biased S2 at power-up
Seen: first break-before-make drivers, WON taken from the guard gate drive: S2's PMOS junctions forward-biased by 806 mV at power-up (tt).
Cause: START is high during a 1 us supply ramp, so the well control switched before the supply was up.
Fix: WON needs BON sensed above about 70% of VDD; 458 mV at power-up, as before the change.

## A larger pin capacitor stopped the mode transient
Seen: a 70 x 70 um pin MIM (9.8 pF): "timestep too small" on GU at 0.57 us of the slow_cold power-up.
Cause: not found.
Fix: the pin MIM is 65 x 65 um (8.5 pF), which meets settle and pm_pin_track with margin.

## pin_ratio_mc moved by a new device
Seen: CI's mismatch draw gave 6.27 before the pin MIM was added and 4.52 after, with the revision 2 buffer; nominal figures were unchanged to five digits.
Cause: the MIM is one more device drawing mismatch ahead of the pin buffer, so every later draw moved (the same capacitor placed last in the netlist gives 6.38). The row's margin is the pin buffer's offset sigma (F2), not the pin node.
Fix: the revision 3 buffer's lower offset spread: 5.85 worst on CI's draw, 6.37 and 6.50 on two more draws.

## Fold cascodes starved while the buffer slewed
Seen: buffer revision 3 at 1.17 pF Miller and 8 uA summing current: 92.6 mV undershoot after a step down at slow_cold.
Cause: the Miller current (Cc times the slew rate) exceeded the fold current, so MP6 cut off and gp collapsed.
Fix: 15 uA summing current.

## Buffer offset -22 mV at fast_hot, 0.1 V
Seen: revision 3 draft with RBNC L = 140 um.
Cause: bl raised too far, leaving the PMOS pair in triode.
Fix: RBNC L = 95 um.

## Buffer offset -2.6 mV at fast_hot, 0.1 V
Seen: revision 3 draft with RBPC L = 120 um.
Cause: the fold node placed too low, putting MP5 in triode.
Fix: RBPC L = 90 um and MP5/MP6 W = 28 um.

## Offset sigma 1.6 to 1.8 mV from the degeneration resistors
Seen: revision 3 draft with 2 um wide res_high_po degeneration.
Cause: res_high_po mismatch (2.06 %/sqrt(WL)); narrow resistors added as much spread as the mirrors they degenerate.
Fix: wider resistors (5.73 um for the bottom mirror and the feed, drawn widths of the kit); widening from 2 to 4 um alone took sigma at 0.1 V from 1.58 to 1.23 mV.

## Longer mirror and larger PMOS pair cost phase margin
Seen: revision 3 drafts: the L = 3 um bottom mirror cost about 10 deg and the doubled PMOS pair about 7 deg at mid-supply, fast_hot.
Cause: the mirror pole and the fold node's capacitance moved toward crossover.
Fix: 1.8 pF Miller capacitors (0.66 pF in revision 2).

## Revision 3 made the mode row worse
Seen: mode bench at slow_cold: 889 mV against 757 with revision 2 (and 881 mV in the merged channel).
Cause: the 1.8 pF Miller capacitors halve the slew rate (about 5.5 V/us at slow_cold against 10.5), so the guards and OUT lag the pin.
Fix: none yet; a variant at 1.17 pF reached 869 mV. Listed with the mode row.

## Input coupling closed a slow loop in the drawn buffer
Seen: first floor plan of alano_buf: the output buffer's loop phase in hold turned a whole 360 deg below 1 kHz (stab cases in hold, fast_hot).
Cause: in hold INP is the hold node, driven only by leakage, and its track lay next to INN and two tracks from the output stage's gates (0.72 fF to gn, 1.6 fF to OUT, 7.3 fF to INN).
Fix: the inputs' tracks run nearest their gates with the rails between them and the output-stage gates farthest away (0.09 fF to gn, 0.08 fF to OUT, 0.63 fF to INN).

## Stab post script read a margin 360 deg too high
Seen: the drawn buffer's phase turn above: pm_out_hold printed as 421.2 deg for a true 61.2 deg, so the worst-of-levels picked another level.
Cause: loop::margins unwrapped the phase from 1 Hz and added 180 deg without wrapping the result.
Fix: the margin is wrapped into one turn; a test loop turns its phase by 360 deg both ways below crossover.

## res_high_po widths the kit cannot draw
Seen: LVS of the drawn buffer: schematic resistors 6, 4 and 1 um wide.
Cause: the kit draws res_high_po only 0.35, 0.69, 1.41, 2.85 and 5.73 um wide, and LVS compares W and L within 1%.
Fix: RM3/RM4 5.73 x 45.78 um, RS1/RS2 5.73 x 92.22 um, RFD 1.41 x 68.14 um, each keeping its resistance at tt and no smaller in area.

## Drawn resistors read 2.7 to 5.2% high
Seen: extraction of alano_buf: RR +4.0%, RBPC +3.2%, RBNC +3.0%, RM3/RM4 +2.7%, RS1/RS2 +4.1%, RFD +5.2%.
Cause: each resistor is drawn as series segments, and each extra head adds resistance in the kit's model.
Fix: the redrawn buffer draws each resistor as one kit snake (one pair of heads, as in the schematic), its segments lengthened for the bends so that Magic extracts the schematic's L: 45.77 to 120.69 um against 45.78 to 120 um.

## Settle bench stopped at slow_cold on the drawn buffer
Seen: clean-clone CI with the drawn buffer and the PNP estimate out of the top level: "timestep too small" on GU 3.8 ns after the 2 ns source step (slow_cold). Runs with rshunt, a 5 ns step limit or reltol 1e-4 stopped in the same place.
Cause: not found; the pin itself moves on an 85 ns time constant, so the 2 ns edge at the source only stresses the step control.
Fix: the source steps have 20 ns edges, as in the function and droop benches: 9.3 uV at slow_cold, 33 uV at tt, 22 uV at fast_hot.

## Model held value 0.92 mV from the transistors at fast_hot
Seen: model bench, first model with every figure at the three levels (piecewise linear): held_err_mv 0.32 at tt, 0.37 at slow_cold and 0.92 at fast_hot, worst at pin levels 0.32 V and 1.66 V.
Cause: both buffers' offsets rise steeply within about 0.2 V of either end of the range (-1.57 mV at 0.1 V, -0.68 mV at 0.32 V, -0.34 mV at vdd/2 at fast_hot), and the pedestal bends upward toward vdd-0.1 V; a line between three levels misses both by up to 0.6 mV.
Fix: offsets, S1+S2's on-resistance and the bootstrapped pedestal on a grid of seven levels (0.1 V + j (vdd - 0.2 V)/6, which holds the three levels); 0.39 mV at fast_hot.

## Model bench lost its own figures
Seen: first DC deck of the model bench: the pin capacitance printed empty, and "bad type given for option temp" on the leakage points.
Cause: ngspice drops vectors made by let when the next analysis makes a new plot, and a loop variable named temp collides with the temperature option.
Fix: each figure is kept in a control variable (set) before the next analysis, and the loop variable is named celsius; the log check fails the bench on any ngspice error line.

## Reset test flagged every clock edge
Seen: first run of the logic bench: no_unknown_outputs failed on every edge with all outputs at 0 or 1.
Cause: Icarus 13's $isunknown returns 1 for a concatenation of known bits (`$isunknown({a, b})` with a = 0, b = 1).
Fix: the bench tests the XOR reduction of the outputs against 1'bx, which is x when any bit is x or z; a sequencer without boot in its reset branch fails the reset cases with it.

## Stock flow stopped in synthesis
Seen: first run of flow/alano_seq.tcl: Yosys's own Verilog front end gave a syntax error at the sequencer's count function.
Cause: that front end reads little of SystemVerilog.
Fix: SYNTH_HDL_FRONTEND = slang in flow/config.mk.

## Hold repair ran out of buffers after clock tree synthesis
Seen: first routed run: 56 hold endpoints, worst -1.22 ns (removal at boot's reset pin), and RSZ-0060 after 102 buffers.
Cause: the 0.5 ns clock uncertainty applied to hold as well as setup, and the inputs (rst_n too) had a minimum delay of 0 ns, so a reset released on the clock edge missed removal.
Fix: hold uncertainty 0.1 ns, and the tester's inputs are constrained to hold 5 ns after its edge; 4 hold buffers, worst hold slack 0.19 ns at the fast corner.

## Model settled too slowly on short tracks
Seen: model bench with the last level tracked for 0.3 us (`make modelshort`): held values 5.02 mV (tt) and 4.10 mV (fast_hot) from the transistors.
Cause: the model took one pin capacitance, measured at vdd/2, but the pin's capacitance falls from 9.23 pF at vdd/2 to 7.96 pF at 0.4 V (fast_hot), so near 0.1 V its time constant was 15% long.
Fix: the pin capacitance is measured on the grid of seven levels and the model's pin node follows it; 1.61 mV (tt) and 0.71 mV (fast_hot) on 0.3 us tracks, unchanged on tracks of 1.5 us or more.

## Shortened resistor segments failed LVS
Seen: redrawn alano_buf, first LVS: RR drawn as series segments 111.1 um long in all against 120 um, RM3/RM4 41.84 against 45.78 um.
Cause: each segment had been shortened so that its extra heads gave the schematic's resistance; LVS merges series resistors and compares their L within 1%.
Fix: one kit snake a resistor; Magic extracts a snake of n segments of l as n l - (n - 1)(w - 0.48) - b (b = -1.2 um from 1.41 um up, 4.16 um at 0.35 um, measured on the kit's snakes), and the script draws l for the schematic's L.

## Snake resistor ends left open
Seen: redrawn alano_buf, LVS: VDD and VSS each lacked resistor ends, and nets with one resistor end stood alone.
Cause: the kit's snake end contacts stop at li; the stubs' via pads began on metal1.
Fix: an mcon under each end's via pad, as on the guard rings.

## Two stubs on one track 0.12 um apart
Seen: redrawn alano_buf, DRC (KLayout m2.2, Magic met2.2) at the resistor RR's end: two via pads of vref's track, one from the stub below and one from above, 0.52 um apart.
Cause: 0.4 um metal2 pads on stubs of one net closer than 0.54 um; the spacing rule holds within a net too.
Fix: pads on one track closer than 0.55 um are joined by metal2.


## Wider lvt output devices squeezed the fold tops at fast_hot
Seen: buffer revision 4 probes, alano_buf as a follower into 2 pF (schematic): with MPO at W/L 36 or 72 (lvt), MP5 sat 44 to 175 mV into triode at fast_hot, 0.1 V, and the offset at 0.1 V grew to -1.56 mV.
Cause: a wider MPO needs less Vsg, so gp rises, and MPF2 plus MP6 no longer fit between VDD and gp when the lvt threshold is lowest.
Fix: MPO keeps its size and sets the quiescent current; a standard-Vt MPO2 beside it takes the output near VDD, where MPO is in triode (loop gain at vdd-0.1 V, fast_hot, 41 to 63 dB).

## A standard-Vt output PMOS alone starved the class-AB bias at slow_cold
Seen: with MPO and its replica MBP1 both standard-Vt, MNAB sat 117 mV into triode at slow_cold, MAP and MAN left their range and the quiescent current fell by a fifth.
Cause: two source-gate drops (standard and lvt) and MNAB's saturation do not fit in 1.62 V at -40 C.
Fix: MPO and MBP1 stay lvt, and the standard-Vt device is added beside MPO (above).

## A wider PMOS pair at the same area went into triode at 0.1 V
Seen: PMOS pair W/L 77 (W 192, L 2.5): MP1 and MP2 44 to 56 mV into triode at fast_hot, 0.1 V, offset -5.7 mV there.
Cause: at 0.1 V input the pair's drain room is its Vsg less bl; a wider pair has less Vsg, so its source falls towards bl.
Fix: the pair keeps W/L 19; bl is lowered instead (RBNC) and MN3/MN4 are widened for less Vdsat.

## Larger input pairs cost phase margin
Seen: PMOS pair WL 960 and NMOS pair WL 288 (W/L 3.6) brought the offset sigma at fast_hot, 0.1 V from 1.29 to 0.89 mV (sensitivity probe), but the follower's margin at fast_hot, mid-supply fell from 66 to 41 deg.
Cause: the PMOS pair's drains load the bottom fold nodes, and the NMOS pair's higher gm/Id raises f_u where both pairs conduct.
Fix: both pairs stay at their revision 3 sizes; the sigma is bought in the mirror, cascodes and spill sources instead (1.05 mV at fast_hot, 0.1 V, 30 samples, buffer alone).

## First stage gain of 50 dB
Seen: gain from INN to gp 46 to 58 dB at every level and corner; the loop gain at the range ends fell to 44-50 dB once the output devices were in triode.
Cause: the top cascodes MP5/MP6 at L = 0.5 um had little output resistance.
Fix: MP5/MP6 W/L 56/1 and MBPC 12/1; loop gain at the ends 58 to 64 dB (buffer alone).

## Phase margin 52.8 deg in the channel
Seen: stab bench at fast_hot (schematic), revision 4 with 2.0 pF Miller capacitors: pm_out_track 52.8 deg at vdd/2, under the locked 55 deg, where the buffer alone read 63 deg.
Cause: the mid-supply gm peak at fast_hot, where both pairs conduct, and the channel's loads.
Fix: the NMOS pair back to W/L 16/9 and CC1/CC2 at 2.2 pF: 60.4 deg worst at fast_hot.
## Offset bench fell back to the transient operating point on one tt sample
Seen: offset bench, tt, mismatch sample 17 (`signoff sim signoff/alano.toml offset --corner tt --samples 17`): the first `op` failed dynamic and true gmin stepping and source stepping, and run.log says "Transient op started"; the post script now fails that run.
Cause: that operating point served only to read the sweep's end and step from two sources; the DC sweep's own first point converges by true gmin stepping on the same sample.
Fix: the end and step are .csparam constants and the operating point is gone; the figures of every other sample are unchanged to the last digit.

## Stab bench in hold: the held input floated at the sweep's lowest frequencies
Seen: first stab run with HOLD set by an inductor alone (fast_hot): the output buffer's loop in the bootstrapped hold read a low-frequency phase of 82 to 137 deg at 1 Hz, at every level.
Cause: the 1 GOhm that the inductor replaced had also been HOLD's AC ground below about 30 Hz; without it the held input floats on 5 pF, with S2's well capacitance to OUT and the junction leakage at 125 C putting a pole and zero near 1 Hz.
Fix: the inductor sets HOLD at DC and the 1 GOhm stays beside it for the AC; gain_mid_db is unchanged (84.805 dB tt, 81.024 slow_cold, 84.969 fast_hot).

## Every operating point of the channel needs gmin stepping
Seen: every `op`, every `ac` operating point and every point of the offset bench's DC sweep fails its plain Newton start and converges by gmin stepping, even a step of 0.1 mV from a converged point; with itl2 = 2000 the sweep iterated 2000 times a point without converging.
Cause: in alano_buf (schematic and extraction alike, a follower with alano_bias alone shows it); not found. The DC solution itself is well conditioned (0.1 mV at the pin moves no inner node more than 0.1 mV).
Fix: none in the buffer yet. The stab, pin and offset benches start their operating points at gmin stepping (.option noopiter), which skips the 100 failed iterations; the DC sweep's points cannot skip theirs. (Later: the offset bench no longer sweeps at DC; see "The offset bench's 17 operating points" below.)

## Miller capacitors' bottom plates open after the resize
Seen: alano_buf layout of revision 4, first LVS: port OUT lacked both cap_mim_m3_1 bottom plates, which stood as two nets of their own.
Cause: the script placed the bottom plate's metal4 riser 15.67 um right of the unit's centre, where the kit draws its strip at 30 um; at 33 um the strip is 16.93 to 17.41 um right of it.
Fix: the riser sits w/2 + 0.67 um right of the centre, from the capacitor table's W.

## Channel tracks too close to the Miller capacitors
Seen: alano_buf layout of revision 4, DRC: KLayout capm.2b_a (1.2 um from a MIM's metal3 to other metal3) and Magic capm.11 (1.34 um from capm) at the capacitors' top edge, under the PMOS row's gate tracks.
Cause: without the NMOS row's gap the capacitors moved 9 um left, under channel tracks that run 0.8 um above the row's top edge, to which the capacitors' tops were aligned; the script's own check kept channel tracks only 0.5 um clear of them.
Fix: each capacitor hangs 0.5 um under its row's top edge, and the check keeps the channel's tracks 1.2 um from it.

## Via2 cuts of one track 0.3 um apart
Seen: alano_buf layout of revision 4, DRC (KLayout via2.2, Magic via2.2 - 2 * via2.4) in three places: stubs of VSS, sbnc and VDD from the rows below and above landing on one track 0.30 to 0.39 um apart.
Cause: each stub had its own via2; two 0.28 um cuts closer than 0.48 um centre to centre break the 0.2 um spacing.
Fix: a stub within 0.48 um of a via2 already on its track lands on it through the joined metal2 pads.

## Offset sample fell back to the transient operating point on another draw
Seen: offset bench, seed 2, slow_cold, sample 20003 (`signoff sim signoff/alano.toml offset --corner slow_cold --samples 30 --seed 2`): dynamic gmin, true gmin and source stepping all failed at the sweep's first point, and ngspice took its transient operating point; the post script failed the sample, as it must. CI's draw had no such sample.
Cause: not found. Every point of the offset sweep needs gmin stepping in this channel (a plain Newton start fails even 0.1 mV from a converged point), schematic or extracted buffer alike.
Fix: none yet; the sample stands as a listed miss of that record (doc/review.md). (Later: with one operating point at vdd/2 and the levels reached in a quasi-static transient, the same draw gives a figure on all 30 samples; see "The offset bench's 17 operating points" below.)

## Operating points fail plain Newton from the initial guess; the offset sweep restarts there at every point
Seen: probe decks, one thread each (not committed): alano_buf as a follower into 2 pF with alano_bias, and the channel as the offset bench builds it (extracted buffer), one `op` each, counted with `rusage totiter`. At vdd/2: buffer 613 iterations (schematic) and 625 (extracted); channel 648 at tt and 764 at slow_cold, all by dynamic gmin stepping. At 0.1 V the channel needs true gmin stepping (2,161 at tt, 2,126 at slow_cold). In a DC sweep every point starts gmin stepping again, on the buffer alone even in steps of 1 uV.
Cause of the sweep: the kit runs ngspice in HSPICE compatibility mode (ngbehavior=hsa in the start-up file that signoff writes), and in that mode ngspice solves every point of a .dc sweep as a new operating point from its initial guess, not from the last point (its DC transfer-curve code calls the full operating-point routine in initial-junction mode at each point). The same channel sweep without that mode (a probe only: the mode also sets how the kit's nf is read) needs gmin stepping at 3 of its 17 points; nothing in the channel holds the points, the start from the guess does, 17 times.
Cause of the start: not found in one device or loop. Three attempts on the buffer alone at tt, 0.9 V (schematic), each still by gmin stepping: (1) the fold tops MPF1/MPF2, the first suspect (44 to 64 mV from triode), as ideal 15 uA sources: 603 iterations; (2) the class-AB control MAP/MAN and the floating source MFP/MFN as fixed voltages: 510; (3) the input stage cut to the PMOS pair (NMOS pair, spill-over switch and feed removed) with every bias node held at its solution: 627, and 601 with (2) as well. Also an ideal bottom mirror (950), ideal feed currents (723), an ideal 10 uA bias sink (711) and the kit's body-resistance network switched off (721). Holding IBIAS, nsw and fd together at their solution converges in 13 iterations, any two of them do not: the start fails along the chain of diode-connected mirror inputs from IBIAS through MNSW (nsw) and MPFD (fd) into the fold tops, together with the summing stage. alano_bias alone, into two diodes like MB0, also needs gmin stepping (149 iterations); its core without the start-up and the output cascodes converges in 7, with the cascodes not, and with NCAS held by a source it converges at 0.6 to 0.75 V and at 1.0 to 1.2 V but not at 0.8 to 0.9 V, around its own 0.858 V, with the same solution each time. In one cut-down buffer deck removing the dummy MD_fold_16 alone made it converge, in the whole buffer not. Convergence from the guess flips with such small changes, so a resize that happened to converge would not be a cause found. Nodesets on those nodes converge in 13 to 18 iterations from 0.3 to 1.2 V and fail at 0.1, 1.5 and 1.7 V; nodesets on every node of the channel at its tt, vdd/2 solution fail at the range ends and at slow_cold.
Fix: none in the circuit, since no cause was found; the benches keep .option noopiter. The review's bench-level fix (the levels as one DC sweep that continues from its last point) does not hold under the kit's compatibility mode, and fixed nodesets do not carry across levels and corners. Dropping the offset bench's 1 TOhm shunts let seed 2's sample 20003 converge at 0.1 V by true gmin stepping, but the nominal run and sample 20005 at slow_cold then fell back to the transient operating point: the shunts stay.

## The offset bench's 17 operating points, each from the initial guess
Seen: the offset bench's DC sweep cost about 22 to 30 s a run in a `signoff run` of the last landed design (2,040 core-seconds over its 93 runs at -j 4, beside other work), each of its 17 points solved from the initial guess by gmin stepping (the note above), five of them at tt by true gmin stepping.
Cause: the kit's HSPICE compatibility mode, under which a DC sweep does not continue from its last point; and the channel's cold start, whose cause in the circuit is not found.
Fix: one operating point at vdd/2 (dynamic gmin stepping, the cheapest level to start from), then the 17 levels as the flats of one quasi-static transient, where each time point starts from the last: down to 0.1 V, then up in 16 steps of a 10 us ramp and a 20 us flat, read at the end of each flat. Probe runs (schematic blocks, buffer and T-switch extracted, one thread each) read the 17 offsets within 0.2 uV of the DC sweep's at tt, slow_cold and fast_hot, and each read within 1 uV of its value 5 us earlier; the post script fails a read that moved by more than 5 uV. Over CI's draw (93 runs, three corners) every figure of the new bench equals the DC sweep's within 0.04 uV, and seed 2 at slow_cold gives a figure on all 30 samples (2.05 mV worst, sample 20002). A power-up from 0 V in place of the operating point cost more (its operating point, with the supply and the pin source at 0 V, still took dynamic gmin stepping, and the power-up transient 2,457 iterations), and so did an operating point at 0.1 V (true gmin stepping, 1,868 iterations, against about 480 at vdd/2). A staircase of 1.5 us flats from a power-up did not settle to a microvolt at ngspice's default tolerances (reads 0.1 to 0.3 mV off).

## Droop bench stopped at a pin step at tt, 85 C, 1.7 V
Seen: droop bench at tt, 85 C, 1.7 V (`signoff sim signoff/alano.toml droop --corner tt --samples 0 --at temp=85 --at vdd=1.7`): "timestep too small" at node pin 30 ns into the step to vdd-0.1 V (32.05 us), with the forcing source holding HOLD at the pin source's level in track and hold alike; the design review saw it on the nominal run and 10 of 20 samples. With HOLD forced only in hold (a switch that opens before each pin step) the nominal run stopped earlier, 50 to 90 ns into the first step (16.07 us at node pin with a 200 ns step limit, 16.09 us at vboot#branch with 50 ns).
Cause: not the forcing alone: the 20 ns pin steps in track, under the bench's tolerances (gmin and abstol 1e-15, reltol 1e-5), stop the transient at that point whether HOLD is forced or free. Why the channel's solution is that stiff there was not found; the corners at 125 C run.
Fix: the droop bench forces HOLD only in hold and steps the pin source in 0.2 us at the start of each 1 us track; the nominal run and all 20 samples at tt, 85 C, 1.7 V then give figures (droop 0.0022 mV/ms, droop_mc worst 0.029 mV/ms), none by the transient operating point.

## Supply bench's shortened hold fell short of its post script
Seen: the supply bench with TRACK falling at 7 us and the record ending at 11 us: the post script failed, "hold phase shorter than 4 us".
Cause: TRACK falls through 1 kOhm and crosses vdd/2 about 1 ns after 7 us, so the hold lasted 3.999 us.
Fix: the record ends at 11.2 us; both windows read the same currents as the 24 us record (288.15 and 288.17 uA at tt).

## Pin bench at 27 C with a 200 ns step limit
Seen: the pin bench with its transient's step limit raised from 50 to 200 ns, tt, 27 C (the stretch row's run): the transient's rails-tied currents read -2.77, -3.88 and -1.74 pA at reltol 1e-5 (-3.84, -10.9 and -2.67 pA at 1e-4) where the operating points read -2.06, -1.83 and -1.55 pA; at 125 C the same change moved no current more than 0.31%, so the convergence record at 125 C alone did not show it.
Cause: at 27 C the rails-tied pin current is 2 pA, into 8.5 pF on the pin, and the integration error of the long steps shows as displacement current; the 50 ns limit acts as accuracy there.
Fix: the 50 ns step limit stays; reltol 1e-4 with it reads the 27 C currents as 1e-5 did (-2.0615 pA both), and make tighten compares the pin bench at 27 C as well as at 125 C.

## Pin bench's 27 C figures move with gmin and abstol
Seen: make tighten with the pin bench at 27 C (tt): at gmin and abstol 1e-16 and reltol 1e-5 against the bench's 1e-15, 1e-15 and 1e-4, the operating points' ratios moved up to 15% (dc_ratio_3 108.4 to 127.8), the bootstrapped currents (5 to 20 fA) up to 47%, and ratio_min 2.7% (101.1 to 98.4). At 125 C no figure but the check figure tran_dev_pa moved more than 0.01%.
Cause: at 27 C the bootstrapped pin current is 5 to 20 fA, and 1e-15 S of gmin across each junction carries about 1 fA at 1 V; the operating points move with gmin and abstol, which are the bench's from before, not with reltol (the operating points read the same at reltol 1e-5 and 1e-4).
Fix: none yet. The stretch row (27 C, gates nothing) reads about 3% high at the bench's gmin; the rows at 125 C are converged.

## Seq bench at tolerances ten times tighter stops at START
Seen: make tighten, seq bench at gmin and abstol 1e-16 and reltol 1e-6 (tt, 125 C), with START at 8 us: "timestep too small" at 8.05 us on the forcing source's branch (eforce#branch); the plain bench runs. The earlier record stopped the same way at 27.2 us, after START at 20 us.
Cause: not found; the forcing source holds HOLD at mid-supply throughout, and the stop follows the sequencer's first edges.
Fix: none yet; seq still has no tightened figure (its tolerances are unchanged).

## Larger pairs and mirror for offset cost the buffer its phase margin
Seen: probe decks of the buffer alone as a follower, biased by alano_bias (schematic, one thread each, not committed), fast_hot: with MN1/MN2 at 96/5, MP1/MP2 at 160/8 and MN3/MN4 at 120/4 (offset sigma about 0.5 to 0.75 mV by the kit's Pelgrom terms) and revision 4's 2.2 pF Miller capacitors, the loop's phase at unity gain read -136 to -147 deg, 33 to 44 deg of margin where revision 4 reads 64 to 76 deg.
Cause: the input pairs' gate capacitance sits on INN, which is OUT in the follower, and on ptail; the mirror's on yl, the pole that the plan's review put at 10 to 15 MHz; and the wider NMOS pair's gm raises the unity-gain frequency at the top of the range. Each of the three cost 4 to 15 deg.
Fix: sizes chosen against the margin as well as the sigma (MN1/MN2 48/8, MP1/MP2 160/6, MN3/MN4 120/4), and 6.6 pF of Miller capacitance on each fold node: a 40x40 um MIM on metal 3 with a second one stacked over it on metal 4 and 5. In the channel on the schematic the pin buffer keeps 60.9 deg at fast_hot (stab bench); the slew falls to 1.0 to 3.3 V/us (buf_step), which the separate guard path is to make up.

## The schematic's tail copies were off by up to 5% with multi-finger devices
Seen: a probe with MNSW at 36/2 in six fingers (nf=6) and MNF one 6 um finger (nf=1), at one Vgs and one Vds under their cascodes: MNF carried 4.9% less than a sixth of MNSW at slow_cold, 2.1% at tt.
Cause: the kit's model wrappers scale each device's threshold shift with the instance's whole width (terms in 7/w), not with its finger's width, so a device of six fingers and a device of one finger of the same size differ. The layout's extraction gives every finger a device of its own, so the drawn buffer does not show it.
Fix: MNSW, MNT, MNF and their cascodes are one-finger devices with a multiplier (nf=1, mult=6 or 1), as the extraction sees them: MNT and MNF copy MNSW within 1.64% wherever the NMOS pair carries the tail (buf_op bench, three corners).

## Lowering bl for the PMOS pair made the 0.1 V offset worse
Seen: probe decks as above, fast_hot, 0.1 V: with RBNC shortened from 84 to 80 and 76 um (bl 5 and 10 mV lower) the offset read -0.57 and -0.66 mV against -0.54 mV, the PMOS pair gaining headroom (57 and 70 mV against 44) and MN3 losing it (17 and 2 mV against 31).
Cause: the systematic offset at the bottom of the range is not the PMOS pair near triode but the mirror: its two sides differ by the cascodes' drain voltages (MN5 drains to yl at 0.69 V, MN6 to gn at 0.48 V; through their drain-induced threshold shift bl sits 3 mV above br), and MN3/MN4 near triode turn the difference into current. The top cascodes do the same at the fold tops (fl 6 mV above fr).
Fix: RBNC at 84 um (revision 4: 90) with MN3 wider, which gives MN3 and the pair 31 and 44 mV at fast_hot. The systematic spread at fast_hot is still over its 0.25 mV aim; the attempts are in doc/attempts/systematic_1.md.

## Revision 5 layout failed LVS on the dummy block
Seen: the first revision 5 drawing (42,638 um^2, the sizes of the first revision 5 schematic) against the schematic: LVS failed on the dummies.
Cause: the schematic's dummy block still had revision 4's dummy connections, which no common-centroid finger order at revision 5's finger counts produces.
Fix: the dummy block follows the drawn finger orders (14 dummies: the NMOS pair's two on fr, the mirror's four on bl and between sm3 and sm4, the PMOS pair's two on ptail, the spill sources' four on fl and between ss1 and ss2, the fold's two on VDD); LVS matches.

## Stacked Miller capacitors' top plates floated
Seen: the drawn revision 5 buffer's extraction: CC1B and CC2B had no top-plate connection, and buf_step's operating point fell back to ngspice's transient one.
Cause: via4 was painted at its 0.8 um cut size, and Magic then writes no cut for it.
Fix: via4 painted 1.18 um wide; the top plates reach OUT and buf_step converges at DC.

## Metal 5 of the two capacitor stacks too close
Seen: DRC of the first drawing with the 80 x 20 um stacks: their metal 5 came within 1.4 um of each other against the 1.6 um rule.
Cause: the metal 5 strap ran past the via's enclosure towards the other stack.
Fix: the strap ends at the via's enclosure and the two stacks stand 1.8 um apart; DRC-clean.

## Input pairs' gate stubs crossed
Seen: the layout script's checks stopped the build of the wider revision 5 rows: the stubs of INN and INP from the two input pairs crossed in their shared channel.
Cause: with the longer pairs the NMOS pair's first gate stub stood at the x of the PMOS pair's last.
Fix: a 1 um gap before the NMOS pair in its row.

## Settle row missed on the drawn revision 5 at slow_cold
Seen: `signoff sim signoff/alano.toml settle --samples 0` with the drawn revision 5 buffer: err_down_mv 1.02 mV at slow_cold against the 1 mV row (0.40 mV on the schematic). A probe of the same run saving GUARD and HOLD: 2 us after the step down GUARD still sat 0.67 mV and HOLD 0.8 mV under their final values; the pin buffer had slewed for 1.4 us of the 2 us (about 1 V/us into 13.2 pF of Miller capacitance) and was settling with a time constant of about 0.12 us. The extraction's wiring capacitance took the rest.
Cause: the slew, I_tail / (CC1 + CC2), with the Miller capacitance tripled for the phase margin; the settling error falls by about ten for each 10% of speed, so the schematic's margin did not carry to the extraction.
Fix: the input tail 5% up (MPT 105/4, was 100/4): settle reads 0.415 mV at slow_cold on the extraction, and pm_pin_track 60.5 deg at fast_hot (61.0 before); 0.49 mV and 60.5 deg once the bleed into nsw was halved for the supply aim. Probes on the extracted netlist with the tail 10% up read 0.11 mV and 60.06 deg, with the Miller capacitors 10% smaller 0.055 mV and 58.7 deg.

## Guard-speed candidates: failures in the probes
Seen, cause and fix of each, in the candidates' probe circuits (benches/guard/; exploratory decks, not kept), in the order met:

1. C_f of 70 x 70 um (about 10 pF) passed 0.88 of XF's edge to GUARD: GUARD's capacitance to
   the rails is 1.35 pF, not the 1 pF assumed. Fix: 100 x 100 um.
2. R_f of 0.35 x 55 um with C_f of 20 pF lagged 0.26 V on revision 4 (an earlier XF): BO's pull
   through R_f. Fix: 0.35 x 165 um (156 mV on revision 4), which sets GUARD's DC error (doc/review.md, the candidates).
3. XF with its NMOS mirror at 16/0.5 um and its PMOS pair's wells on their source read 120 to
   150 mV high at 0.1 V, fast_hot: the mirror left saturation and the pair's drain met its source
   potential; the composite's null (then k about 1/4) ran out, GUARD 12 to 25 mV (track) and 60 to
   130 mV (hold) above PIN over those steps. Fix: mirrors 64/0.5 um deep in weak inversion, the
   pair's wells on VDD
   (body effect raises its Vsg at the bottom of the range), auxiliary tail IB: 56 mV, and the null
   held at 0.1 V.
4. Split-band with alano_buf sensing GUARD at DC (INN from GUARD through 0.35 x 350 um of
   res_high_po and from BO through 10 pF, the same time constant as R_f (C_f + C_g)), revision 4:
   61 deg or more on every loop at fast_hot and GUARD's DC error back to 0.82 mV, but at
   slow_cold GUARD and BO wandered for microseconds after power-up (BO up to 100 mV above PIN,
   GUARD 37 mV off 7 us after power-up), and BO, which feeds S1, carries the R_f drop instead.
   Dropped.
5. The lag deck with 7 us from power-up to the first edge and 10 us windows: split-band's GUARD,
   recovering with R_f (C_f + C_g), about 4.4 us at slow_cold on revision 5, failed the settled
   check (26 and 32 mV). Fix: 15 us and 15 us.
6. The composite's first lag transient (revision 4, before fix 3) ran more than 11 minutes and
   was stopped; the lag runs now have a 5 minute limit.
