* Split-band with a behavioural dead-zone link in place of R_f: R_0 near balance, and next to no
* current once abs(BO - GUARD) is past link_dz, I = V / R_0 / (1 + (V / link_dz)^8), the switch that
* opens outside a dead zone (doc/review.md, the choice). Its resistance and its open current are
* not tied together as a current limiter's are. Every other device as benches/guard/splitlink.spice.
.csparam fast_loop = 1
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XBP PIN PL PD IB_PIN VDD VSS alano_buf
XF PIN FL FD VDD VDD REF IB_PIN VDD VSS guard_fol
XCF GUARD FL sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
* THE LINK in place of R_f
BLINK PL GUARD I = {V(PL, GUARD) / link_r0 / (1 + (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz) * (V(PL, GUARD) / link_dz))}
Xtsw PL MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw
XBO HOLD OUT OD IB_OUT VDD VSS alano_buf
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias
* the channel's estimated wire loads, and GUARD's route to C_f and the link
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
