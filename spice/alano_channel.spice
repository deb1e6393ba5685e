* alano_channel: bootstrapped low-leakage analog input channel

* CHANNEL
* GDRV and ODRV are the two buffers' own output pins. They join GUARD and OUT here,
* and the stability bench opens them there to break each loop ahead of INN and its loads.
.subckt alano_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD GUARD OUT alano_channel_core
.ends alano_channel

.subckt alano_channel_core PIN OUT TRACK BOOT VDD VSS GDRV GUARD ODRV

* ESD STACKS AND GUARDS
Xesd PIN GUARD GL GU BON BONB TIE TIEB VDD VSS alano_esd

* PIN BUFFER
XBP PIN GUARD GDRV IB_PIN VDD VSS alano_buf

* T-SWITCH AND HOLD CAPACITOR
* S2's well control takes the drivers' digital pair WON/WONB, not the slow guard gate ramp.
Xtsw GUARD MID HOLD OUT S1 S1B S2 S2B S3 S3B S4 WON WONB VDD VSS alano_tsw

* OUTPUT BUFFER
XBO HOLD OUT ODRV IB_OUT VDD VSS alano_buf

* DRIVERS AND BIAS
Xdrv TRACK BOOT START S1 S1B S2 S2B S3 S3B S4 BON BONB TIE TIEB WON WONB VDD VSS alano_drv
Xbias IB_PIN IB_OUT START VDD VSS alano_bias

* ESTIMATED WIRE LOADS
* Routes between the blocks (each cell carries its own inner wires). Rule: 0.1 fF per um
* of route on metal 2/3 over field, from a floorplan with the pad
* 150 um from the stacks and the buffers 100 um apart; ten gate loads on the switch controls.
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
.ends alano_channel_core
