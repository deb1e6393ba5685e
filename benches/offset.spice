alano offset bench: both buffers' offset in track with their loads, over a fine sweep of the pin
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

* 1 TOhm from every node to ground lets the DC sweep converge at every point (without it one
* slow_cold mismatch sample stopped at 1.48 V on GU); it moves the offsets by under 0.3%.
.option rshunt=1e12
* every point needs gmin stepping: under the kit's HSPICE compatibility mode ngspice solves each
* point of a DC sweep from its initial guess, as a new operating point, and a plain Newton start
* of the channel fails within its 100 iterations (doc/failures.md)
.option noopiter

VDD vdd 0 {vdd}
* the sweep's end and step, as constants of the control section: an operating point only to
* read them cost a run, and on one tt mismatch sample it converged only by ngspice's transient
* fallback, where the sweep's own first point converges by gmin stepping
.csparam lhigh={vdd-0.1}
.csparam lstep={(vdd-0.2)/16}

Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set lhigh = "$&lhigh"
set lstep = "$&lstep"

* SWEEP 0.1 V .. vdd-0.1 V in 16 steps, on which vdd/2 falls (every point is solved from the
* initial guess by gmin stepping, so the steps are as coarse as the hand-over allows): pin buffer GUARD - PIN, output buffer OUT - HOLD
dc vsrc 0.1 $lhigh $lstep
let osp = v(xdut.guard) - v(pin)
let oso = v(out) - v(xdut.xcore.hold)
* the three nodes themselves, which the post script checks against each point's level
wrdata offset.dat v(vdd) v(pin) osp oso v(xdut.guard) v(xdut.xcore.hold) v(out)
.endc
.end
