alano pin bench: pin current in track, bootstrapped and rails-tied, three levels up then down in one transient and at DC
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* 1e-12 S of gmin across each junction would add about 1 pA at 1 V: see the leakage notes.
* gknown is the known-answer case of the tests (a conductance from PIN to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}
Vmid lmid 0 {vdd/2}
Vhigh lhigh 0 {vdd-0.1}

* PIN THROUGH 10 kOhm: 0.1 V, vdd/2, vdd-0.1 V, vdd/2, 0.1 V, a new level every 36 us in the
* transient; the operating points set the DC value instead
Vsrc src 0 DC 0.1 PWL(0 0.1 36u 0.1 36.02u {vdd/2} 72u {vdd/2} 72.02u {vdd-0.1} 108u {vdd-0.1}
+ 108.02u {vdd/2} 144u {vdd/2} 144.02u 0.1)
Rsrc src pin 10k
Gknown pin 0 pin 0 {gknown}

* CONTROLS: track throughout. At each level of the transient the bootstrap is on from 1 us
* to 31 us, then rails-tied for 5 us; the pin current is read late in each part, after the
* buffers have settled from the step (the output side needs about 25 us, see the droop bench).
Vtrack track 0 {vdd}
Vboot boot 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd} 31u {vdd} 31.002u 0 37u 0 37.002u {vdd} 67u {vdd} 67.002u 0
+ 73u 0 73.002u {vdd} 103u {vdd} 103.002u 0 109u 0 109.002u {vdd} 139u {vdd} 139.002u 0
+ 145u 0 145.002u {vdd} 175u {vdd} 175.002u 0)

Xdut pin out track boot vdd 0 alano_channel

* VERTICAL PNP UNDER J3 (estimate, not a drawn device)
* J3's p-well on PIN, its deep n-well on GU and the substrate form a PNP that carries its
* transport current from PIN to VSS at zero emitter-base bias, so bootstrapping does not null
* it. The kit has no such device: its pnp_05v5_W3p40L3p40 (11.56 um^2 emitter) scaled by
* J3's 446 um^2 p-well gives 39 devices, about 32 pA at ff, 125 C. It stands in this bench,
* the one that reads pin current, and not in the top level: at -40 C it stops transients on
* GU ("timestep too small" in the mode bench). Its junction charge repeats alano_esd's DW3
* and DS3, tens of fF against the pin's 8.5 pF.
Xpnp3 0 xdut.xcore.gu pin sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=39 m=39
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

* TRANSIENT: the five levels in order, each bootstrapped then rails-tied
alter vsrc dc = 0.1
alter vboot dc = 0
set wr_singlescale
set wr_vecnames
save v(src) v(boot) i(vsrc)
tran 2n 180.2u 0 50n
let ipin = -i(vsrc)
wrdata pin_tran.dat v(src) v(boot) ipin
.endc
.end
