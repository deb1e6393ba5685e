alano drv bench: edge order of the switch, guard, tie and well-control drivers on both BOOT edges and into hold and track

VDD vdd 0 {vdd}

* ANALOG NODES OF THE LOADS at mid-supply: GUARD and FB through a buffer's output resistance,
* the pin through 10 kOhm
Vmid lmid 0 {vdd/2}
Rguard lmid guard 1k
Rfb lmid fb 1k
Rpin lmid pin 10k

* CONTROLS through 1 kOhm with 2 ns edges. START rises at 1 us; BOOT rises in track at 2 us
* and falls in track at 9 us; a bootstrapped hold from 5 to 7 us, a rails-tied one from 11 to 13 us.
Vstart start_src 0 PWL(0 0 1u 0 1.002u {vdd})
Rstart start_src start 1k
Vtrack track_src 0 PWL(0 {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 11u {vdd} 11.002u 0 13u 0 13.002u {vdd})
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd} 9u {vdd} 9.002u 0)
Rboot boot_src boot 1k

* DRIVERS loaded by the T-switch and the ESD cell, with the top level's route loads
Xdrv track boot start s1 s1b s2 s2b s3 s3b s4 bon bonb tie tieb won wonb vdd 0 alano_drv
Xtsw guard mid hold fb s1 s1b s2 s2b s3 s3b s4 won wonb vdd 0 alano_tsw
Xesd pin guard gl gu bon bonb tie tieb vdd 0 alano_esd
Cw_tie tie 0 10f
Cw_tieb tieb 0 10f
Cw_won won 0 10f
Cw_wonb wonb 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the kit's deep n-well diodes with rs = 0, as in benches/kit_dnw.spice
altermod xesd.xdw1:diodeint rs=0
altermod xesd.xdw3:diodeint rs=0
altermod xesd.xdw4:diodeint rs=0
altermod xtsw.xd1:diodeint rs=0
altermod xesd.xds1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds3:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xesd.xds4:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xtsw.xd2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
save v(vdd) v(track) v(boot) v(s1) v(s1b) v(s2) v(s2b) v(s3) v(s3b) v(s4) v(bon) v(bonb) v(tie) v(tieb) v(won) v(wonb) v(xtsw.wx) v(xtsw.wf)
tran 0.1n 14u 0 0.5n
* WX and WF: the S2 well-control nodes inside alano_tsw
let wx = v(xtsw.wx)
let wf = v(xtsw.wf)
wrdata drv.dat v(vdd) v(track) v(boot) v(s1) v(s1b) v(s2) v(s2b) v(s3) v(s3b) v(s4) v(bon) v(bonb) v(tie) v(tieb) v(won) v(wonb) wx wf
.endc
.end
