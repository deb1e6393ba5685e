* Guard-speed probe, candidate 1 with R_f at a third: split-band guard drive, R_f about 55 kOhm.
* As benches/guard/split.spice in every other device: the point of the lag against GUARD's DC
* error (the guards' leakage through R_f) at a smaller R_f.
* alano_buf (XBP) is a follower on its own output BO (INN = BO): BO feeds S1, as today's GUARD
* does, and GUARD through R_f. The fast follower XF drives GUARD through C_f. GUARD's DC is BO's
* (R_f carries only the guards' leakage), its edges XF's; C_f blocks XF's offset.
*   C_f about 15 x GUARD's own capacitance to the rails C_g (1.35 pF at slow_cold with XBP's
*   input and S1 moved off it, from the first probe's edge: 10 pF passed 0.88 of XF's edge), so
*   that an edge reaches GUARD at C_f / (C_f + C_g), about 0.94 of XF's
*   R_f against C_f: during an edge the lagging BO (alano_buf revision 4 slews at about
*   3.4 V/us at slow_cold, revision 5 slower) pulls on GUARD through R_f with about 0.6 V / R_f;
*   at 50 kOhm that took more than twice C_g's own charging current (first probes: lag 0.26 V).
*   165 kOhm cuts it to about 3 uA;
*   the residue of an edge then decays with R_f (C_f + C_g), about 4.4 us at slow_cold (crossover
*   about 40 kHz, far under alano_buf's unity-gain frequency)
* Ports as benches/guard/base.spice: PD/PL XBP's output pin and BO, FD/FL XF's and its node FO.
.csparam fast_loop = 1
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XBP PIN PL PD IB_PIN VDD VSS alano_buf
* FAST PATH: XF follows PIN on its own output; auxiliary pair off (both gates on VDD)
XF PIN FL FD VDD VDD REF IB_PIN VDD VSS guard_fol
* C_f: 100 x 100 um cap_mim_m3_1, about 20 pF; its bottom plate (the larger parasitic) on FO
XCF GUARD FL sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* R_f: res_high_po 0.35 x 55 um, a third of split.spice's (55 kOhm at tt); 1 nA of guard leakage
* through it is 0.05 mV
XRF PL GUARD VSS sky130_fd_pr__res_high_po W=0.35 L=55 mult=1 m=1
Xtsw PL MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw
XBO HOLD OUT OD IB_OUT VDD VSS alano_buf
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias
* the channel's estimated wire loads, and GUARD's new route to C_f and R_f
Cw_pin PIN VSS 30f
Cw_guard GUARD VSS 20f
Cw_bo PL VSS 20f
Cw_fo FL VSS 10f
Cw_gl GL VSS 10f
Cw_gu GU VSS 10f
Cw_out OUT VSS 20f
Cw_mid MID VSS 5f
Cw_hold HOLD VSS 5f
Cw_ib_pin IB_PIN VSS 10f
Cw_ib_out IB_OUT VSS 10f
Cw_tie TIE VSS 10f
Cw_tieb TIEB VSS 10f
Cw_won WON VSS 10f
Cw_wonb WONB VSS 10f
.ends guard_core
