* Guard-speed probe, candidate 1 with an ideal link: split-band guard drive with R_f replaced by
* a behavioural current-limited link (not a circuit): I = I_lim tanh((BO - GUARD) / (I_lim R_0)),
* R_0 = 10 kOhm near balance (0.18 mV of DC error with 18 nA of guard leakage), I_lim = 1 uA while
* BO is far from GUARD. A bound for the link that the choice asks for (doc/review.md); every
* other device as benches/guard/split.spice.
.csparam fast_loop = 1
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XBP PIN PL PD IB_PIN VDD VSS alano_buf
XF PIN FL FD VDD VDD REF IB_PIN VDD VSS guard_fol
* C_f: 100 x 100 um cap_mim_m3_1, about 20 pF; its bottom plate (the larger parasitic) on FO
XCF GUARD FL sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* THE LINK in place of R_f
BLINK PL GUARD I = {1u * tanh(V(PL, GUARD) / (1u * 10k))}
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
