v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ESD stacks: gated diodes, nfet_01v8 with gate, source and p-well tied, each p-well in its own deep n-well.
Pad clamp path assumed: 40 um of N+ drain edge per rail junction (HBM 2 kV, about 1.3 A, through the supply clamp);
fingers of 10 um so the wells stay compact. Figures below are ff, 125 C, from the leakage bench.} -40 -760 0 0 0.25 0.25 {}
T {Wells: p-well = device footprint + 2 um tap ring each side; deep n-well = p-well + 3 um n-well ring.
Wire loads: 0.2 fF per um of met2/met3 route, lengths from the pad-cell floorplan (PIN 150 um, GUARD 300 um, GL and GU 100 um).} -40 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MJ4 L=2 W=40 nf=4 mult=1
ad=40 pd=48 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=GU}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=GU}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=GU}
T {J4, rail side: 40 um of drain edge for the clamp path; L=2 is enough,
its leakage lands on GU, which is driven. Drains 2 um (ballast): ad/pd drawn.} 60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MJ3 L=4 W=40 nf=2 mult=1
ad=120 pd=52 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=GU}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=PIN}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=PIN}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=PIN}
T {J3, pin side, p-well on PIN: one shared 20x6 um N+ drain (ad=120, pd=52), 40 um of drain edge,
so this side outweighs J2 by >= 4x at vdd-0.1 V, ff, 125 C (review R5). Two 20 um fingers and L=4
keep its p-well small (vertical PNP, review F3); its Vgs=0 channel is 0.40 nA against 2.6 nA
of junction at ff, 125 C (15%, under the 20% rule; L=8 gave 9% on a 700 um^2 p-well).} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MJ2 L=20 W=20 nf=2 mult=1
ad=20 pd=24 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=PIN}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=GL}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=GL}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=GL}
T {J2, pin side: the smaller side (ratio), one shared 10x2 um drain (ad=20, pd=24),
20 um of drain edge; L=20 (kit maximum) keeps its channel, which opposes J3
in the reference at vdd-0.1 V, near 10% of its junction.} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MJ1 L=2 W=40 nf=4 mult=1
ad=40 pd=48 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=GL}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {J1, rail side: as J4, leakage lands on GL.} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 -400 0 0 {name=DW4 model=model__parasitic__diode_pw2dn area=252 perim=64 spiceprefix=X}
C {lab_pin.sym} 560 -370 0 0 {name=l17 lab=GU}
C {lab_pin.sym} 560 -430 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/diode.sym} 660 -400 0 0 {name=DS4 model=model__parasitic__diode_ps2dn area=480 perim=88 spiceprefix=X}
C {lab_pin.sym} 660 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 660 -430 0 0 {name=l20 lab=VDD}
T {J4 wells: 18x14 um p-well, 24x20 um DNW on VDD} 700 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 -250 0 0 {name=DW3 model=model__parasitic__diode_pw2dn area=446 perim=85 spiceprefix=X}
C {lab_pin.sym} 560 -220 0 0 {name=l21 lab=PIN}
C {lab_pin.sym} 560 -280 0 0 {name=l22 lab=GU}
C {sky130_fd_pr/diode.sym} 660 -250 0 0 {name=DS3 model=model__parasitic__diode_ps2dn area=738 perim=109 spiceprefix=X}
C {lab_pin.sym} 660 -220 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 660 -280 0 0 {name=l24 lab=GU}
T {J3 wells: 18.6x24 um p-well on PIN (counts with J3), 24.6x30 um DNW on GU.
The p-well, DNW and substrate form a vertical PNP that bootstrapping does not null.
Its estimate (kit pnp_05v5_W3p40L3p40 by emitter area, 39 devices, about 32 pA at ff, 125 C)
is in the channel's top level, not here, so this cell stays LVS-clean.} 700 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 660 -100 0 0 {name=DS2 model=model__parasitic__diode_ps2dn area=1060 perim=146 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 660 -130 0 0 {name=l28 lab=GL}
T {J2 wells: 47x14 um p-well, 53x20 um DNW, both on GL: that junction is shorted and not instanced} 700 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 50 0 0 {name=DW1 model=model__parasitic__diode_pw2dn area=252 perim=64 spiceprefix=X}
C {lab_pin.sym} 560 80 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 560 20 0 0 {name=l30 lab=GL}
C {sky130_fd_pr/diode.sym} 660 50 0 0 {name=DS1 model=model__parasitic__diode_ps2dn area=480 perim=88 spiceprefix=X}
C {lab_pin.sym} 660 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 660 20 0 0 {name=l32 lab=GL}
T {J1 wells: 18x14 um p-well on VSS, 24x20 um DNW on GL} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MNG1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=GUARD}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=BON}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=GL}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=MPG1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l37 lab=GUARD}
C {lab_pin.sym} 180 250 0 0 {name=l38 lab=BONB}
C {lab_pin.sym} 220 280 0 1 {name=l39 lab=GL}
C {lab_pin.sym} 220 250 0 1 {name=l40 lab=VDD}
T {Guard TG to GL, lvt (no dead band at slow_cold, review R2): carries only nA of rail-side
leakage, so a few kOhm is plenty; L=1 softens the turn-on current so XBP, not charge
sharing, moves GL during the ~1 us gate ramp (review R6).} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNG2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=GUARD}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=BON}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=GU}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPG2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l45 lab=GUARD}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=BONB}
C {lab_pin.sym} 220 430 0 1 {name=l47 lab=GU}
C {lab_pin.sym} 220 400 0 1 {name=l48 lab=VDD}
T {Guard TG to GU: as the GL one.} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=GL}
C {lab_pin.sym} -20 550 0 0 {name=l50 lab=TIE}
C {lab_pin.sym} 20 580 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l52 lab=VSS}
T {GL tie, on while TIE = 1: holds nA of leakage only (L=4, about 20 kOhm). TIE comes from the drivers,
break-before-make against BON/BONB on both BOOT edges (review F5); kept weak so that a slip in that
order costs XBP microamperes, not a crowbar.} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 550 0 0 {name=MPT L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 180 550 0 0 {name=l54 lab=TIEB}
C {lab_pin.sym} 220 580 0 1 {name=l55 lab=GU}
C {lab_pin.sym} 220 550 0 1 {name=l56 lab=VDD}
T {GU tie: as the GL tie, W doubled for PMOS mobility.} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -250 0 0 {name=CPIN model=cap_mim_m3_1 W=65 L=65 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=l65 lab=PIN}
C {lab_pin.sym} 1100 -220 0 1 {name=l66 lab=VSS}
T {CPIN, pin to VSS, 8.5 pF at tt (65x65 um, top plate on PIN). The pin's own capacitance is mostly
to the guards (0.61 pF, J3 and J2 drains and J3's p-well) against about 0.06 pF to VSS, so a step through
10 kOhm moved the pin in ns, ahead of the guards, and the guards' motion fed back onto PIN inside the pin
buffer's loop. With CPIN the pin's time constant is 90 ns and the feedback 7% of the guards' motion:
full-scale steps forward-bias J2 by 291 mV at slow_cold (758 without; 565 with 4.1 pF; 433 with 6.1 pF),
pm_pin_track 53.9 deg at fast_hot (29.5 without), settle 0.0023 mV at slow_cold.} 1140 -330 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 250 0 0 {name=CWP value=30f}
C {lab_pin.sym} 560 220 0 0 {name=l57 lab=PIN}
C {lab_pin.sym} 560 280 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 660 250 0 0 {name=CWG value=60f}
C {lab_pin.sym} 660 220 0 0 {name=l59 lab=GUARD}
C {lab_pin.sym} 660 280 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 760 250 0 0 {name=CWL value=20f}
C {lab_pin.sym} 760 220 0 0 {name=l61 lab=GL}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 860 250 0 0 {name=CWU value=20f}
C {lab_pin.sym} 860 220 0 0 {name=l63 lab=GU}
C {lab_pin.sym} 860 280 0 0 {name=l64 lab=VSS}
T {wire loads, rule above} 560 300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=PIN}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=GUARD}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=GL}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=GU}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=BON}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=BONB}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=TIE}
C {ipin.sym} -300 -20 0 0 {name=p10 lab=TIEB}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
