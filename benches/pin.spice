alano pin bench: pin current in track, bootstrapped and rails-tied, three levels up then down in one transient and at DC
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5
* Every operating point here needs gmin stepping (a plain Newton start fails within its 100
* iterations), so they start there.
.option noopiter

* 1e-12 S of gmin across each junction would add about 1 pA at 1 V: see the leakage notes.
* gknown is the known-answer case of the tests (a conductance from PIN to VSS); it is 0 here.
.param gknown=0

VDD vdd 0 {vdd}
* the levels and the supply, as constants of the control section (no operating point only to read them)
.csparam lmid={vdd/2}
.csparam lhigh={vdd-0.1}
.csparam lvdd={vdd}

* PIN THROUGH 10 kOhm: 0.1 V, vdd/2, vdd-0.1 V, vdd/2, 0.1 V, a new level every 18 us in the
* transient; the operating points set the DC value instead
Vsrc src 0 DC 0.1 PWL(0 0.1 18u 0.1 18.02u {vdd/2} 36u {vdd/2} 36.02u {vdd-0.1} 54u {vdd-0.1}
+ 54.02u {vdd/2} 72u {vdd/2} 72.02u 0.1)
Rsrc src pin 10k
Gknown pin 0 pin 0 {gknown}

* CONTROLS: track throughout. At each level of the transient the bootstrap is on from 1 us
* to 13 us, then rails-tied for 5 us; the pin current is read late in each part: 9 to 11 us
* after BOOT rises, where it has settled from the step to within 0.002% at 125 C (8 us) at
* every corner, and 3 to 4.5 us after it falls.
Vtrack track 0 {vdd}
Vboot boot 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd} 13u {vdd} 13.002u 0 19u 0 19.002u {vdd} 31u {vdd} 31.002u 0
+ 37u 0 37.002u {vdd} 49u {vdd} 49.002u 0 55u 0 55.002u {vdd} 67u {vdd} 67.002u 0
+ 73u 0 73.002u {vdd} 85u {vdd} 85.002u 0)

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
set lmid = "$&lmid"
set lhigh = "$&lhigh"
set lvdd = "$&lvdd"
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
tran 2n 90.2u 0 50n
let ipin = -i(vsrc)
wrdata pin_tran.dat v(src) v(boot) ipin
.endc
.end
