* guard_fol: small fast follower for the guard's edges (probe of the guard-speed candidates).
* No precision: its offset is blocked (split-band) or nulled (composite) by alano_buf.
* Two single-stage current-mirror OTAs whose outputs join at OUT, so that their currents add:
* an NMOS pair into a PMOS mirror for the upper range, a PMOS pair into an NMOS mirror for the
* lower; OUT's own load is the compensation, every inner node is a mirror pole of a few hundred
* MHz. An auxiliary PMOS pair (AUXP against AUXN) adds k (AUXP - AUXN) to OUT, k about 1/2 at the
* range ends, for the composite's null; tied to VDD it carries nothing. (k = 1/4 left the null
* short at 0.1 V, fast_hot, where OUT read 120 to 150 mV high before the mirror and well changes
* below; now 56 mV.)
* Bias from IBP, the gate of the pin buffer's own bias diode (XMB0, pfet_01v8 L=4 W=40: IB, 9.8 uA
* at tt, 6.8 uA at slow_cold): total 4.5 IB (44 uA at tt), 5.5 IB with the auxiliary pair on.
.subckt guard_fol INP INN OUT AUXP AUXN REF IBP VDD VSS
* CURRENT SOURCES: copies of XMB0, same L and finger width (10 um)
* PMOS tail 2 IB: 13.7 uA at slow_cold, the output's slew into about 1 pF against the pin's 15 V/us
XMPT ptl IBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 mult=1 m=1
* auxiliary tail IB (composite only; cut off when AUXP = AUXN = VDD)
XMPX ptx IBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.8 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 mult=1 m=1
* NMOS bias IB/2 into a diode; its gate REF is the composite's reference for AUXN
XMPB REF IBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
* NMOS tail 2 IB (4 x the diode); W/L 10/2 keeps its saturation voltage near 0.1 V
XMNT ntl REF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=13.16 ps=19.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
* UPPER OTA: lvt NMOS pair 8/0.5 (gm for about 20 MHz into 1 pF at slow_cold; wider bought little,
* the output slews), lvt PMOS mirror 64/0.5 deep in weak inversion (low Vsg, saturated within
* about 4 V_T), so that the diode side's drain stays above the pair's common source and MP4 still
* sources with OUT at vdd-0.1 V; its gates (about 0.2 pF) put the mirror pole near 150 MHz
XMN1 dn INP ntl VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 OUT INN ntl VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMP3 dn dn VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMP4 OUT dn VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
* LOWER OTA: lvt PMOS pair 16/0.5 with its wells on VDD, whose body effect raises its Vsg at the
* bottom of the range so that the diode side's drain (MN3's Vgs) stays below the common source at
* 0.1 V (wells on the source: 121 mV high there at fast_hot); lvt NMOS mirror 64/0.5, deep in
* weak inversion so that MN4 still sinks with OUT at 0.1 V (at 16/0.5: 150 mV high)
XMP1 dp INP ptl VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 OUT INN ptl VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
XMN3 dp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMN4 OUT dp VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
* AUXILIARY PAIR 8/0.5 on IB into the lower OTA's mirror, beside the PMOS pair: AUXP acts as INP
XMX1 dp AUXP ptx ptx sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMX2 OUT AUXN ptx ptx sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends guard_fol
