* Guard-speed probe, candidate 4: a slower pin. The channel as it stands, with one more
* cap_mim_m3_1 on PIN: 26 x 26 um, about 1.4 pF, which takes the pin's time constant from
* 96 ns to about 110 ns at cap high (10 kOhm x 11 pF), the most that settle (2 us) and
* settle_fast (1 us) allow. Ports as benches/guard/base.spice.
.csparam fast_loop = 0
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XCPS PIN VSS sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 m=1
XBP PIN PL PD IB_PIN VDD VSS alano_buf
Rpl PL GUARD 1m
Rfl FD FL 1
Rfl0 FL VSS 1g
Xtsw GUARD MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw
XBO HOLD OUT OD IB_OUT VDD VSS alano_buf
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias
Cw_pin PIN VSS 30f
Cw_guard GUARD VSS 20f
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
