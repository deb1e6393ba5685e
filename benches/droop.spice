alano droop bench: hold-node leakage and capacitance in hold, three held values up then down
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* gknown is the known-answer case of the tests (a conductance from HOLD to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}
Vmid lmid 0 {vdd/2}
Vhigh lhigh 0 {vdd-0.1}

* PIN SOURCE THROUGH 10 kOhm
Vsrc src 0 DC 0.1
Rsrc src pin 10k

* TRACK FOR 1 us, THEN HOLD, BOOTSTRAPPED
* Each transient starts from an operating point in track, where the drivers' BOOT latch is
* open; an operating point in hold would leave the bistable latch in either state.
Vtrack track 0 DC {vdd} PWL(0 {vdd} 1u {vdd} 1.002u 0)
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* HOLD NODE BALANCE: HOLD is held at the pin level and the forcing source carries its leakage.
* A 1 mV/us ramp on the same source at the end reads the hold node's capacitance.
Eforce xdut.xcore.hold xac src 0 1
Vac xac 0 DC 0 PWL(0 0 3u 0 3.9u 0.9m)
Gknown xdut.xcore.hold 0 xdut.xcore.hold 0 {gknown}

.control
set num_threads=1
op
let tmp = v(lmid)
set lmid = "$&tmp"
let tmp = v(lhigh)
set lhigh = "$&tmp"
shell rm -f droop.dat
foreach lev 0.1 $lmid $lhigh $lmid 0.1
  alter vsrc dc = $lev
  tran 2n 3.9u 0 10n
  meas tran ia avg i(vac) from=2.2u to=2.55u
  meas tran ib avg i(vac) from=2.6u to=2.95u
  meas tran iramp avg i(vac) from=3.3u to=3.85u
  meas tran vh find v(xdut.xcore.hold) at=2.9u
  let isupply = -(ia + ib) / 2
  let isupply_late = -ib
  let chold = (ib - iramp) / 1000
  echo "point $lev $&vh $&isupply $&isupply_late $&chold" >> droop.dat
end
.endc
.end
