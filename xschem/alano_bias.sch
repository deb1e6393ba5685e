v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm (beta-multiplier) bias: MN2 = 4 x MN1 with R1 in its source, so gm(MN1) ~ 1/R1 and I = 2(1-1/sqrt 4)^2 / (uCox (W/L)1 R1^2).
Core 2 x 5 uA, cascode bias 2.5 uA, start-up and START under 1 uA: about 13 uA from VDD without the two 10 uA sinks.
Wire loads: 0.2 fF per um of met2/met3 route; IB_PIN and IB_OUT 300 um to the buffers, START 200 um to alano_drv.} -40 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {PMOS mirror: Vsg about 0.85 V at 5 uA, slow_cold, leaves MN2
0.7 V at 1.62 V; L=4 so the unequal Vsd of MP1/MP2 costs < 3%} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP2 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 -570 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=VDD}
T {as MP1, diode side} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l9 lab=NB}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 -420 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l12 lab=VSS}
T {unit NMOS: W/L=4 puts 5 uA near Vov 0.1 V (moderate inversion),
L=4 for mirror accuracy into the output sinks} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MN2 L=4 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 380 -450 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 420 -420 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 420 -450 0 1 {name=l16 lab=VSS}
T {K=4 units of MN1 (8 fingers of 8 um): (1-1/sqrt K)^2 = 0.25} 460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -330 0 0 {name=R1 W=1 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -360 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 420 -300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 400 -330 0 0 {name=l19 lab=VSS}
T {about 9 kOhm: sets 5 uA per core branch at tt; W=1 keeps the
end resistance and width bias small against the body} 460 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP3 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 820 -570 0 1 {name=l22 lab=NCAS}
C {lab_pin.sym} 820 -600 0 1 {name=l23 lab=VDD}
T {half of MP1: 2.5 uA for the cascode bias} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MCB L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l24 lab=NCAS}
C {lab_pin.sym} 780 -450 0 0 {name=l25 lab=NCAS}
C {lab_pin.sym} 820 -420 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -450 0 1 {name=l27 lab=VSS}
T {wide-swing cascode bias: W/L=1/4 raises Vgs by about 0.2 V over
the cascodes, leaving the output mains 0.15-0.2 V of Vds} 860 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MC1 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l28 lab=IB_PIN}
C {lab_pin.sym} -20 -150 0 0 {name=l29 lab=NCAS}
C {lab_pin.sym} 20 -120 0 1 {name=l30 lab=XP}
C {lab_pin.sym} 20 -150 0 1 {name=l31 lab=VSS}
T {cascode, W/L=16 for a small Vov at 10 uA: the sink holds down to
about 0.4 V at slow_cold} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MO1 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l32 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l35 lab=VSS}
T {2 x MN1: 10 uA for XBP} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MC2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l36 lab=IB_OUT}
C {lab_pin.sym} 380 -150 0 0 {name=l37 lab=NCAS}
C {lab_pin.sym} 420 -120 0 1 {name=l38 lab=XO}
C {lab_pin.sym} 420 -150 0 1 {name=l39 lab=VSS}
T {as MC1} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MO2 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l40 lab=XO}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l43 lab=VSS}
T {2 x MN1: 10 uA for XBO} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MSP1 L=20 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 -220 0 1 {name=l46 lab=SM}
C {lab_pin.sym} 820 -250 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MSP2 L=20 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l48 lab=SM}
C {lab_pin.sym} 780 -150 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l50 lab=SX}
C {lab_pin.sym} 820 -150 0 1 {name=l51 lab=VDD}
T {start-up pull-up: two 0.55/20 in series, 0.18-0.52 uA over corners,
the comparator reference (the 0.42 um bin fails at ss)} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS3 L=4 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l52 lab=SX}
C {lab_pin.sym} 780 0 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l55 lab=VSS}
T {MN1/6.4: 0.6-0.9 uA when running against the 0.2-0.5 uA pull-up, so SX
falls (START rises) once the core passes 30-60% of its final current} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MS1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l56 lab=PB}
C {lab_pin.sym} 1180 -450 0 0 {name=l57 lab=SX}
C {lab_pin.sym} 1220 -420 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 -450 0 1 {name=l59 lab=VSS}
T {start-up device: pulls PB down while SX is high; tens of uA
at most, off (SX near VSS) once the core runs} 1260 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MIP1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1180 -250 0 0 {name=l61 lab=SX}
C {lab_pin.sym} 1220 -220 0 1 {name=l62 lab=S1}
C {lab_pin.sym} 1220 -250 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MIN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l64 lab=S1}
C {lab_pin.sym} 1180 -150 0 0 {name=l65 lab=SX}
C {lab_pin.sym} 1220 -120 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l67 lab=VSS}
T {first inverter L=1: little crowbar current while SX is slow} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1480 -250 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 1520 -220 0 1 {name=l70 lab=S2}
C {lab_pin.sym} 1520 -250 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l72 lab=S2}
C {lab_pin.sym} 1480 -150 0 0 {name=l73 lab=S1}
C {lab_pin.sym} 1520 -120 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1520 -150 0 1 {name=l75 lab=VSS}
T {minimum inverter, sharpens the edge} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MIP3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1780 -250 0 0 {name=l77 lab=S2}
C {lab_pin.sym} 1820 -220 0 1 {name=l78 lab=START}
C {lab_pin.sym} 1820 -250 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MIN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l80 lab=START}
C {lab_pin.sym} 1780 -150 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 1820 -120 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1820 -150 0 1 {name=l83 lab=VSS}
T {output inverter: drives alano_drv and the START route, edges
of a few ns into 50 fF} 1860 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 50 0 0 {name=CWP value=60f}
C {lab_pin.sym} 1200 20 0 0 {name=l84 lab=IB_PIN}
C {lab_pin.sym} 1200 80 0 0 {name=l85 lab=VSS}
C {devices/capa.sym} 1300 50 0 0 {name=CWO value=60f}
C {lab_pin.sym} 1300 20 0 0 {name=l86 lab=IB_OUT}
C {lab_pin.sym} 1300 80 0 0 {name=l87 lab=VSS}
C {devices/capa.sym} 1400 50 0 0 {name=CWS value=40f}
C {lab_pin.sym} 1400 20 0 0 {name=l88 lab=START}
C {lab_pin.sym} 1400 80 0 0 {name=l89 lab=VSS}
T {wire loads, rule above} 1200 100 0 0 0.2 0.2 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=IB_PIN}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=IB_OUT}
C {opin.sym} -200 -520 0 0 {name=p3 lab=START}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=VSS}
