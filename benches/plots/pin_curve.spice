alano pin curve: pin current in track against pin level, bootstrapped and rails-tied, DC points
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* The pin bench's set-up at twelve levels: 0.1 V to vdd-0.1 V in eleven steps.
VDD vdd 0 {vdd}
Vstep lstep 0 {(vdd-0.2)/11}

Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 {vdd}
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* VERTICAL PNP UNDER J3 (estimate, as in the pin bench)
Xpnp3 0 xdut.xcore.gu pin sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=39 m=39

.control
set num_threads=1
op
let tmp = v(lstep)
set lstep = "$&tmp"
let tmp = v(vdd)
set lvdd = "$&tmp"
shell rm -f pin_curve.dat

* the level counter lives in a plot of its own, since each analysis makes a new current plot
setplot new
set counter = "$curplot"
let k = 0

* DC POINTS: each level bootstrapped, then rails-tied; the BOOT latch is open in track
while k < 12
  let tmp = 0.1 + k * $lstep
  set lev = "$&tmp"
  alter vsrc dc = $lev
  alter vboot dc = $lvdd
  op
  let ipin = -i(vsrc)
  echo "point $lev 1 $&ipin" >> pin_curve.dat
  alter vboot dc = 0
  op
  let ipin = -i(vsrc)
  echo "point $lev 0 $&ipin" >> pin_curve.dat
  setplot $counter
  let k = k + 1
end
echo "levels = 12"
.endc
.end
