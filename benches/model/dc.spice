alano model bench, DC block points: buffer offsets, on-resistance and pin capacitance over a grid, pin current and hold leakage at three levels, hold capacitance
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* 1e-12 S of gmin across each junction would add about 1 pA at 1 V: see the leakage notes.

VDD vdd 0 {vdd}
Vlmid lmid 0 {vdd/2}
Vlhigh lhigh 0 {vdd-0.1}

* the offset grid: 0.1 V + j (vdd - 0.2 V)/6, j = 0 .. 6, which holds the three levels
Vg1 lg1 0 {0.1+(vdd-0.2)/6}
Vg2 lg2 0 {0.1+2*(vdd-0.2)/6}
Vg4 lg4 0 {0.1+4*(vdd-0.2)/6}
Vg5 lg5 0 {0.1+5*(vdd-0.2)/6}

* PIN BLOCK: the pin through 10 kOhm, the ESD stacks with their guards on the pin buffer
Vsrc src 0 DC 0.1 AC 0
Rsrc src pin 10k
Xesd pin guard gl gu bon bonb tie tieb vdd 0 alano_esd
XBP pin guard guard ib_pin vdd 0 alano_buf

* The pin bench's estimate of the vertical PNP under J3 (39 kit pnp_05v5 devices by J3's p-well)
Xpnp3 0 gu pin sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=39 m=39

* HOLD BLOCK: the T-switch from the level, the output buffer into the ADC load. HOLD is forced
* at the level, so its source carries the hold node's leakage; in track HOLD equals IN anyway.
Vin in 0 DC 0.1
Xtsw in mid hold out s1 s1b s2 s2b s3 s3b s4 won wonb vdd 0 alano_tsw
XBO hold out out ib_out vdd 0 alano_buf
Cadc out 0 2p
Vhold hold 0 DC 0.1 AC 0

Xbias ib_pin ib_out start vdd 0 alano_bias

* SWITCH STATES in place of the drivers: trk (track), hb (bootstrapped hold), hr (rails-tied hold),
* each 0 or vdd; the guards and S2's wells are bootstrapped unless hr is high
Vtrk trk 0 {vdd}
Vhb hb 0 0
Vhr hr 0 0
Es1 s1 0 trk 0 1
Es1b s1b 0 vdd trk 1
Es2 s2 0 trk 0 1
Es2b s2b 0 vdd trk 1
Es3 s3 0 hb 0 1
Es3b s3b 0 vdd hb 1
Es4 s4 0 hr 0 1
Ewon won 0 vdd hr 1
Ewonb wonb 0 hr 0 1
Ebon bon 0 vdd hr 1
Ebonb bonb 0 hr 0 1
Etie tie 0 hr 0 1
Etieb tieb 0 vdd hr 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
altermod xesd.xdw1:diodeint rs=0
altermod xesd.xdw3:diodeint rs=0
altermod xesd.xdw4:diodeint rs=0
altermod xtsw.xd1:diodeint rs=0
altermod xesd.xds1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds3:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds4:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xtsw.xd2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
op
let tmp = v(lmid)
set lmid = "$&tmp"
let tmp = v(lhigh)
set lhigh = "$&tmp"
let tmp = v(vdd)
set lvdd = "$&tmp"
let tmp = v(lg1)
set lg1 = "$&tmp"
let tmp = v(lg2)
set lg2 = "$&tmp"
let tmp = v(lg4)
set lg4 = "$&tmp"
let tmp = v(lg5)
set lg5 = "$&tmp"
shell rm -f model_offset.dat model_leak.dat model_cap.dat model_ac.dat

* OFFSETS IN TRACK over the grid, bootstrapped, at the corner's temperature: GUARD - PIN and
* OUT - HOLD; then S1+S2's on-resistance from 1 mV across them, and the pin node's capacitance
* at 100 kHz
foreach lev 0.1 $lg1 $lg2 $lmid $lg4 $lg5 $lhigh
  alter vsrc dc = $lev
  alter vin dc = $lev
  alter vhold dc = $lev
  op
  let tmp = v(guard) - v(pin)
  set vosp = "$&tmp"
  let tmp = v(out) - v(hold)
  set voso = "$&tmp"
  let tmp = -i(vhold)
  set ion = "$&tmp"
  let vplus = $lev + 1e-3
  alter vhold dc = $&vplus
  op
  let tmp = 1e-3 / (-i(vhold) - $ion)
  set ron = "$&tmp"
  alter vhold dc = $lev
  alter vsrc ac = 1
  ac lin 1 100k 100k
  let cpin = real(imag(-i(vsrc) / v(pin)) / (2 * pi * 1e5))
  alter vsrc ac = 0
  echo "offset $lev $vosp $voso $ron $&cpin" >> model_offset.dat
end

* BUFFERS' CLOSED-LOOP RESPONSE at vdd/2 in track, each with its load: GUARD over PIN, OUT over HOLD
alter vsrc dc = $lmid
alter vin dc = $lmid
alter vhold dc = $lmid
alter vsrc ac = 1
alter vhold ac = 1
ac dec 20 100k 1g
let gain_pin = mag(v(guard) / v(pin))
let gain_out = mag(v(out) / v(hold))
wrdata model_ac.dat gain_pin gain_out
alter vsrc ac = 0

* the hold node's capacitance at 100 kHz in a bootstrapped hold
alter vtrk dc = 0
alter vhb dc = $lvdd
ac lin 1 100k 100k
let tmp = real(imag(-i(vhold) / v(hold)) / (2 * pi * 1e5))
set chold = "$&tmp"
alter vhold ac = 0
echo "cap $chold" >> model_cap.dat

* LEAKAGE at 27 C and 125 C: current into the pin and out of HOLD, bootstrapped hold (mode 1)
* and rails-tied hold (mode 0)
foreach celsius 27 125
  option temp=$celsius
  foreach lev 0.1 $lmid $lhigh
    alter vsrc dc = $lev
    alter vin dc = $lev
    alter vhold dc = $lev
    alter vtrk dc = 0
    alter vhr dc = 0
    alter vhb dc = $lvdd
    op
    let ipin = -i(vsrc)
    let ihold = -i(vhold)
    echo "leak $celsius 1 $lev $&ipin $&ihold" >> model_leak.dat
    alter vhb dc = 0
    alter vhr dc = $lvdd
    op
    let ipin = -i(vsrc)
    let ihold = -i(vhold)
    echo "leak $celsius 0 $lev $&ipin $&ihold" >> model_leak.dat
  end
end
.endc
.end
