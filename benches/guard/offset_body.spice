* Guard-speed probe: the pin buffer's offset as GUARD - PIN at DC, in track, at 0.1 V and
* vdd-0.1 V (the channel as the offset bench holds it: source through 10 kOhm, OUT on 2 pF, TRACK
* and BOOT high). Each end is the last point of a DC sweep from vdd/2, which starts where the
* offset bench starts (an operating point from zero at vdd/2, with rshunt) and continues from
* point to point by plain Newton (no noopiter here: with it every point restarts in gmin
* stepping): an operating point from zero at 0.1 V fell back to ngspice's transient one on
* 2 of 30 samples at slow_cold with alano_buf revision 5. With mismatch samples this is the sigma of
* the guard's DC error; the composite's null B (XBP's output) is recorded beside it.
* Included by benches/guard/offset_*.spice after the candidate's guard_core.
.subckt guard_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends guard_channel

VDD vdd 0 {vdd}
.csparam lvdd={vdd}
.csparam lhigh={vdd-0.1}
.csparam lmid={vdd/2}
Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 guard_channel
Cadc out 0 2p
.option rshunt=1e12

.control
set num_threads=1
set lhigh = "$&lhigh"
set lvdd = "$&lvdd"
shell rm -f offset.txt
set lmid = "$&lmid"
* nine points from vdd/2 to each end
let dstep = (lhigh - lmid) / 8
set dstep = "$&dstep"
* 1: down to 0.1 V, 2: up to vdd-0.1 V
foreach end 1 2
  if $end = 1
    dc vsrc $lmid 0.1 -$dstep
  else
    dc vsrc $lmid $lhigh $dstep
  end
  let last = length(v(pin)) - 1
  let tmp = v(pin)[last]
  set vp = "$&tmp"
  let tmp = v(xdut.guard)[last]
  set vg = "$&tmp"
  let tmp = v(xdut.pd)[last]
  set vb = "$&tmp"
  let tmp = v(src)[last]
  set vs = "$&tmp"
  * the level is the sweep's own last point: the post script checks that it is the end
  echo "level $vs $vp $vg $vb $lvdd" >> offset.txt
end
rusage totiter
.endc
