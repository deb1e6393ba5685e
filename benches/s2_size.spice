alano S2 feasibility: R_on(S1+S2) over 0.1..vdd-0.1 V and S2 hold leakage into HOLD (channel/junction) at 3 levels, Vos +-3 mV
* Run from the project root at one corner, with build/kit.spice holding that corner's
*   .lib <kit>/sky130A/libs.tech/combined/sky130.lib.spice <ss|ff|tt>   .temp <T>   .param vdd=<V>
* (the Makefile writes it; path relative to this deck):
*   ngspice -b -D ngbehavior=hsa -D ng_nomodcheck benches/s2_size.spice
* R_on figures are judged at slow_cold (ss, 1.62 V, -40 C), leakage at fast_hot (ff, 1.98 V, 125 C).
* Sizes are those of alano_tsw (S1 M1/M2, S2 M3/M4). Wells of S2 tied to FB here (the cell switches them).
* HOLD sits on the shared middle drain of the nf=2 S2 devices: ad = W/2*0.29, pd = 2*(W/2+0.29).
* Gate tunnelling is off in the kit (igcmod = igbmod = 0): no gate current appears in these figures.
.include ../build/kit.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-5          ; 1e-12 S across a junction is 1 pA: see the kit notes
.param wn=2 lnn=0.5 wp=16 lp=0.5 w1n=12 w1p=24
.param adn={wn/2*0.29} pdn={2*(wn/2+0.29)} asn={wn*0.29} psn={4*(wn/2+0.29)}
.param adp={wp/2*0.29} pdp={2*(wp/2+0.29)} asp={wp*0.29} psp={4*(wp/2+0.29)}
Vvdd vdd 0 {vdd}
Vlev lev 0 0.8
*** R_on: 1 mV across IN..HOLD at the level; S1 bodies on the rails, S2 wells on FB = level
Vi in lev 0.5m
Vh hold lev -0.5m
X1n in vdd mid 0 sky130_fd_pr__nfet_01v8_lvt w={w1n} l=0.35 nf=4 ad={w1n/4*0.29*2} as={w1n/4*0.29*3} pd={4*(w1n/4+0.29)} ps={6*(w1n/4+0.29)}
X1p in 0 mid vdd sky130_fd_pr__pfet_01v8_lvt w={w1p} l=0.35 nf=4 ad={w1p/4*0.29*2} as={w1p/4*0.29*3} pd={4*(w1p/4+0.29)} ps={6*(w1p/4+0.29)}
X2n hold vdd mid lev sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnn} nf=2 ad={adn} as={asn} pd={pdn} ps={psn}
X2p hold 0 mid lev sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf=2 ad={adp} as={asp} pd={pdp} ps={psp}
*** leakage: S2 off (n gate VSS, p gate VDD); HOLD = level; MID = FB = wells = level + vos
Vfa fba lev 3m
Vna hna lev 0
XLna hna 0 fba fba sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnn} nf=2 ad={adn} as={asn} pd={pdn} ps={psn}
Vpa hpa lev 0
XLpa hpa vdd fba fba sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf=2 ad={adp} as={asp} pd={pdp} ps={psp}
Vfb fbb lev -3m
Vnb hnb lev 0
XLnb hnb 0 fbb fbb sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnn} nf=2 ad={adn} as={asn} pd={pdn} ps={psn}
Vpb hpb lev 0
XLpb hpb vdd fbb fbb sky130_fd_pr__pfet_01v8 w={wp} l={lp} nf=2 ad={adp} as={asp} pd={pdp} ps={psp}
*** known answer: 1.000 pA into a node held at the level must read back as 1.000 pA
Vka ka lev 0
Ika 0 ka 1p
.control
set num_threads=1
set width=200
op
let vt = v(vdd) - 0.1
let st = (v(vdd) - 0.2)/2 - 1e-6
set vtv = $&vt
set stv = $&st
* R_on sweep, 10 mV steps
dc vlev 0.1 $vtv 0.01
let ron = 1e-3/abs(i(vh))/1e3
meas dc ron_max_kohm max ron                      ; "at=" gives the level of the maximum
let ron_at_0v81 = ron[71]
print ron_max_kohm
* leakage at 0.1 V, vdd/2, vdd-0.1 V: current into HOLD (pA, + charges HOLD up); junction = drain-body diode
save v(lev) i(vna) i(vpa) i(vnb) i(vpb) i(vka) @m.xlna.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xlnb.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xlpa.msky130_fd_pr__pfet_01v8[ibd] @m.xlpb.msky130_fd_pr__pfet_01v8[ibd]
dc vlev 0.1 $vtv $stv
let tot_a = (i(vna) + i(vpa))*1e12
let jn_a = @m.xlna.msky130_fd_pr__nfet_01v8_lvt[ibd]*1e12
let jp_a = -@m.xlpa.msky130_fd_pr__pfet_01v8[ibd]*1e12
let j_a = jn_a + jp_a
let ch_a = tot_a - j_a
let tot_b = (i(vnb) + i(vpb))*1e12
let jn_b = @m.xlnb.msky130_fd_pr__nfet_01v8_lvt[ibd]*1e12
let jp_b = -@m.xlpb.msky130_fd_pr__pfet_01v8[ibd]*1e12
let j_b = jn_b + jp_b
let ch_b = tot_b - j_b
echo "vos = +3 mV: level, total, channel, junction (pA)"
print v(lev) tot_a ch_a j_a
echo "vos = -3 mV: level, total, channel, junction (pA)"
print v(lev) tot_b ch_b j_b
let leak_ch_max_pa = max(vecmax(abs(ch_a)), vecmax(abs(ch_b)))
let leak_j_max_pa = max(vecmax(abs(j_a)), vecmax(abs(j_b)))
let leak_tot_max_pa = max(vecmax(abs(tot_a)), vecmax(abs(tot_b)))
let known_pa = i(vka)[0]*1e12
print leak_ch_max_pa leak_j_max_pa leak_tot_max_pa known_pa
.endc
.end
