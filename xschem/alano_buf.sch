v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alano_buf (revision 5): rail-to-rail unity-gain buffer (XBP pin buffer, XBO output buffer). Ports INP INN OUT IBIAS VDD VSS; unity gain by INN=OUT above.
nfet/pfet_01v8_lvt input pairs with current spill-over (switch MSW, hand-over vref from the PMOS replica MR1 + RR: VDD - Vsg,p - Vdsat - margin),
folded-cascode summing stage with floating current source (MFP, MFN), Monticelli class-AB output (MAP, MAN floating control) with standard-Vt devices MPO2, MNO2 beside the outputs for the range ends, cascoded Miller CC1, CC2.
IBIAS: the bias block sinks 10 uA (tt) out of the diode MB0; every current here is a mirror of it (tail 26, fold tops 15 + I_sw/2 each, stacks 2.5 each, bleed 0.3).
Class-AB loop, floating sources and cascodes are lvt. Current sources and mirrors are standard Vt (pfet Avt 5.9, nfet 3.4 mV.um against lvt pfet 13.9).
Junction areas: every MOS keeps the symbol's ad/as/pd/ps (0.29 um diffusion per finger side, from W and nf).
Rev 5, for precision (speed goes to a separate guard path): larger pairs and mirror (offset sigma about 0.6-0.7 mV at the range ends by the kit's Pelgrom terms),
stacked Miller capacitors for 60 deg with them, and a cascoded tail mirror built from one 6 um finger (MNSW, MNT, MNF and their cascodes), so tail and feed copy within 1%.} -1400 -2000 0 0 0.3 0.3 {}
T {Stack table (rev 5), headroom left = Vds - Vdsat in mV, the tightest eight devices carrying over 0.2 uA, from the buf_op bench (make bufop: the buffer alone as a follower, biased by alano_bias, schematic):
ss, 1.62 V, -40 C  input 0.10 V  PMOS pair only: MN4 +17 | MN3 +18 | MPF1 +40 | MPF2 +41 | MNAB +48 | MNO +49 | MNO2 +67 | MFP +77
                   input 0.81 V  NMOS pair only: MNT +3 | MNF +4 | MNSW +6 (the three at one Vds under their cascodes, so they copy each other) | MPS1 +30 | MPS2 +31 | MPF1 +42 | MPF2 +43 | MNAB +48
                   input 1.52 V  MPO -104 (in triode at the rail: MPO2 carries the output) | MNF +4 | MNSW +5 | MNT +6 | MPS1 +30 | MPS2 +32 | MPF1 +42 | MPF2 +44
ff, 1.98 V, 125 C  input 0.10 V  MNO -8 (4 kT/q exceeds 0.1 V: MNO2 takes over) | MNSWC -6 (the bleed alone) | MN4 +28 | MP5 +30 | MN3 +31 | MNO2 +33 | MP2 +41 | MP1 +44
                   input 1.88 V  MPO -379, MPO2 +20 | MNSW +4 | MNF +6 | MNT +7 | MP5 +48 | MN6 +54 | MPS1 +72
Tail and feed copies (same bench): MNT and MNF within 1.28% of MNSW wherever MSW steers the whole tail (worst: MNT at 0.81 V, slow_cold); inside the hand-over MNTC has no room
(MNT 34% short at 0.56 V, slow_cold; 26% at 0.3 V, fast_hot, where MSW steers a few uA). The summing current is 15 uA in both pair regions; MN3/MN4 carry 15 + I_p/2 (39 uA at fast_hot, 0.1 V).
The buffer's own supply at tt: 139.6 uA at vdd/2, 111 to 146 uA over 0.1 V to vdd-0.1 V (idd_buf_ua_K).} -1400 -1620 0 0 0.25 0.25 {}
T {Wire loads: drawn (layout/alano_buf.tcl); the channel simulates the layout's extraction, so no estimated wire load is left here.} -1400 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -1300 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -1300 -750 0 0 {name=p2 lab=INN}
C {opin.sym} -1150 -800 0 0 {name=p3 lab=OUT}
C {iopin.sym} -1300 -700 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -1300 -650 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1300 -600 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MB0 L=4 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {IBIAS diode, 10 uA: W/L 10 keeps
Vsg low for the bias sink; L=4 for
mirror accuracy (unit 10 um per 2.5 uA)} -60 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MB1 L=4 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 -770 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 420 -800 0 1 {name=l8 lab=VDD}
T {2.5 uA (1 unit) into the NMOS
reference MB2} 340 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MPT L=4 W=105 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 -770 0 1 {name=l11 lab=ptail}
C {lab_pin.sym} 820 -800 0 1 {name=l12 lab=VDD}
T {input tail 26 uA (10.5 units; rev 5, was 25): the slew
I_tail / (CC1 + CC2) into 13.2 pF of Miller; 5% more tail takes the
settle row at slow_cold from 1.02 to 0.41 mV (extracted), for 0.5 deg
of margin at fast_hot} 740 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MPF1 L=8 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1220 -770 0 1 {name=l15 lab=fl}
C {lab_pin.sym} 1220 -800 0 1 {name=l16 lab=VDD}
T {fold top fixed part I0 = 15 uA (rev 3, was 8): the
summing current must exceed the Miller current CC*SR, or
the cascodes starve while slewing; L 8 for 0.25 mV sigma} 1140 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MPF2 L=8 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1620 -770 0 1 {name=l19 lab=fr}
C {lab_pin.sym} 1620 -800 0 1 {name=l20 lab=VDD}
T {matched to MPF1 (own device,
no m=); 15 uA as MPF1} 1540 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MPAB L=4 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 2020 -770 0 1 {name=l23 lab=vabn}
C {lab_pin.sym} 2020 -800 0 1 {name=l24 lab=VDD}
T {2.5 uA into the NMOS class-AB stack;
Vsd 0.30 V (+0.18) at slow_cold} 1940 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=MPBC L=4 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 2420 -770 0 1 {name=l27 lab=vbnc}
C {lab_pin.sym} 2420 -800 0 1 {name=l28 lab=VDD}
T {2.5 uA into the NMOS cascode
bias MBNC} 2340 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -800 0 0 {name=MR1 L=5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -830 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2780 -800 0 0 {name=l30 lab=rp}
C {lab_pin.sym} 2820 -770 0 1 {name=l31 lab=rp}
C {lab_pin.sym} 2820 -800 0 1 {name=l32 lab=VDD}
T {PMOS pair replica: same L, same current
density (2.5 uA in W=8 vs 15 uA in W=48)
gives VDD - Vsg,p of the pair} 2740 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3200 -800 0 0 {name=RR W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -830 0 1 {name=l33 lab=rp}
C {lab_pin.sym} 3200 -770 0 1 {name=l34 lab=vref}
C {lab_pin.sym} 3180 -800 0 0 {name=l35 lab=VSS}
T {Vdsat + margin ~0.3 V at 2.5 uA;
constant-gm bias: I*R tracks Vov
so vref stays inside the overlap} 3140 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -800 0 0 {name=MBP1 L=1 W=1.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 3580 -800 0 0 {name=l37 lab=ap}
C {lab_pin.sym} 3620 -770 0 1 {name=l38 lab=ap}
C {lab_pin.sym} 3620 -800 0 1 {name=l39 lab=VDD}
T {replica of MPO (1:10, same L):
sets MPO at 37 uA (tt, mid) with MBP2/MAP; rev 4
1:10 (was 1:12) for supply with MNO2 beside MNO} 3540 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -800 0 0 {name=MBPC L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -830 0 1 {name=l40 lab=sbpc}
C {lab_pin.sym} 3980 -800 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 4020 -770 0 1 {name=l42 lab=vbpc}
C {lab_pin.sym} 4020 -800 0 1 {name=l43 lab=VDD}
T {replica of MP5/MP6 at their density (2.5 uA in
12/1 against 20 uA in 56/1) under RBPC 0.22 V,
so the fold tops keep 38-100 mV at every corner} 3940 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -800 0 0 {name=MPO L=1 W=18 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -830 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 4380 -800 0 0 {name=l45 lab=gp}
C {lab_pin.sym} 4420 -770 0 1 {name=l46 lab=OUT}
C {lab_pin.sym} 4420 -800 0 1 {name=l47 lab=VDD}
T {output PMOS, 37 uA (tt, mid): gm for the
2.3 pF pole; L=1 keeps Vsg above Vsd(MPF2)
+ Vdsat(MP6) at fast_hot} 4340 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MP1 L=6 W=160 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l48 lab=ptail}
C {lab_pin.sym} -20 -450 0 0 {name=l49 lab=INP}
C {lab_pin.sym} 20 -420 0 1 {name=l50 lab=br}
C {lab_pin.sym} 20 -450 0 1 {name=l51 lab=ptail}
T {PMOS pair half (rev 5): WL 960 (was 480): 0.50 mV
sigma of Vt difference (lvt, 10.9 mV.um); W/L 27 keeps
Vsg, so it keeps 44 mV of Vds at fast_hot, 0.1 V} -60 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MP2 L=6 W=160 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l52 lab=ptail}
C {lab_pin.sym} 380 -450 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 420 -420 0 1 {name=l54 lab=bl}
C {lab_pin.sym} 420 -450 0 1 {name=l55 lab=ptail}
T {matched half; own well on ptail
(no body effect, Cgb bootstrapped)} 340 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -450 0 0 {name=MSW L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l56 lab=ptail}
C {lab_pin.sym} 780 -450 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 820 -420 0 1 {name=l58 lab=nsw}
C {lab_pin.sym} 820 -450 0 1 {name=l59 lab=ptail}
T {spill-over switch: W/L 40 takes the whole
tail within ~0.1 V above vref; well on ptail
like the pair so the hand-over is at vref} 740 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -450 0 0 {name=MP5 L=1 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l60 lab=fl}
C {lab_pin.sym} 1180 -450 0 0 {name=l61 lab=vbpc}
C {lab_pin.sym} 1220 -420 0 1 {name=l62 lab=xl}
C {lab_pin.sym} 1220 -450 0 1 {name=l63 lab=VDD}
T {top cascode, rev 4 W/L 56/1 (was 28/0.5): its
gm ro sets the first stage gain, and with it the
loop gain at vdd-0.1 V (46 to 61 dB at tt)} 1140 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MP6 L=1 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 1 {name=l64 lab=fr}
C {lab_pin.sym} 1580 -450 0 0 {name=l65 lab=vbpc}
C {lab_pin.sym} 1620 -420 0 1 {name=l66 lab=gp}
C {lab_pin.sym} 1620 -450 0 1 {name=l67 lab=VDD}
T {as MP5; its source fr takes CC1
(cascoded Miller)} 1540 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -450 0 0 {name=MBP2 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l68 lab=ap}
C {lab_pin.sym} 1980 -450 0 0 {name=l69 lab=vabp}
C {lab_pin.sym} 2020 -420 0 1 {name=l70 lab=vabp}
C {lab_pin.sym} 2020 -450 0 1 {name=l71 lab=ap}
T {replica of MAP (1:2): low density and well
on source so 2 Vsg fit in 1.62 V at -40 C} 1940 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -450 0 0 {name=MFP L=0.5 W=22 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -480 0 1 {name=l72 lab=xl}
C {lab_pin.sym} 2380 -450 0 0 {name=l73 lab=vabp}
C {lab_pin.sym} 2420 -420 0 1 {name=l74 lab=yl}
C {lab_pin.sym} 2420 -450 0 1 {name=l75 lab=xl}
T {floating current source, P half:
copy of MAP so xl, yl track gp, gn} 2340 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -450 0 0 {name=MAP L=0.5 W=22 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -480 0 1 {name=l76 lab=gp}
C {lab_pin.sym} 2780 -450 0 0 {name=l77 lab=vabp}
C {lab_pin.sym} 2820 -420 0 1 {name=l78 lab=gn}
C {lab_pin.sym} 2820 -450 0 1 {name=l79 lab=gp}
T {class-AB control P: 3.7x MBP2 in W for a
7.5 uA share of the 15 uA summing current} 2740 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -450 0 0 {name=CC1 model=cap_mim_m3_1 W=80 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -480 0 1 {name=l80 lab=fr}
C {lab_pin.sym} 3200 -420 0 1 {name=l81 lab=OUT}
T {cascoded Miller, 80x20 um MIM on metal 3 with CC1B
stacked over it, 6.6 pF in all (rev 5, was 2.2 pF): the larger
pairs and mirror add gm and poles; 61 deg at fast_hot in the
channel (schematic); bottom plate on OUT (driven); long and
low to lie over the resistor row} 3140 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -450 0 0 {name=CC2 model=cap_mim_m3_1 W=80 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -480 0 1 {name=l82 lab=br}
C {lab_pin.sym} 3600 -420 0 1 {name=l83 lab=OUT}
T {as CC1, into the bottom fold node} 3540 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN1 L=8 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l84 lab=fr}
C {lab_pin.sym} -20 -100 0 0 {name=l85 lab=INP}
C {lab_pin.sym} 20 -70 0 1 {name=l86 lab=ntail}
C {lab_pin.sym} 20 -100 0 1 {name=l87 lab=VSS}
T {NMOS pair half (rev 5): WL 384 (was 144): 0.39 mV sigma of Vt difference;
W/L 6 (was 1.8) raises gm/Id against the loads' mismatch (sigma 0.59 mV at
vdd-0.1 V, fast_hot, by the kit's Pelgrom terms); its f_u is held by the
stacked Miller capacitors} -60 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MN2 L=8 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l88 lab=fl}
C {lab_pin.sym} 380 -100 0 0 {name=l89 lab=INN}
C {lab_pin.sym} 420 -70 0 1 {name=l90 lab=ntail}
C {lab_pin.sym} 420 -100 0 1 {name=l91 lab=VSS}
T {matched half} 340 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MFN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l92 lab=xl}
C {lab_pin.sym} 780 -100 0 0 {name=l93 lab=vabn}
C {lab_pin.sym} 820 -70 0 1 {name=l94 lab=yl}
C {lab_pin.sym} 820 -100 0 1 {name=l95 lab=VSS}
T {floating current source, N half:
copy of MAN} 740 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=MAN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l96 lab=gp}
C {lab_pin.sym} 1180 -100 0 0 {name=l97 lab=vabn}
C {lab_pin.sym} 1220 -70 0 1 {name=l98 lab=gn}
C {lab_pin.sym} 1220 -100 0 1 {name=l99 lab=VSS}
T {class-AB control N: 4x MBN2 (rev 3)} 1140 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -100 0 0 {name=MN5 L=1 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l100 lab=yl}
C {lab_pin.sym} 1580 -100 0 0 {name=l101 lab=vbnc}
C {lab_pin.sym} 1620 -70 0 1 {name=l102 lab=bl}
C {lab_pin.sym} 1620 -100 0 1 {name=l103 lab=VSS}
T {bottom cascode, mirror input side; rev 4 W/L
14/1 (was 7/0.5): less DIBL between yl and gn,
whose difference moved bl - br and the offset
at fast_hot, 0.1 V (-1.0 to -0.66 mV)} 1540 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=MN6 L=1 W=14 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l104 lab=gn}
C {lab_pin.sym} 1980 -100 0 0 {name=l105 lab=vbnc}
C {lab_pin.sym} 2020 -70 0 1 {name=l106 lab=br}
C {lab_pin.sym} 2020 -100 0 1 {name=l107 lab=VSS}
T {as MN5; source br takes CC2} 1940 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=MBN2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l108 lab=vabn}
C {lab_pin.sym} 2380 -100 0 0 {name=l109 lab=vabn}
C {lab_pin.sym} 2420 -70 0 1 {name=l110 lab=an}
C {lab_pin.sym} 2420 -100 0 1 {name=l111 lab=VSS}
T {replica of MAN (1:2), 2.5 uA} 2340 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} -20 250 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 20 280 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l115 lab=VSS}
T {NMOS reference, 2.5 uA; L=4 as its
mirrors MNR, MNAB, MNBC} -60 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNSW L=1 W=6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l116 lab=nswd}
C {lab_pin.sym} 380 250 0 0 {name=l117 lab=nsw}
C {lab_pin.sym} 420 280 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l119 lab=VSS}
T {takes the steered tail current; rev 5: six
6 um fingers under the cascode MNSWC, so MNT and MNF
copy it finger for finger at one Vds (L=1: the cascodes
set the copy, and the short L leaves ntail room)} 340 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNT L=1 W=6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l120 lab=nt0}
C {lab_pin.sym} 780 250 0 0 {name=l121 lab=nsw}
C {lab_pin.sym} 820 280 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l123 lab=VSS}
T {NMOS tail 1:1 (rev 5): MNSW's fingers, cascoded
by MNTC at MNSW's Vds: copies it within 1.3% wherever
the NMOS pair carries the tail (rev 4: 10% low)} 740 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNR L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l124 lab=vref}
C {lab_pin.sym} 1180 250 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 1220 280 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l127 lab=VSS}
T {2.5 uA through MR1 and RR} 1140 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MN3 L=4 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l128 lab=bl}
C {lab_pin.sym} 1580 250 0 0 {name=l129 lab=yl}
C {lab_pin.sym} 1620 280 0 1 {name=l130 lab=sm3}
C {lab_pin.sym} 1620 250 0 1 {name=l131 lab=VSS}
T {bottom mirror, 15-40 uA, degenerated by RM3 (0.09 V at 40 uA);
rev 5 W/L 30, WL 480 (was 60/3): 0.22 mV sigma of Vt difference
and 30 mV less Vdsat, which RBNC gives to the PMOS pair; keeps
31 mV at fast_hot and 17 mV at slow_cold, 0.1 V} 1540 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MN4 L=4 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l132 lab=br}
C {lab_pin.sym} 1980 250 0 0 {name=l133 lab=yl}
C {lab_pin.sym} 2020 280 0 1 {name=l134 lab=sm4}
C {lab_pin.sym} 2020 250 0 1 {name=l135 lab=VSS}
T {matched to MN3 (own device), RM4 as RM3} 1940 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MNAB L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l136 lab=vabp}
C {lab_pin.sym} 2380 250 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} 2420 280 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l139 lab=VSS}
T {2.5 uA under the PMOS class-AB
stack; Vds 0.17 V at slow_cold} 2340 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 250 0 0 {name=MBN1 L=0.5 W=3.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l140 lab=an}
C {lab_pin.sym} 2780 250 0 0 {name=l141 lab=an}
C {lab_pin.sym} 2820 280 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=l143 lab=VSS}
T {replica of MNO (1:8, same L; rev 4 was 1:10)} 2740 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MNBC L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l144 lab=vbpc}
C {lab_pin.sym} 3180 250 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 3220 280 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 3220 250 0 1 {name=l147 lab=VSS}
T {2.5 uA for MBPC} 3140 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 250 0 0 {name=MBNC L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 220 0 1 {name=l148 lab=vbnc}
C {lab_pin.sym} 3580 250 0 0 {name=l149 lab=vbnc}
C {lab_pin.sym} 3620 280 0 1 {name=l150 lab=sbnc}
C {lab_pin.sym} 3620 250 0 1 {name=l151 lab=VSS}
T {lvt replica of MN5/MN6 (W/L 4/1, rev 4) on RBNC:
bl, br at 0.16-0.30 V hold MN3/MN4 and their
degeneration, and leave the PMOS pair 20-30 mV
at fast_hot, 0.1 V input} 3540 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 250 0 0 {name=MNO L=0.5 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l152 lab=OUT}
C {lab_pin.sym} 3980 250 0 0 {name=l153 lab=gn}
C {lab_pin.sym} 4020 280 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 4020 250 0 1 {name=l155 lab=VSS}
T {output NMOS, 27 uA (MNO2 10 uA); weak inversion,
sinks the 2 pF load edges} 3940 310 0 0 0.2 0.2 {}


C {sky130_fd_pr/nfet_01v8.sym} 4400 250 0 0 {name=MNF L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 220 0 1 {name=l176 lab=fd0}
C {lab_pin.sym} 4380 250 0 0 {name=l177 lab=nsw}
C {lab_pin.sym} 4420 280 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 4420 250 0 1 {name=l179 lab=VSS}
T {feed (rev 5): one of MNSW's fingers, I_sw/6, under
MNFC: copies within 1% (rev 4: a 2 um finger at its
own Vds, 19% low); its error is common to both fold tops} 4340 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4800 -800 0 0 {name=MPFD L=2.5 W=18 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -830 0 1 {name=l180 lab=sfd}
C {lab_pin.sym} 4780 -800 0 0 {name=l181 lab=fd}
C {lab_pin.sym} 4820 -770 0 1 {name=l182 lab=fd}
C {lab_pin.sym} 4820 -800 0 1 {name=l183 lab=VDD}
T {feed diode, I_sw/6 (4 uA at tt); two 18 um
fingers for the 1:3 of MPS1/MPS2 (same L, same
finger, written as one finger times two as the
extraction sees it); RFD is RS1 x3} 4740 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5200 -800 0 0 {name=MPS1 L=2.5 W=18 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -830 0 1 {name=l184 lab=ss1}
C {lab_pin.sym} 5180 -800 0 0 {name=l185 lab=fd}
C {lab_pin.sym} 5220 -770 0 1 {name=l186 lab=fl}
C {lab_pin.sym} 5220 -800 0 1 {name=l187 lab=VDD}
T {I_sw/2 into the fold top (x3 MPFD): what the
NMOS pair draws, so the summing current stays I0 in
both regions; rev 5 WL 270 (was 144), six 18 um fingers
(MPFD two): 0.50 mV sigma of Vt difference; RS1 takes 0.09 V} 5140 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 5600 -800 0 0 {name=MPS2 L=2.5 W=18 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -830 0 1 {name=l188 lab=ss2}
C {lab_pin.sym} 5580 -800 0 0 {name=l189 lab=fd}
C {lab_pin.sym} 5620 -770 0 1 {name=l190 lab=fr}
C {lab_pin.sym} 5620 -800 0 1 {name=l191 lab=VDD}
T {matched to MPS1 (own device); with RS2 its
mismatch, NMOS region only, is 0.3 mV at the input} 5540 -740 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4000 -450 0 0 {name=MPO2 L=0.5 W=144 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -480 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 3980 -450 0 0 {name=l301 lab=gp}
C {lab_pin.sym} 4020 -420 0 1 {name=l302 lab=OUT}
C {lab_pin.sym} 4020 -450 0 1 {name=l303 lab=VDD}
T {output PMOS, standard Vt, beside MPO (rev 4):
its higher Vt leaves it at 0.4 uA while MPO sets
Iq, and it takes over when OUT nears VDD and MPO
is in triode; W/L 288 keeps it out of deep triode
there (loop gain at vdd-0.1 V, fast_hot: 54 -> 63 dB)} 3940 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4800 250 0 0 {name=MNO2 L=0.5 W=120 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 220 0 1 {name=l304 lab=OUT}
C {lab_pin.sym} 4780 250 0 0 {name=l305 lab=gn}
C {lab_pin.sym} 4820 280 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 4820 250 0 1 {name=l307 lab=VSS}
T {output NMOS, standard Vt, beside MNO (rev 4):
as MPO2 near VSS; it carries 10 of the 37 uA
of Iq at tt (the replica MBN1 copies MNO alone);
W/L 240 for 1.4 dB more loop gain at 0.1 V, fast_hot} 4740 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPBL L=4 W=1.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l193 lab=IBIAS}
C {lab_pin.sym} 20 1030 0 1 {name=l194 lab=nsw}
C {lab_pin.sym} 20 1000 0 1 {name=l195 lab=VDD}
T {bleed, 0.3 uA (1/8 unit; rev 5, was 0.6) into nsw: the
tail mirror and feed never fall to zero current, so the off
pair's tail cannot drift; half of rev 4's keeps the buffer
at 140 uA at tt with the larger tail (about 1.9 uA of
supply per 0.6 uA of bleed, through MNT and the feed)} -60 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RBPC W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 400 1030 0 1 {name=l197 lab=sbpc}
C {lab_pin.sym} 380 1000 0 0 {name=l198 lab=VSS}
T {0.22 V at 2.5 uA: the fold tops' Vsd less
their Vsg difference; L 120 left MP5 in
triode at fast_hot (-2.6 mV at 0.1 V)} 340 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RBNC W=0.35 L=84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 1 {name=l199 lab=sbnc}
C {lab_pin.sym} 800 1030 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l201 lab=VSS}
T {0.22 V at 2.5 uA: L 84 (rev 5, was 90) lowers bl
by 15 mV, which the wider MN3 frees: the PMOS pair
keeps 44 mV and MN3 31 mV at fast_hot, 0.1 V} 740 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RM3 W=5.73 L=45.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 1 {name=l202 lab=sm3}
C {lab_pin.sym} 1200 1030 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l204 lab=VSS}
T {2.7 kOhm: 0.1 V at 40 uA (fast_hot, PMOS
region); W 6 for 0.12% matching: at W 2 the
resistors gave 1 mV of offset sigma} 1140 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RM4 W=5.73 L=45.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 0 1 {name=l205 lab=sm4}
C {lab_pin.sym} 1600 1030 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l207 lab=VSS}
T {matched to RM3} 1540 1060 0 0 0.2 0.2 {}
T {Resistor widths: the kit draws res_high_po only 0.35, 0.69, 1.41, 2.85 or 5.73 um wide. RM3/RM4 (were W 6 L 48),
RS1/RS2 (W 4 L 64) and RFD (W 1 L 48) take the next kit width up, and the L that gives the same resistance in the
kit's model at tt (2.67, 5.30 and 16.0 kOhm): no narrower than before, so their matching is no worse.} 1140 1200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RFD W=1.41 L=68.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2000 1030 0 1 {name=l209 lab=sfd}
C {lab_pin.sym} 1980 1000 0 0 {name=l210 lab=VSS}
T {3 x RS1 for MPFD's 1/3 current} 1940 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=RS1 W=5.73 L=92.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 970 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2400 1030 0 1 {name=l212 lab=ss1}
C {lab_pin.sym} 2380 1000 0 0 {name=l213 lab=VSS}
T {5.3 kOhm: 0.09 V at 17 uA (fast_hot), what
MPS1 can spare above its Vdsat at vdd-0.1 V;
W 4 for matching, as RM3} 2340 1060 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2800 1000 0 0 {name=RS2 W=5.73 L=92.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 970 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2800 1030 0 1 {name=l215 lab=ss2}
C {lab_pin.sym} 2780 1000 0 0 {name=l216 lab=VSS}
T {matched to RS1} 2740 1060 0 0 0.2 0.2 {}

T {Dummies of the drawn layout (layout/alano_buf.tcl), as drawn: each matched group is one row of fingers in one
guard ring, with a dummy finger at each end and, where the devices share no stripe, between them. Gates on the rail,
source and drain on the stripes beside them, body as the group's; they carry no current.} -1400 1250 0 0 0.25 0.25 {}
T {NMOS pair MN1/MN2 (d A BB AA BB A d), four 12 um fingers a side:
end fingers on the pair's end drains fr, gates on VSS} -60 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MD_pair_n_0 L=8 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l401 lab=fr}
C {lab_pin.sym} -20 1400 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 20 1430 0 1 {name=l403 lab=fr}
C {lab_pin.sym} 20 1400 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MD_pair_n_9 L=8 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l405 lab=fr}
C {lab_pin.sym} 380 1400 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 420 1430 0 1 {name=l407 lab=fr}
C {lab_pin.sym} 420 1400 0 1 {name=l408 lab=VSS}
T {bottom mirror MN3/MN4 (d AAA d BBBBBB d AAA d), six 20 um
fingers a side: end fingers on the end drains bl; the inner
two part the sources sm3 and sm4; gates on VSS} 740 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MD_mirror_0 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l409 lab=bl}
C {lab_pin.sym} 780 1400 0 0 {name=l410 lab=VSS}
C {lab_pin.sym} 820 1430 0 1 {name=l411 lab=bl}
C {lab_pin.sym} 820 1400 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MD_mirror_4 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l413 lab=sm3}
C {lab_pin.sym} 1180 1400 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1220 1430 0 1 {name=l415 lab=sm4}
C {lab_pin.sym} 1220 1400 0 1 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MD_mirror_11 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l417 lab=sm4}
C {lab_pin.sym} 1580 1400 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 1620 1430 0 1 {name=l419 lab=sm3}
C {lab_pin.sym} 1620 1400 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MD_mirror_15 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l421 lab=bl}
C {lab_pin.sym} 1980 1400 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 2020 1430 0 1 {name=l423 lab=bl}
C {lab_pin.sym} 2020 1400 0 1 {name=l424 lab=VSS}
T {PMOS pair MP1/MP2 (d AA BBBB AA BB AAAA BB d), eight
20 um fingers a side: end fingers on the common source
ptail, in the pair's well, gates on VDD} 2340 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1400 0 0 {name=MD_pair_p_0 L=6 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l425 lab=ptail}
C {lab_pin.sym} 2380 1400 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 2420 1430 0 1 {name=l427 lab=ptail}
C {lab_pin.sym} 2420 1400 0 1 {name=l428 lab=ptail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1400 0 0 {name=MD_pair_p_17 L=6 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l429 lab=ptail}
C {lab_pin.sym} 2780 1400 0 0 {name=l430 lab=VDD}
C {lab_pin.sym} 2820 1430 0 1 {name=l431 lab=ptail}
C {lab_pin.sym} 2820 1400 0 1 {name=l432 lab=ptail}
T {spill sources MPS1/MPS2 (d AAA d BBBBBB d AAA d), six 18 um
fingers a side: end fingers on the end drains fl; the inner
two part the sources ss1 and ss2; gates on VDD} 3140 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1400 0 0 {name=MD_spill_0 L=2.5 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l433 lab=fl}
C {lab_pin.sym} 3180 1400 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 3220 1430 0 1 {name=l435 lab=fl}
C {lab_pin.sym} 3220 1400 0 1 {name=l436 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1400 0 0 {name=MD_spill_4 L=2.5 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l437 lab=ss1}
C {lab_pin.sym} 3580 1400 0 0 {name=l438 lab=VDD}
C {lab_pin.sym} 3620 1430 0 1 {name=l439 lab=ss2}
C {lab_pin.sym} 3620 1400 0 1 {name=l440 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1400 0 0 {name=MD_spill_11 L=2.5 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 1 {name=l441 lab=ss2}
C {lab_pin.sym} 3980 1400 0 0 {name=l442 lab=VDD}
C {lab_pin.sym} 4020 1430 0 1 {name=l443 lab=ss1}
C {lab_pin.sym} 4020 1400 0 1 {name=l444 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1400 0 0 {name=MD_spill_15 L=2.5 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1370 0 1 {name=l445 lab=fl}
C {lab_pin.sym} 4380 1400 0 0 {name=l446 lab=VDD}
C {lab_pin.sym} 4420 1430 0 1 {name=l447 lab=fl}
C {lab_pin.sym} 4420 1400 0 1 {name=l448 lab=VDD}
T {fold sources MPF1/MPF2, twelve 10 um fingers each in one
row (d AA BB AA BB AA BBBB AA BB AA BB AA d): end fingers
on VDD; gates on VDD} 4740 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1400 0 0 {name=MD_fold_0 L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 4780 1400 0 0 {name=l450 lab=VDD}
C {lab_pin.sym} 4820 1430 0 1 {name=l451 lab=VDD}
C {lab_pin.sym} 4820 1400 0 1 {name=l452 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1400 0 0 {name=MD_fold_25 L=8 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1370 0 1 {name=l453 lab=VDD}
C {lab_pin.sym} 5180 1400 0 0 {name=l454 lab=VDD}
C {lab_pin.sym} 5220 1430 0 1 {name=l455 lab=VDD}
C {lab_pin.sym} 5220 1400 0 1 {name=l456 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MNSWC L=1 W=6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=lr5_1 lab=nsw}
C {lab_pin.sym} 380 650 0 0 {name=lr5_2 lab=vbn}
C {lab_pin.sym} 420 680 0 1 {name=lr5_3 lab=nswd}
C {lab_pin.sym} 420 650 0 1 {name=lr5_4 lab=VSS}
T {cascode of the tail diode (rev 5): holds MNSW's
drain at vbn - Vgs, as MNTC and MNFC hold MNT's
and MNF's (wide-swing mirror, 0.07 V at slow_cold)} 340 710 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MNTC L=1 W=6 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=lr5_5 lab=ntail}
C {lab_pin.sym} 780 650 0 0 {name=lr5_6 lab=vbn}
C {lab_pin.sym} 820 680 0 1 {name=lr5_7 lab=nt0}
C {lab_pin.sym} 820 650 0 1 {name=lr5_8 lab=VSS}
T {tail cascode: saturated from ntail of about 0.15 V
(0.25 V at slow_cold, 0.81 V); below it, in the
hand-over, MSW has steered the tail away} 740 710 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4400 650 0 0 {name=MNFC L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 620 0 1 {name=lr5_9 lab=fd}
C {lab_pin.sym} 4380 650 0 0 {name=lr5_10 lab=vbn}
C {lab_pin.sym} 4420 680 0 1 {name=lr5_11 lab=fd0}
C {lab_pin.sym} 4420 650 0 1 {name=lr5_12 lab=VSS}
T {feed cascode: MNSWC's finger at its density} 4340 710 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_2.sym} 3200 650 0 0 {name=CC1B model=cap_mim_m3_2 W=80 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 620 0 1 {name=lr5_13 lab=OUT}
C {lab_pin.sym} 3200 680 0 1 {name=lr5_14 lab=fr}
T {CC1's stacked half (metal 4 to 5): bottom plate on
fr (CC1's top plate), top plate on OUT} 3140 710 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_2.sym} 3600 650 0 0 {name=CC2B model=cap_mim_m3_2 W=80 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 620 0 1 {name=lr5_15 lab=OUT}
C {lab_pin.sym} 3600 680 0 1 {name=lr5_16 lab=br}
T {CC2's stacked half, as CC1B} 3540 710 0 0 0.2 0.2 {}
