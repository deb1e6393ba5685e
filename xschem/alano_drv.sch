v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alano_drv: non-overlapping switch drivers and guard gate drivers, CMOS from the kit's devices.
T = TRACK buffered; TA = T delayed by d (~10 ns at tt), TB = TA delayed by d.
S2 = T and TB; S1 = TA; H = not(T or TB); S3 = H and BL; S4 = H and not BL.
Into hold: S2 off at 0, S1 off at d, S3/S4 on at 2d. Into track: S3/S4 off at 0, S1 on at d, S2 on at 2d.
BL: BOOT latched by a transparent latch open while TA = 1 (track only; it closes d after TRACK falls,
before S3/S4 can turn on, and opens d after TRACK rises, after S3/S4 are off).
R = BL and START. The guard TGs and the rail ties have their own signals, break-before-make on both edges:
G = R and RD (guards on), TIE = not(R or RD) (ties on), RD = R delayed by d. R rising: ties break at once, guards
make d later. R falling: guards break at once (BON fast fall, BONB fast rise), ties make d later.
BON: slow rise from G (starved, ~1 us ramp), fast fall; BONB: slow fall from G, fast rise.
WON = G and BON past 70% of VDD (sensed, sharpened): digital well control for S2's wells in alano_tsw (its BON/BONB
ports). It rises once most of the guard ramp is done, so FB has settled, and falls at once with G.
Junction areas: the symbol's ad/as/pd/ps from W and nf on every MOS. Wire loads: all nets local to the cell
(< 50 um, < 5 fF, well under the 0.14 pF delay caps and the gate loads): none drawn; long output nets
(S1..S4, BON, BONB) are loaded in alano_tsw / alano_esd or at the top level.
Driver bench (benches/drv.spice, with alano_tsw and alano_esd as loads), smallest gap from a finished break
to the start of its make: 6.1 ns at fast_hot (ties after the guards on BOOT falling), 6.8 at tt, 11.7 at slow_cold;
switch order gaps 10.6-25.9 ns; WON and the S2 well gates switch in under 0.6 ns. BON 10-90 % 0.76-1.52 us.} -300 -700 0 0 0.3 0.3 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=TRACK}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=BOOT}
C {ipin.sym} -300 -190 0 0 {name=p3 lab=START}
C {opin.sym} -200 -160 0 0 {name=p4 lab=S1}
C {opin.sym} -200 -130 0 0 {name=p5 lab=S1B}
C {opin.sym} -200 -100 0 0 {name=p6 lab=S2}
C {opin.sym} -200 -70 0 0 {name=p7 lab=S2B}
C {opin.sym} -200 -40 0 0 {name=p8 lab=S3}
C {opin.sym} -200 -10 0 0 {name=p9 lab=S3B}
C {opin.sym} -200 20 0 0 {name=p10 lab=S4}
C {opin.sym} -200 50 0 0 {name=p11 lab=BON}
C {opin.sym} -200 80 0 0 {name=p12 lab=BONB}
C {opin.sym} -200 200 0 0 {name=p15 lab=TIE}
C {opin.sym} -200 230 0 0 {name=p16 lab=TIEB}
C {opin.sym} -200 260 0 0 {name=p17 lab=WON}
C {opin.sym} -200 290 0 0 {name=p18 lab=WONB}
C {iopin.sym} -300 110 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 140 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=TRACK}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=TN}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VDD}
T {TRACK input inverter: p 2x n, minimum} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l5 lab=TN}
C {lab_pin.sym} 480 300 0 0 {name=l6 lab=TRACK}
C {lab_pin.sym} 520 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l8 lab=VSS}
T {minimum logic} 560 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l10 lab=TN}
C {lab_pin.sym} 1020 330 0 1 {name=l11 lab=T}
C {lab_pin.sym} 1020 300 0 1 {name=l12 lab=VDD}
T {T buffer: p 2x n; drives three gates} 1060 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l13 lab=T}
C {lab_pin.sym} 1480 300 0 0 {name=l14 lab=TN}
C {lab_pin.sym} 1520 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l16 lab=VSS}
T {minimum logic} 1560 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP3 L=4 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l18 lab=T}
C {lab_pin.sym} 2020 330 0 1 {name=l19 lab=DA1}
C {lab_pin.sym} 2020 300 0 1 {name=l20 lab=VDD}
T {delay d, T to TA: L=4 starves ~10 ns into MC1; 3x the n width for equal edges} 2060 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l21 lab=DA1}
C {lab_pin.sym} 2480 300 0 0 {name=l22 lab=T}
C {lab_pin.sym} 2520 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l24 lab=VSS}
T {delay d: L=4, as MP3} 2560 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MC1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 550 0 0 {name=l26 lab=DA1}
C {lab_pin.sym} 20 580 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l28 lab=VSS}
T {delay cap: 4 x 4 um gate, ~0.14 pF: d >> gate delays, so the gaps hold at every corner} 60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 550 0 0 {name=MP4 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 480 550 0 0 {name=l30 lab=DA1}
C {lab_pin.sym} 520 580 0 1 {name=l31 lab=TA}
C {lab_pin.sym} 520 550 0 1 {name=l32 lab=VDD}
T {restoring inverter: L=0.5 limits the crowbar on the slow edge} 560 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l33 lab=TA}
C {lab_pin.sym} 980 550 0 0 {name=l34 lab=DA1}
C {lab_pin.sym} 1020 580 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=l36 lab=VSS}
T {as MP4} 1060 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=MP5 L=4 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1480 550 0 0 {name=l38 lab=TA}
C {lab_pin.sym} 1520 580 0 1 {name=l39 lab=DB1}
C {lab_pin.sym} 1520 550 0 1 {name=l40 lab=VDD}
T {delay d, TA to TB: as MP3} 1560 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MN5 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l41 lab=DB1}
C {lab_pin.sym} 1980 550 0 0 {name=l42 lab=TA}
C {lab_pin.sym} 2020 580 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 550 0 1 {name=l44 lab=VSS}
T {as MN3} 2060 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 550 0 0 {name=MC2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 520 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2480 550 0 0 {name=l46 lab=DB1}
C {lab_pin.sym} 2520 580 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 550 0 1 {name=l48 lab=VSS}
T {as MC1} 2560 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP6 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=DB1}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=TB}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VDD}
T {as MP4} 60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 lab=TB}
C {lab_pin.sym} 480 800 0 0 {name=l54 lab=DB1}
C {lab_pin.sym} 520 830 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l56 lab=VSS}
T {as MN4} 560 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l58 lab=T}
C {lab_pin.sym} 1020 830 0 1 {name=l59 lab=S2B}
C {lab_pin.sym} 1020 800 0 1 {name=l60 lab=VDD}
T {S2B = nand(T, TB): drives M4 of alano_tsw (16/0.5, ~80 fF) in ~2 ns} 1060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 800 0 0 {name=l62 lab=TB}
C {lab_pin.sym} 1520 830 0 1 {name=l63 lab=S2B}
C {lab_pin.sym} 1520 800 0 1 {name=l64 lab=VDD}
T {as MP7} 1560 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l65 lab=S2B}
C {lab_pin.sym} 1980 800 0 0 {name=l66 lab=T}
C {lab_pin.sym} 2020 830 0 1 {name=l67 lab=X1}
C {lab_pin.sym} 2020 800 0 1 {name=l68 lab=VSS}
T {series pair: 2x minimum} 2060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l69 lab=X1}
C {lab_pin.sym} 2480 800 0 0 {name=l70 lab=TB}
C {lab_pin.sym} 2520 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2520 800 0 1 {name=l72 lab=VSS}
T {as MN7} 2560 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1050 0 0 {name=l74 lab=S2B}
C {lab_pin.sym} 20 1080 0 1 {name=l75 lab=S2}
C {lab_pin.sym} 20 1050 0 1 {name=l76 lab=VDD}
T {S2 inverter: load M3 (2/0.5, ~15 fF), small} 60 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l77 lab=S2}
C {lab_pin.sym} 480 1050 0 0 {name=l78 lab=S2B}
C {lab_pin.sym} 520 1080 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 520 1050 0 1 {name=l80 lab=VSS}
T {minimum logic} 560 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 1050 0 0 {name=l82 lab=TA}
C {lab_pin.sym} 1020 1080 0 1 {name=l83 lab=S1B}
C {lab_pin.sym} 1020 1050 0 1 {name=l84 lab=VDD}
T {S1B driver: M2 of alano_tsw (24/0.35 lvt, ~0.12 pF) in ~1-2 ns} 1060 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 1 {name=l85 lab=S1B}
C {lab_pin.sym} 1480 1050 0 0 {name=l86 lab=TA}
C {lab_pin.sym} 1520 1080 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 1050 0 1 {name=l88 lab=VSS}
T {as MP10, n half width} 1560 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1050 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1020 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1980 1050 0 0 {name=l90 lab=S1B}
C {lab_pin.sym} 2020 1080 0 1 {name=l91 lab=S1}
C {lab_pin.sym} 2020 1050 0 1 {name=l92 lab=VDD}
T {S1 driver: M1 of alano_tsw (12/0.35 lvt) and the tsw delay input} 2060 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1050 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1020 0 1 {name=l93 lab=S1}
C {lab_pin.sym} 2480 1050 0 0 {name=l94 lab=S1B}
C {lab_pin.sym} 2520 1080 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 1050 0 1 {name=l96 lab=VSS}
T {as MP11, n half width} 2560 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=T}
C {lab_pin.sym} 20 1330 0 1 {name=l99 lab=HP1}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=VDD}
T {H = nor(T, TB): series p pair 4x minimum} 60 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l101 lab=HP1}
C {lab_pin.sym} 480 1300 0 0 {name=l102 lab=TB}
C {lab_pin.sym} 520 1330 0 1 {name=l103 lab=H}
C {lab_pin.sym} 520 1300 0 1 {name=l104 lab=VDD}
T {as MP12} 560 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l105 lab=H}
C {lab_pin.sym} 980 1300 0 0 {name=l106 lab=T}
C {lab_pin.sym} 1020 1330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 1300 0 1 {name=l108 lab=VSS}
T {minimum: H falls at once when TRACK rises (S3/S4 off first)} 1060 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l109 lab=H}
C {lab_pin.sym} 1480 1300 0 0 {name=l110 lab=TB}
C {lab_pin.sym} 1520 1330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=l112 lab=VSS}
T {minimum logic} 1560 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l113 lab=BOOT}
C {lab_pin.sym} 1980 1300 0 0 {name=l114 lab=TA}
C {lab_pin.sym} 2020 1330 0 1 {name=l115 lab=LQ}
C {lab_pin.sym} 2020 1300 0 1 {name=l116 lab=VSS}
T {BOOT latch input TG, open while TA = 1: minimum} 2060 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1300 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l117 lab=BOOT}
C {lab_pin.sym} 2480 1300 0 0 {name=l118 lab=S1B}
C {lab_pin.sym} 2520 1330 0 1 {name=l119 lab=LQ}
C {lab_pin.sym} 2520 1300 0 1 {name=l120 lab=VDD}
T {p half of the TG; S1B = not TA} 2560 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1550 0 0 {name=l122 lab=LQ}
C {lab_pin.sym} 20 1580 0 1 {name=l123 lab=LQB}
C {lab_pin.sym} 20 1550 0 1 {name=l124 lab=VDD}
T {latch inverter, minimum} 60 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1550 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1520 0 1 {name=l125 lab=LQB}
C {lab_pin.sym} 480 1550 0 0 {name=l126 lab=LQ}
C {lab_pin.sym} 520 1580 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 520 1550 0 1 {name=l128 lab=VSS}
T {minimum logic} 560 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1550 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 980 1550 0 0 {name=l130 lab=LQB}
C {lab_pin.sym} 1020 1580 0 1 {name=l131 lab=BL}
C {lab_pin.sym} 1020 1550 0 1 {name=l132 lab=VDD}
T {BL inverter, minimum} 1060 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1550 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1520 0 1 {name=l133 lab=BL}
C {lab_pin.sym} 1480 1550 0 0 {name=l134 lab=LQB}
C {lab_pin.sym} 1520 1580 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1550 0 1 {name=l136 lab=VSS}
T {minimum logic} 1560 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1550 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1520 0 1 {name=l137 lab=LQ}
C {lab_pin.sym} 1980 1550 0 0 {name=l138 lab=S1B}
C {lab_pin.sym} 2020 1580 0 1 {name=l139 lab=BL}
C {lab_pin.sym} 2020 1550 0 1 {name=l140 lab=VSS}
T {latch feedback TG, closed while TA = 0: minimum} 2060 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1550 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1520 0 1 {name=l141 lab=BL}
C {lab_pin.sym} 2480 1550 0 0 {name=l142 lab=TA}
C {lab_pin.sym} 2520 1580 0 1 {name=l143 lab=LQ}
C {lab_pin.sym} 2520 1550 0 1 {name=l144 lab=VDD}
T {p half of the feedback TG} 2560 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=H}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=S3B}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VDD}
T {S3B = nand(H, BL): drives M6 of alano_tsw (12/0.35 lvt, ~60 fF) in ~2 ns} 60 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=BL}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=S3B}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=VDD}
T {as MP18} 560 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MN18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l153 lab=S3B}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=H}
C {lab_pin.sym} 1020 1830 0 1 {name=l155 lab=X2}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=VSS}
T {series pair: 2x minimum} 1060 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MN19 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=X2}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=BL}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=VSS}
T {as MN18} 1560 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MP20 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l162 lab=S3B}
C {lab_pin.sym} 2020 1830 0 1 {name=l163 lab=S3}
C {lab_pin.sym} 2020 1800 0 1 {name=l164 lab=VDD}
T {S3 driver: M5 of alano_tsw (6/0.35) plus the tsw OAI} 2060 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1800 0 0 {name=MN20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l165 lab=S3}
C {lab_pin.sym} 2480 1800 0 0 {name=l166 lab=S3B}
C {lab_pin.sym} 2520 1830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2520 1800 0 1 {name=l168 lab=VSS}
T {as MP20, n half width} 2560 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 2050 0 0 {name=l170 lab=H}
C {lab_pin.sym} 20 2080 0 1 {name=l171 lab=S4B}
C {lab_pin.sym} 20 2050 0 1 {name=l172 lab=VDD}
T {S4B = nand(H, not BL), minimum} 60 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2050 0 0 {name=MP22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2020 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 480 2050 0 0 {name=l174 lab=LQB}
C {lab_pin.sym} 520 2080 0 1 {name=l175 lab=S4B}
C {lab_pin.sym} 520 2050 0 1 {name=l176 lab=VDD}
T {as MP21} 560 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2050 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 1 {name=l177 lab=S4B}
C {lab_pin.sym} 980 2050 0 0 {name=l178 lab=H}
C {lab_pin.sym} 1020 2080 0 1 {name=l179 lab=X3}
C {lab_pin.sym} 1020 2050 0 1 {name=l180 lab=VSS}
T {series pair: 2x minimum} 1060 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2050 0 0 {name=MN22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2020 0 1 {name=l181 lab=X3}
C {lab_pin.sym} 1480 2050 0 0 {name=l182 lab=LQB}
C {lab_pin.sym} 1520 2080 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 2050 0 1 {name=l184 lab=VSS}
T {as MN21} 1560 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2050 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2020 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1980 2050 0 0 {name=l186 lab=S4B}
C {lab_pin.sym} 2020 2080 0 1 {name=l187 lab=S4}
C {lab_pin.sym} 2020 2050 0 1 {name=l188 lab=VDD}
T {S4 driver: M7 of alano_tsw (2/0.15), small} 2060 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2050 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2020 0 1 {name=l189 lab=S4}
C {lab_pin.sym} 2480 2050 0 0 {name=l190 lab=S4B}
C {lab_pin.sym} 2520 2080 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2520 2050 0 1 {name=l192 lab=VSS}
T {minimum logic} 2560 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=l194 lab=BL}
C {lab_pin.sym} 20 2330 0 1 {name=l195 lab=RB}
C {lab_pin.sym} 20 2300 0 1 {name=l196 lab=VDD}
T {RB = nand(BL, START): bootstrap only once the bias runs; minimum} 60 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2300 0 0 {name=MP25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 480 2300 0 0 {name=l198 lab=START}
C {lab_pin.sym} 520 2330 0 1 {name=l199 lab=RB}
C {lab_pin.sym} 520 2300 0 1 {name=l200 lab=VDD}
T {as MP24} 560 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2300 0 0 {name=MN24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l201 lab=RB}
C {lab_pin.sym} 980 2300 0 0 {name=l202 lab=BL}
C {lab_pin.sym} 1020 2330 0 1 {name=l203 lab=X4}
C {lab_pin.sym} 1020 2300 0 1 {name=l204 lab=VSS}
T {series pair: 2x minimum} 1060 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2300 0 0 {name=MN25 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l205 lab=X4}
C {lab_pin.sym} 1480 2300 0 0 {name=l206 lab=START}
C {lab_pin.sym} 1520 2330 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 2300 0 1 {name=l208 lab=VSS}
T {as MN24} 1560 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2300 0 0 {name=MP26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2270 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1980 2300 0 0 {name=l210 lab=RB}
C {lab_pin.sym} 2020 2330 0 1 {name=l211 lab=R}
C {lab_pin.sym} 2020 2300 0 1 {name=l212 lab=VDD}
T {R inverter, minimum} 2060 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2300 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2270 0 1 {name=l213 lab=R}
C {lab_pin.sym} 2480 2300 0 0 {name=l214 lab=RB}
C {lab_pin.sym} 2520 2330 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2520 2300 0 1 {name=l216 lab=VSS}
T {minimum logic} 2560 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2550 0 0 {name=MP27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l217 lab=X5}
C {lab_pin.sym} -20 2550 0 0 {name=l218 lab=GB}
C {lab_pin.sym} 20 2580 0 1 {name=l219 lab=BON}
C {lab_pin.sym} 20 2550 0 1 {name=l220 lab=VDD}
T {BON pull-up switch, on while G = 1: small beside the starving MP28} 60 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2550 0 0 {name=MP28 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2520 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 480 2550 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 520 2580 0 1 {name=l223 lab=X5}
C {lab_pin.sym} 520 2550 0 1 {name=l224 lab=VDD}
T {BON starving source: 0.42/8, ~1.5 uA saturated into CB1: BON rises in ~1 us (guard TGs on slowly)} 560 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2550 0 0 {name=MN27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2520 0 1 {name=l225 lab=BON}
C {lab_pin.sym} 980 2550 0 0 {name=l226 lab=GB}
C {lab_pin.sym} 1020 2580 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1020 2550 0 1 {name=l228 lab=VSS}
T {BON fast fall as G falls with R (guard TGs break first): empties CB1 in ~10 ns} 1060 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2550 0 0 {name=CB1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2520 0 1 {name=l229 lab=BON}
C {lab_pin.sym} 1500 2580 0 1 {name=l230 lab=VSS}
T {CB1 0.8 pF: sets the ramp with MP28, and swamps the guard-gate load (~50 fF) so the ramp hardly depends on it} 1540 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2550 0 0 {name=MP29 L=4 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2520 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1980 2550 0 0 {name=l232 lab=R}
C {lab_pin.sym} 2020 2580 0 1 {name=l233 lab=RD1}
C {lab_pin.sym} 2020 2550 0 1 {name=l234 lab=VDD}
T {delay d, R to RD: the rail ties break at R and the guards make at RD, and back: as MP3} 2060 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2550 0 0 {name=MN28 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2520 0 1 {name=l235 lab=RD1}
C {lab_pin.sym} 2480 2550 0 0 {name=l236 lab=R}
C {lab_pin.sym} 2520 2580 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2520 2550 0 1 {name=l238 lab=VSS}
T {as MN3} 2560 2530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MC3 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} -20 2800 0 0 {name=l240 lab=RD1}
C {lab_pin.sym} 20 2830 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l242 lab=VSS}
T {as MC1} 60 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2800 0 0 {name=MP30 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 480 2800 0 0 {name=l244 lab=RD1}
C {lab_pin.sym} 520 2830 0 1 {name=l245 lab=RD}
C {lab_pin.sym} 520 2800 0 1 {name=l246 lab=VDD}
T {as MP4} 560 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=MN29 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l247 lab=RD}
C {lab_pin.sym} 980 2800 0 0 {name=l248 lab=RD1}
C {lab_pin.sym} 1020 2830 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1020 2800 0 1 {name=l250 lab=VSS}
T {as MN4} 1060 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2800 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l251 lab=BONB}
C {lab_pin.sym} 1480 2800 0 0 {name=l252 lab=G}
C {lab_pin.sym} 1520 2830 0 1 {name=l253 lab=X6}
C {lab_pin.sym} 1520 2800 0 1 {name=l254 lab=VSS}
T {BONB pull-down switch, on while G = 1: small beside the starving MN31} 1560 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2800 0 0 {name=MN31 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l255 lab=X6}
C {lab_pin.sym} 1980 2800 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 2020 2830 0 1 {name=l257 lab=X7}
C {lab_pin.sym} 2020 2800 0 1 {name=l258 lab=VSS}
T {BONB starving sink: two 0.42/16 in series (L=20 fails the ss operating point; n mobility ~3x p): BONB falls in ~1 us} 2060 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3050 0 0 {name=MN32 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3020 0 1 {name=l265 lab=X7}
C {lab_pin.sym} 480 3050 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 520 3080 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 520 3050 0 1 {name=l268 lab=VSS}
T {as MN31} 560 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2800 0 0 {name=MP31 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2770 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 2480 2800 0 0 {name=l260 lab=G}
C {lab_pin.sym} 2520 2830 0 1 {name=l261 lab=BONB}
C {lab_pin.sym} 2520 2800 0 1 {name=l262 lab=VDD}
T {BONB fast rise as G falls, with BON: fills CB2 in ~10 ns, well before the ties make at RD} 2560 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3050 0 0 {name=CB2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3020 0 1 {name=l263 lab=BONB}
C {lab_pin.sym} 0 3080 0 1 {name=l264 lab=VSS}
T {CB2 0.8 pF: as CB1} 40 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MP32 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} -20 3300 0 0 {name=l301 lab=R}
C {lab_pin.sym} 20 3330 0 1 {name=l302 lab=GB}
C {lab_pin.sym} 20 3300 0 1 {name=l303 lab=VDD}
T {GB = nand(R, RD): minimum} 60 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3300 0 0 {name=MP33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 480 3300 0 0 {name=l305 lab=RD}
C {lab_pin.sym} 520 3330 0 1 {name=l306 lab=GB}
C {lab_pin.sym} 520 3300 0 1 {name=l307 lab=VDD}
T {as MP32} 560 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=MN33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l308 lab=GB}
C {lab_pin.sym} 980 3300 0 0 {name=l309 lab=R}
C {lab_pin.sym} 1020 3330 0 1 {name=l310 lab=X8}
C {lab_pin.sym} 1020 3300 0 1 {name=l311 lab=VSS}
T {series pair: 2x minimum} 1060 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3300 0 0 {name=MN34 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l312 lab=X8}
C {lab_pin.sym} 1480 3300 0 0 {name=l313 lab=RD}
C {lab_pin.sym} 1520 3330 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1520 3300 0 1 {name=l315 lab=VSS}
T {as MN33} 1560 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=MP34 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 1980 3300 0 0 {name=l317 lab=GB}
C {lab_pin.sym} 2020 3330 0 1 {name=l318 lab=G}
C {lab_pin.sym} 2020 3300 0 1 {name=l319 lab=VDD}
T {G inverter: the BON and BONB switches, the S2 well logic and its route, ~30 fF} 2060 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3300 0 0 {name=MN35 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3270 0 1 {name=l320 lab=G}
C {lab_pin.sym} 2480 3300 0 0 {name=l321 lab=GB}
C {lab_pin.sym} 2520 3330 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 2520 3300 0 1 {name=l323 lab=VSS}
T {as MP34, n half width} 2560 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3550 0 0 {name=MP35 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3520 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} -20 3550 0 0 {name=l325 lab=R}
C {lab_pin.sym} 20 3580 0 1 {name=l326 lab=X9}
C {lab_pin.sym} 20 3550 0 1 {name=l327 lab=VDD}
T {TIE = nor(R, RD): series p pair 4x minimum} 60 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3550 0 0 {name=MP36 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3520 0 1 {name=l328 lab=X9}
C {lab_pin.sym} 480 3550 0 0 {name=l329 lab=RD}
C {lab_pin.sym} 520 3580 0 1 {name=l330 lab=TIE}
C {lab_pin.sym} 520 3550 0 1 {name=l331 lab=VDD}
T {as MP35} 560 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3550 0 0 {name=MN36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3520 0 1 {name=l332 lab=TIE}
C {lab_pin.sym} 980 3550 0 0 {name=l333 lab=R}
C {lab_pin.sym} 1020 3580 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1020 3550 0 1 {name=l335 lab=VSS}
T {minimum: TIE falls at once when R rises (ties break first)} 1060 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3550 0 0 {name=MN37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3520 0 1 {name=l336 lab=TIE}
C {lab_pin.sym} 1480 3550 0 0 {name=l337 lab=RD}
C {lab_pin.sym} 1520 3580 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 1520 3550 0 1 {name=l339 lab=VSS}
T {minimum logic} 1560 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3550 0 0 {name=MP37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3520 0 1 {name=l340 lab=VDD}
C {lab_pin.sym} 1980 3550 0 0 {name=l341 lab=TIE}
C {lab_pin.sym} 2020 3580 0 1 {name=l342 lab=TIEB}
C {lab_pin.sym} 2020 3550 0 1 {name=l343 lab=VDD}
T {TIEB inverter: gate of the GU tie (2/4, ~25 fF) and its route} 2060 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3550 0 0 {name=MN38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3520 0 1 {name=l344 lab=TIEB}
C {lab_pin.sym} 2480 3550 0 0 {name=l345 lab=TIE}
C {lab_pin.sym} 2520 3580 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 2520 3550 0 1 {name=l347 lab=VSS}
T {minimum logic} 2560 3530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3800 0 0 {name=MP39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 980 3800 0 0 {name=l409 lab=WON}
C {lab_pin.sym} 1020 3830 0 1 {name=l410 lab=WONB}
C {lab_pin.sym} 1020 3800 0 1 {name=l411 lab=VDD}
T {WONB = not WON: no load in alano_tsw today, minimum} 1060 3780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3800 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3770 0 1 {name=l412 lab=WONB}
C {lab_pin.sym} 1480 3800 0 0 {name=l413 lab=WON}
C {lab_pin.sym} 1520 3830 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 1520 3800 0 1 {name=l415 lab=VSS}
T {minimum logic} 1560 3780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4050 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4020 0 1 {name=l500 lab=VDD}
C {lab_pin.sym} -20 4050 0 0 {name=l501 lab=BON}
C {lab_pin.sym} 20 4080 0 1 {name=l502 lab=BN1}
C {lab_pin.sym} 20 4050 0 1 {name=l503 lab=VDD}
T {BON sense, skewed high (n 0.42/2 against p 0.84/0.15, about 70% of VDD): during a fast supply ramp,
with START already high, BON trails VDD at about 55% and must not pass; the long n also limits the crowbar} 60 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4050 0 0 {name=MN41 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4020 0 1 {name=l504 lab=BN1}
C {lab_pin.sym} 480 4050 0 0 {name=l505 lab=BON}
C {lab_pin.sym} 520 4080 0 1 {name=l506 lab=VSS}
C {lab_pin.sym} 520 4050 0 1 {name=l507 lab=VSS}
T {as MP40, weak n} 560 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4050 0 0 {name=MP41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4020 0 1 {name=l508 lab=VDD}
C {lab_pin.sym} 980 4050 0 0 {name=l509 lab=BN1}
C {lab_pin.sym} 1020 4080 0 1 {name=l510 lab=BN2}
C {lab_pin.sym} 1020 4050 0 1 {name=l511 lab=VDD}
T {sharpening inverter, minimum} 1060 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4050 0 0 {name=MN42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 4020 0 1 {name=l512 lab=BN2}
C {lab_pin.sym} 1480 4050 0 0 {name=l513 lab=BN1}
C {lab_pin.sym} 1520 4080 0 1 {name=l514 lab=VSS}
C {lab_pin.sym} 1520 4050 0 1 {name=l515 lab=VSS}
T {minimum logic} 1560 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4050 0 0 {name=MP42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 4020 0 1 {name=l516 lab=VDD}
C {lab_pin.sym} 1980 4050 0 0 {name=l517 lab=BN2}
C {lab_pin.sym} 2020 4080 0 1 {name=l518 lab=BN}
C {lab_pin.sym} 2020 4050 0 1 {name=l519 lab=VDD}
T {sharpening inverter, minimum} 2060 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 4050 0 0 {name=MN43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 4020 0 1 {name=l520 lab=BN}
C {lab_pin.sym} 2480 4050 0 0 {name=l521 lab=BN2}
C {lab_pin.sym} 2520 4080 0 1 {name=l522 lab=VSS}
C {lab_pin.sym} 2520 4050 0 1 {name=l523 lab=VSS}
T {minimum logic} 2560 4030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4300 0 0 {name=MP43 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l524 lab=VDD}
C {lab_pin.sym} -20 4300 0 0 {name=l525 lab=BN}
C {lab_pin.sym} 20 4330 0 1 {name=l526 lab=X10}
C {lab_pin.sym} 20 4300 0 1 {name=l527 lab=VDD}
T {WON = nor(BN, GB): S2 wells on FB once BON is past 70% of VDD (FB has settled), off at once with G} 60 4280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 4300 0 0 {name=MP44 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4270 0 1 {name=l528 lab=X10}
C {lab_pin.sym} 480 4300 0 0 {name=l529 lab=GB}
C {lab_pin.sym} 520 4330 0 1 {name=l530 lab=WON}
C {lab_pin.sym} 520 4300 0 1 {name=l531 lab=VDD}
T {as MP43; drives the S2 well logic of alano_tsw and its route, ~20 fF} 560 4280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4300 0 0 {name=MN44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4270 0 1 {name=l532 lab=WON}
C {lab_pin.sym} 980 4300 0 0 {name=l533 lab=BN}
C {lab_pin.sym} 1020 4330 0 1 {name=l534 lab=VSS}
C {lab_pin.sym} 1020 4300 0 1 {name=l535 lab=VSS}
T {minimum logic} 1060 4280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4300 0 0 {name=MN45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 4270 0 1 {name=l536 lab=WON}
C {lab_pin.sym} 1480 4300 0 0 {name=l537 lab=GB}
C {lab_pin.sym} 1520 4330 0 1 {name=l538 lab=VSS}
C {lab_pin.sym} 1520 4300 0 1 {name=l539 lab=VSS}
T {minimum: WON falls at once with G (wells leave FB first)} 1560 4280 0 0 0.15 0.15 {}
