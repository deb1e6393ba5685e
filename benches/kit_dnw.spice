* Kit deep n-well junctions: series resistance removed at run time.
* The kit's pw2dn and ps2dn carry rs = 900e-12, which ngspice turns into an internal node of
* about 1e12 S. With the anode off ground that node's round-off breaks the current balance
* (0 A into the anode, 205 pA out of the cathode at ff, 125 C), and with a swinging cathode
* transients stop on "timestep too small". rs matters only at ESD currents, so every deep
* n-well diode of the channel gets rs = 0.
.control
altermod xdut.xcore.xesd.xdw1:diodeint rs=0
altermod xdut.xcore.xesd.xdw3:diodeint rs=0
altermod xdut.xcore.xesd.xdw4:diodeint rs=0
altermod xdut.xcore.xtsw.xd1:diodeint rs=0
altermod xdut.xcore.xesd.xds1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdut.xcore.xesd.xds2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdut.xcore.xesd.xds3:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdut.xcore.xesd.xds4:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdut.xcore.xtsw.xd2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
.endc
