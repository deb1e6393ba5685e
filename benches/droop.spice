alano droop bench: hold-node leakage and capacitance, three held values up then down in one transient
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
* chgtol 1e-13 (ngspice's 1e-14 before): the transient's truncation-error control on charge
* set the time step on the drivers' edges, about 6,660 time points a run. At 1e-13 a run takes
* about 3,200 accepted points against about 5,000, and on the nominal runs at tt, slow_cold and
* fast_hot (at the corners' own temperatures) no leakage, capacitance or droop figure moved by
* more than 0.15% (fast_hot 0.015%; the check figures leak_drift_pa, under 1 fA, up to 7%);
* 1e-12 moved droop_max 0.3% and was not taken. Convergence
* record (make tighten, tt, 125 C, every tolerance and the step limit ten times tighter): leakage
* 0.09% at most, hold capacitance and droop 0.51%, as before chgtol was raised.
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 chgtol=1e-13

* gknown is the known-answer case of the tests (a conductance from HOLD to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}

* PIN THROUGH 10 kOhm: 0.1 V, vdd/2, vdd-0.1 V, vdd/2, 0.1 V, a new level every 16 us, each
* step 0.2 us long at the start of a track. With 20 ns steps the transient stopped at tt, 85 C,
* 1.7 V ("timestep too small" at node pin): 30 ns into the step to vdd-0.1 V with HOLD forced
* throughout, and 50 to 90 ns into the first step with HOLD forced only in hold.
Vsrc src 0 PWL(0 0.1 16u 0.1 16.2u {vdd/2} 32u {vdd/2} 32.2u {vdd-0.1} 48u {vdd-0.1} 48.2u {vdd/2}
+ 64u {vdd/2} 64.2u 0.1)
Rsrc src pin 10k

* 1 us OF TRACK AT EACH LEVEL, THEN 15 us OF HOLD, BOOTSTRAPPED
* After a large step the hold node's current relaxes slowly (the output buffer's input stage
* through its gate capacitance: 0.4 nA at first after a 0.8 V step down, at tt, 125 C), so
* the leakage is read late in each hold, 10 to 12 us in: by then its tail is within 0.02 pA
* of the value 15 us later (0.2% of the largest leakage at fast_hot, 125 C).
* The transient starts from an operating point in track, where the drivers' BOOT latch is
* open; an operating point in hold would leave the bistable latch in either state.
Vtrack track 0 PULSE({vdd} 0 1u 2n 2n {15u-2n} 16u)
Vboot boot 0 {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* HOLD NODE BALANCE IN HOLD ONLY (bench fixture, outside the IP): 0.1 us after TRACK falls a
* switch joins HOLD to the forcing source at the pin's level, which then carries the hold node's
* leakage; it opens 0.1 us before TRACK rises, so that in track, and on each pin step, the
* channel alone drives HOLD. The switch is an ideal conductance of 1 mS ramped on and off in
* 20 ns (HOLD's few mV of pedestal settle in 5 ns) and exactly 0 S in track.
* A 1 mV/us ramp on the same source late in each hold reads the hold node's capacitance.
Eforce xforce xac src 0 1
Vac xac 0 PWL(0 0 14.2u 0 15.1u 0.9m 16u 0 30.2u 0 31.1u 0.9m 32u 0 46.2u 0 47.1u 0.9m 48u 0
+ 62.2u 0 63.1u 0.9m 64u 0 78.2u 0 79.1u 0.9m 80u 0)
Vfsw fsw 0 PULSE(0 1 1.1u 20n 20n {14.8u-40n} 16u)
Bsw xforce xdut.xcore.hold I = 1m * v(fsw) * (v(xforce) - v(xdut.xcore.hold))
Gknown xdut.xcore.hold 0 xdut.xcore.hold 0 {gknown}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(track) v(xdut.xcore.hold) i(vac)
* the 200 ns step limit (50 ns before). Convergence record (make tighten, tt, 125 C: gmin, abstol
* and reltol ten times smaller, 20 ns): leakage 0.10% at most, hold capacitance and droop 0.51%;
* the check figure leak_drift_pa (0.8 fA) moved 0.02 fA, 1.95% of the record's 1 fA floor.
tran 2n 80.2u 0 200n
let isupply = -i(vac)
wrdata droop.dat v(src) v(track) v(xdut.xcore.hold) isupply
.endc
.end
