* Guard-speed probe, reference: the channel as it stands (alano_buf revision 4 drives GUARD).
* guard_core is alano_channel_core with every loop opened at its driver's own output pin:
*   PD/PL  the pin buffer XBP's output pin and the node it drives (GUARD here)
*   FD/FL  the fast guard path's driver and its node (none here: a 1 Ohm link, never opened)
*   OD/OUT the output buffer XBO's output pin and OUT
* The instance names are the channel's, so that benches/kit_dnw.spice reaches the diodes.
.csparam fast_loop = 0
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XBP PIN PL PD IB_PIN VDD VSS alano_buf
Rpl PL GUARD 1m
Rfl FD FL 1
Rfl0 FL VSS 1g
Xtsw GUARD MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw
XBO HOLD OUT OD IB_OUT VDD VSS alano_buf
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias
* the channel's estimated wire loads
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
