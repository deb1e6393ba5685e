v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alano_tsw: T-switch onto the 5 pF hold capacitor. S1 IN-MID (lvt TG), S2 MID-HOLD (wells bootstrapped to FB),
S3 MID-FB (lvt TG), S4 MID-VSS, S2 well switches and their control. Gate inputs are full-swing logic from alano_drv.
Junction areas: every MOS keeps the symbol's ad/as/pd/ps from W and nf (nf=2: D is the shared middle diffusion).
Drawn in layout/alano_tsw.tcl: the wires' loads come from the extraction, so no wire load is drawn here.
S2 feasibility (benches/s2_size.spice): no TG size meets both R_on <= 12 kOhm at slow_cold and the fast_hot leakage;
this is the best found (nfet_01v8_lvt 2/0.5 + pfet_01v8 16/0.5): leakage met, R_on max ~25 kOhm near 1.0 V.
Open: pedestal +5.3 mV at 1.7 V (tt) from M4's channel charge (budget 0.5 mV); wells on the rails (BOOT=0)
leave a dead band at slow_cold (R_on up to ~670 kOhm near 1.0 V).} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=MID}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=S1}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=S1B}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=S2}
C {ipin.sym} -400 10 0 0 {name=p8 lab=S2B}
C {ipin.sym} -400 40 0 0 {name=p9 lab=S3}
C {ipin.sym} -400 70 0 0 {name=p10 lab=S3B}
C {ipin.sym} -400 100 0 0 {name=p11 lab=S4}
C {ipin.sym} -400 130 0 0 {name=p12 lab=BON}
C {ipin.sym} -400 160 0 0 {name=p13 lab=BONB}
C {iopin.sym} -400 190 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p15 lab=VSS}
T {BONB: not used inside (well control uses BON alone); kept for the port order} -400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {S1 n: lvt L=0.35 (shortest with a model), 12/0.35: S1 TG <= 0.9 kOhm at slow_cold
over 0.1..vdd-0.1 V with body on the rails; leaks onto MID, which S3 drives} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=S1B}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {S1 p: 2x the n width for mobility; covers the upper half of the range} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.5 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=S2}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=MID}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=PW}
T {S2 n: lvt (std nfet leaves a dead band 0.9-1.1 V at slow_cold), p-well PW in deep n-well.
W=2 nf=2 with HOLD on the middle drain: its junction leaks 0.6 pA at 3 mV, fast_hot (budget 1 pA
with the p side); channel 1.9 pA at 0.1 V (budget 3 pA). L=0.5: less Vt roll-off than 0.35} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=MID}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=S2B}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=HOLD}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=NW}
T {S2 p: standard Vt (lvt p leaks 1.5 nA at vdd-0.1 V, fast_hot); n-well NW bootstrapped.
W=16 (W/L 32): closes the dead band from above as far as pedestal allows; its
channel leaks < 0.01 pA, junction 0.3 pA at 3 mV} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.35 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=MID}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=S3}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=FB}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {S3 n: lvt 6/0.35: S3 TG ~2 kOhm, so S1's off-leakage into MID
(tens of nA at fast_hot) shifts MID from FB by < 0.1 mV} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M6 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=FB}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=S3B}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=MID}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {S3 p: 2x n width} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=MID}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=S4}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {S4: MID to VSS in rails-tied hold; 2/0.15 ~ 0.3 kOhm, only leakage flows} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l29 lab=HOLD}
C {lab_pin.sym} 900 30 0 1 {name=l30 lab=VSS}
T {CH: 50 x 50 um at 2 fF/um2 = 5 pF (4.45 pF cap-low with the kit's spread); top plate on HOLD,
bottom plate (M3, the one with substrate capacitance) on VSS. Drawn as four 25 x 25 um units in parallel
(the kit's MIM cell is at most 30 x 30 um); LVS compares their summed area} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 900 200 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=18.6 perim=17.3 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 230 0 1 {name=l31 lab=PW}
C {lab_pin.sym} 900 170 0 1 {name=l32 lab=VDD}
T {S2's p-well to its deep n-well (DNW on VDD): the drawn p-well inside the n-well ring, 4.39 x 4.24 um around M3;
leaks into PW, which a switch drives. Magic extracts no deep n-well diode, so LVS leaves it out (lvs_ignore)} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 900 400 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=40.6 perim=25.5 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 900 370 0 1 {name=l34 lab=VDD}
T {deep n-well to substrate, on VDD: drawn 6.45 x 6.3 um, 1.6 um around M3's guard ring;
not extracted by Magic, so left out of LVS as D1} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l35 lab=PW}
C {lab_pin.sym} 880 600 0 0 {name=l36 lab=WX}
C {lab_pin.sym} 920 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l38 lab=VSS}
T {PW to VSS (wells on rails): 2/0.15 (~1 kOhm) takes PW (~40 fF) to VSS in a few ns, inside the
~15 ns between S3 opening and S1 closing; a gate-delay overlap with M9/M10 only loads FB for < 1 ns} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l39 lab=PW}
C {lab_pin.sym} 880 800 0 0 {name=l40 lab=WF}
C {lab_pin.sym} 920 830 0 1 {name=l41 lab=FB}
C {lab_pin.sym} 920 800 0 1 {name=l42 lab=VSS}
T {PW to FB, n side: lvt so the TG has no dead band at slow_cold; 1/0.35 (~10 kOhm)
moves ~40 fF of well in < 1 us and carries pA} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l43 lab=FB}
C {lab_pin.sym} 880 1000 0 0 {name=l44 lab=WX}
C {lab_pin.sym} 920 1030 0 1 {name=l45 lab=PW}
C {lab_pin.sym} 920 1000 0 1 {name=l46 lab=VDD}
T {PW to FB, p side: 2x n width} 960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l48 lab=WF}
C {lab_pin.sym} 920 1230 0 1 {name=l49 lab=NW}
C {lab_pin.sym} 920 1200 0 1 {name=l50 lab=VDD}
T {NW to VDD (wells on rails): 4/0.15 (~1 kOhm): NW (~0.1 pF) at VDD within a few ns, as M8} 960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1400 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l51 lab=NW}
C {lab_pin.sym} 880 1400 0 0 {name=l52 lab=WF}
C {lab_pin.sym} 920 1430 0 1 {name=l53 lab=FB}
C {lab_pin.sym} 920 1400 0 1 {name=l54 lab=VSS}
T {NW to FB, n side: as M9 (n-well of M4 ~ 120 fF with its substrate junction)} 960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1600 0 0 {name=M13 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l55 lab=FB}
C {lab_pin.sym} 880 1600 0 0 {name=l56 lab=WX}
C {lab_pin.sym} 920 1630 0 1 {name=l57 lab=NW}
C {lab_pin.sym} 920 1600 0 1 {name=l58 lab=VDD}
T {NW to FB, p side: as M10} 960 1580 0 0 0.2 0.2 {}
T {Well control: WF = BON and (S3 or S1D); WX = not WF. S1D is S1 delayed on its rising edge (~0.6 us at tt)
and ~0.1 us on its falling edge: at the start of track (S3 off, then S1 on) the wells go to the rails before
S1 closes and stay there while MID jumps, until HOLD, MID and FB agree; then they go to FB with S2 still on.
Into hold S2 opens, S1 opens, S3 closes within the S1D fall delay, so the wells stay on FB throughout.} 1700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=S1}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=DY}
C {lab_pin.sym} 1820 0 0 1 {name=l62 lab=VDD}
T {delay pull-up, 0.42/4: recharges DY in ~0.1 us, so S1D falls
well after S3 closes (drv gap ~10 ns) and well before the next track} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M15 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l63 lab=DY}
C {lab_pin.sym} 1780 200 0 0 {name=l64 lab=S1}
C {lab_pin.sym} 1820 230 0 1 {name=l65 lab=DS1}
C {lab_pin.sym} 1820 200 0 1 {name=l66 lab=VSS}
T {delay pull-down, two 0.42/16 in series (L <= 20 in the kit; at L=20 the ss corner fails its operating point): ~1.5 uA into the
0.85 pF of M16 sets the ~0.7 us rising delay of S1D (wells on rails while MID, HOLD, FB settle)} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M27 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l119 lab=DS1}
C {lab_pin.sym} 2180 200 0 0 {name=l120 lab=S1}
C {lab_pin.sym} 2220 230 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l122 lab=VSS}
T {as M15} 2260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M16 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=DY}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=VSS}
T {delay capacitor: nfet gate 10 x 10 um, ~0.85 pF in inversion} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l72 lab=DY}
C {lab_pin.sym} 1820 630 0 1 {name=l73 lab=S1D}
C {lab_pin.sym} 1820 600 0 1 {name=l74 lab=VDD}
T {DY to S1D inverter: L=1 limits the crowbar while DY ramps} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l75 lab=S1D}
C {lab_pin.sym} 1780 800 0 0 {name=l76 lab=DY}
C {lab_pin.sym} 1820 830 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l78 lab=VSS}
T {as M17} 1860 780 0 0 0.2 0.2 {}
T {OAI21: WX = not((S3 or S1D) and BON); minimum logic devices, p 2x} 2600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l79 lab=WX}
C {lab_pin.sym} 2580 0 0 0 {name=l80 lab=S3}
C {lab_pin.sym} 2620 30 0 1 {name=l81 lab=WN1}
C {lab_pin.sym} 2620 0 0 1 {name=l82 lab=VSS}
T {minimum logic} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l83 lab=WX}
C {lab_pin.sym} 2580 200 0 0 {name=l84 lab=S1D}
C {lab_pin.sym} 2620 230 0 1 {name=l85 lab=WN1}
C {lab_pin.sym} 2620 200 0 1 {name=l86 lab=VSS}
T {minimum logic} 2660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l87 lab=WN1}
C {lab_pin.sym} 2580 400 0 0 {name=l88 lab=BON}
C {lab_pin.sym} 2620 430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l90 lab=VSS}
T {minimum logic} 2660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2580 600 0 0 {name=l92 lab=BON}
C {lab_pin.sym} 2620 630 0 1 {name=l93 lab=WX}
C {lab_pin.sym} 2620 600 0 1 {name=l94 lab=VDD}
T {p 2x n} 2660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l96 lab=S3}
C {lab_pin.sym} 2620 830 0 1 {name=l97 lab=WP1}
C {lab_pin.sym} 2620 800 0 1 {name=l98 lab=VDD}
T {p 2x n} 2660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l99 lab=WP1}
C {lab_pin.sym} 2580 1000 0 0 {name=l100 lab=S1D}
C {lab_pin.sym} 2620 1030 0 1 {name=l101 lab=WX}
C {lab_pin.sym} 2620 1000 0 1 {name=l102 lab=VDD}
T {p 2x n} 2660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2580 1200 0 0 {name=l104 lab=WX}
C {lab_pin.sym} 2620 1230 0 1 {name=l105 lab=WF}
C {lab_pin.sym} 2620 1200 0 1 {name=l106 lab=VDD}
T {WF inverter, p 2x n} 2660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l107 lab=WF}
C {lab_pin.sym} 2580 1400 0 0 {name=l108 lab=WX}
C {lab_pin.sym} 2620 1430 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2620 1400 0 1 {name=l110 lab=VSS}
T {minimum logic} 2660 1380 0 0 0.2 0.2 {}
