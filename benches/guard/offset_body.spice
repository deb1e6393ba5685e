* Guard-speed probe: the pin buffer's offset as GUARD - PIN at DC, in track, at 0.1 V and
* vdd-0.1 V, one operating point a level (the channel as the offset bench holds it: source
* through 10 kOhm, OUT on 2 pF, TRACK and BOOT high). With mismatch samples this is the sigma of
* the guard's DC error; the composite's null B (XBP's output) is recorded beside it.
* Included by benches/guard/offset_*.spice after the candidate's guard_core.
.subckt guard_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends guard_channel

VDD vdd 0 {vdd}
.csparam lvdd={vdd}
.csparam lhigh={vdd-0.1}
Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 guard_channel
Cadc out 0 2p
.option noopiter

.control
set num_threads=1
set lhigh = "$&lhigh"
set lvdd = "$&lvdd"
shell rm -f offset.txt
foreach lev 0.1 $lhigh
  alter vsrc dc = $lev
  op
  let tmp = v(pin)
  set vp = "$&tmp"
  let tmp = v(xdut.guard)
  set vg = "$&tmp"
  let tmp = v(xdut.pd)
  set vb = "$&tmp"
  echo "level $lev $vp $vg $vb $lvdd" >> offset.txt
end
rusage totiter
.endc
