alano pin bench: pin current in track, bootstrapped and rails-tied, three levels up then down in one transient, and at DC
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
* reltol 1e-4 (1e-5 before). Convergence record (make tighten, tt: gmin, abstol and reltol ten
* times smaller): at 125 C every current and ratio within 0.01%, and the check figure tran_dev_pa
* read 5.0 against 0.9 fA. At 27 C the stretch row's figures move with gmin and abstol, which are
* unchanged (doc/failures.md); there reltol 1e-4 against 1e-5 moved ratio_min 0.1%, the rails-tied
* currents 0.03% and the bootstrapped ones (5 to 20 fA) up to 4.5%. A 200 ns step limit made the
* rails-tied currents at 27 C (2 pA) read up to 6 times their operating points, so the 50 ns limit
* stays: it acts as accuracy there. At tt, 125 C the run took 67 s before and 37 s now.
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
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

* PIN THROUGH 10 kOhm: 0.1 V, vdd/2, vdd-0.1 V, vdd/2, 0.1 V, a new level every tp in the
* transient; the operating points set the DC value instead
.param tp=15.5u
Vsrc src 0 DC 0.1 PWL(0 0.1 {tp} 0.1 {tp+20n} {vdd/2} {2*tp} {vdd/2} {2*tp+20n} {vdd-0.1}
+ {3*tp} {vdd-0.1} {3*tp+20n} {vdd/2} {4*tp} {vdd/2} {4*tp+20n} 0.1)
Rsrc src pin 10k
Gknown pin 0 pin 0 {gknown}

* CONTROLS: track throughout. At each level of the transient the bootstrap is on from 1 us
* to 11.5 us, then rails-tied for 4 us; the pin current is read late in each part, 8 to 10 us
* after BOOT rises and 2 to 3.5 us after it falls. Settling on the earlier deck's 18 us levels,
* the window's mean against the level's operating point, worst level, at 125 C: bootstrapped,
* read 6 to 8 us after BOOT rises, 0.009% at tt, 0.006% at fast_hot, 0.12% at slow_cold; 8 to
* 10 us 0.010%, 0.006% and 0.012%, as at 9 to 11 us; rails-tied, read 1.5 to 3 us after BOOT
* falls, 0.013%, 0.001% and 0.14%, at 2 to 3.5 us 0.0002%, 0.0003% and 0.0013%.
.param tb=11.5u
Vtrack track 0 {vdd}
Vboot boot 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd} {tb} {vdd} {tb+2n} 0
+ {tp+1u} 0 {tp+1.002u} {vdd} {tp+tb} {vdd} {tp+tb+2n} 0
+ {2*tp+1u} 0 {2*tp+1.002u} {vdd} {2*tp+tb} {vdd} {2*tp+tb+2n} 0
+ {3*tp+1u} 0 {3*tp+1.002u} {vdd} {3*tp+tb} {vdd} {3*tp+tb+2n} 0
+ {4*tp+1u} 0 {4*tp+1.002u} {vdd} {4*tp+tb} {vdd} {4*tp+tb+2n} 0)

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

* DC POINTS: each level bootstrapped, then rails-tied. Every operating point starts from the
* initial guess and a DC point has no history, so a level's points on the way down equal those
* on the way up (in all 64 runs of the former five-level deck's sign-off, every corner and
* sample, the currents on the way down equalled those on the way up to every printed digit):
* each level is solved once, and the order is the transient's.
foreach lev 0.1 $lmid $lhigh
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
* five levels of tp = 15.5 us and 0.2 us to close the last window
tran 2n 77.7u 0 50n
let ipin = -i(vsrc)
wrdata pin_tran.dat v(src) v(boot) ipin
.endc
.end
