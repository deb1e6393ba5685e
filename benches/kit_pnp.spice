* Vertical PNP under J3: junction charge removed at run time.
* The top level's estimate of the PNP (kit pnp_05v5 by emitter area) carries its own emitter
* and collector capacitance, which the p-well and deep n-well diodes of alano_esd (DW3, DS3)
* already hold. Only its transport current is new, so its cje and cjc are set to zero.
.control
altermod xdut.xcore.xpnp3:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model cje=0 cjc=0
.endc
