* Guard-speed probe, candidate 2: composite with an offset null.
* The fast follower XF drives GUARD on its own (INP = PIN, INN = GUARD). alano_buf (XBP) compares
* PIN with GUARD as today and drives XF's auxiliary input AUXP with its output B, against XF's
* reference REF: GUARD = PIN - Vos(XF) + k (B - REF), k about 1/2 at the range ends and 1/4 at
* mid-supply, so B settles where k (B - REF) cancels XF's offset and GUARD sits at PIN plus
* alano_buf's offset alone. The outer loop crosses over at about k times alano_buf's unity-gain
* frequency (1 to 3 MHz), the inner at XF's (about 10 MHz). Null range: B may swing from about
* 0.05 V to vdd-0.05 V around REF (0.4 to 0.7 V), at least 0.17 V at GUARD, against XF's
* systematic error (up to 150 mV at 0.1 V, fast_hot) and its offset (a few mV of sigma).
* S1 stays on GUARD: settle now waits for the outer loop, which re-nulls XF's offset after a step.
* Ports as benches/guard/base.spice: PD/PL XBP's output pin and B, FD/FL XF's output pin and GUARD.
.csparam fast_loop = 1
.subckt guard_core PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd
XBP PIN GUARD PD IB_PIN VDD VSS alano_buf
XF PIN GUARD FD PL REF REF IB_PIN VDD VSS guard_fol
Rfl FL GUARD 1m
Xtsw GUARD MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw
XBO HOLD OUT OD IB_OUT VDD VSS alano_buf
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias
* the channel's estimated wire loads, and B's route to XF
Cw_pin PIN VSS 30f
Cw_guard GUARD VSS 20f
Cw_b PL VSS 10f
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
