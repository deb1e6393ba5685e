alano droop curve: hold-node leakage and capacitance against held value, bootstrapped and rails-tied hold, DC points
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

VDD vdd 0 {vdd}
Vstep lstep 0 {(vdd-0.2)/11}

* PIN AT THE HELD VALUE THROUGH 10 kOhm
Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 DC 0
Vboot boot 0 DC {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

* BOOT LATCH: bistable in hold, so it is held at the case's BOOT level through 1 kOhm, as in
* the stab bench; the resistor carries no current once the latch agrees.
Vlatch latch_set 0 DC {vdd}
Rlatch latch_set xdut.xcore.xdrv.lq 1k

* HOLD NODE BALANCE: HOLD is forced to the held value through an ammeter, which carries the
* hold node's leakage at DC and its capacitance in a 1 kHz AC run.
Vheld held 0 DC 0.1 AC 0
Vamm held xdut.xcore.hold DC 0

.control
set num_threads=1
op
let tmp = v(lstep)
set lstep = "$&tmp"
let tmp = v(vdd)
set lvdd = "$&tmp"
shell rm -f droop_curve.dat

* the level counter lives in a plot of its own, since each analysis makes a new current plot
setplot new
set counter = "$curplot"

* DC POINTS: the bootstrapped hold at each level, then the rails-tied hold
foreach mode 1 0
  if $mode = 1
    alter vboot dc = $lvdd
    alter vlatch dc = $lvdd
  else
    alter vboot dc = 0
    alter vlatch dc = 0
  end
  setplot $counter
  let k = 0
  while k < 12
    let tmp = 0.1 + k * $lstep
    set lev = "$&tmp"
    alter vsrc dc = $lev
    alter vheld dc = $lev
    op
    let tmp = i(vamm)
    set supplied = "$&tmp"
    let tmp = v(xdut.xcore.xdrv.bl)
    set bl = "$&tmp"
    alter vheld ac = 1
    ac lin 1 1k 1k
    let tmp = imag(i(vamm)) / (2 * pi * 1k)
    set chold = "$&tmp"
    alter vheld ac = 0
    echo "point $lev $mode $bl $supplied $chold" >> droop_curve.dat
    setplot $counter
    let k = k + 1
  end
end
echo "levels = 12"
.endc
.end
