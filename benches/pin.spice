alano pin bench: pin current in track, bootstrapped and rails-tied, three levels up then down
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* 1e-12 S of gmin across each junction would add about 1 pA at 1 V: see the leakage notes.
* gknown is the known-answer case of the tests (a conductance from PIN to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}
Vmid lmid 0 {vdd/2}
Vhigh lhigh 0 {vdd-0.1}

* PIN SOURCE THROUGH 10 kOhm
Vsrc src 0 DC 0.1
Rsrc src pin 10k
Gknown pin 0 pin 0 {gknown}

* CONTROLS: track; the bootstrap is switched per operating point, and the transient check
* starts rails-tied and turns it on at 1 us
Vtrack track 0 {vdd}
Vboot boot 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd})

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
op
let tmp = v(lmid)
set lmid = "$&tmp"
let tmp = v(lhigh)
set lhigh = "$&tmp"
let tmp = v(vdd)
set lvdd = "$&tmp"
shell rm -f pin.dat

* DC POINTS: each level bootstrapped, then rails-tied
foreach lev 0.1 $lmid $lhigh $lmid 0.1
  alter vsrc dc = $lev
  alter vboot dc = $lvdd
  op
  let ipin = -i(vsrc)
  echo "point $lev 1 $&ipin" >> pin.dat
  alter vboot dc = 0
  op
  let ipin = -i(vsrc)
  echo "point $lev 0 $&ipin" >> pin.dat
end

* TRANSIENT CHECK: rails-tied, then bootstrapped at vdd-0.1 V
alter vsrc dc = $lhigh
alter vboot dc = $lvdd
save i(vsrc)
tran 2n 12u 0 20n
meas tran itran avg i(vsrc) from=11u to=12u
let itran = -itran
echo "transient $lhigh 1 $&itran" >> pin.dat
.endc
.end
