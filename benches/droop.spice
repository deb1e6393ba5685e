alano droop bench: hold-node leakage and capacitance, three held values up then down in one transient
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* gknown is the known-answer case of the tests (a conductance from HOLD to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}

* PIN THROUGH 10 kOhm: 0.1 V, vdd/2, vdd-0.1 V, vdd/2, 0.1 V, a new level every 31 us
Vsrc src 0 PWL(0 0.1 31u 0.1 31.02u {vdd/2} 62u {vdd/2} 62.02u {vdd-0.1} 93u {vdd-0.1} 93.02u {vdd/2}
+ 124u {vdd/2} 124.02u 0.1)
Rsrc src pin 10k

* 1 us OF TRACK AT EACH LEVEL, THEN 30 us OF HOLD, BOOTSTRAPPED
* After a large step the hold node takes about 25 us to settle (the output buffer's input
* stage relaxes through its gate capacitance: 0.4 nA at first after a 0.8 V step down, at
* tt, 125 C), so the leakage is read late in each hold.
* The transient starts from an operating point in track, where the drivers' BOOT latch is
* open; an operating point in hold would leave the bistable latch in either state.
Vtrack track 0 PULSE({vdd} 0 1u 2n 2n {30u-2n} 31u)
Vboot boot 0 {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* HOLD NODE BALANCE: HOLD is held at the pin level and the forcing source carries its leakage.
* A 1 mV/us ramp on the same source late in each hold reads the hold node's capacitance.
Eforce xdut.xcore.hold xac src 0 1
Vac xac 0 PWL(0 0 29.2u 0 30.1u 0.9m 31u 0 60.2u 0 61.1u 0.9m 62u 0 91.2u 0 92.1u 0.9m 93u 0
+ 122.2u 0 123.1u 0.9m 124u 0 153.2u 0 154.1u 0.9m 155u 0)
Gknown xdut.xcore.hold 0 xdut.xcore.hold 0 {gknown}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(track) v(xdut.xcore.hold) i(vac)
tran 2n 155.2u 0 50n
let isupply = -i(vac)
wrdata droop.dat v(src) v(track) v(xdut.xcore.hold) isupply
.endc
.end
