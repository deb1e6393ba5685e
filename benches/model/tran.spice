alano model bench, hold block transient: pedestal per level and mode, track time constant, minimum track time, output buffer's step
.param lo=0.1 mid={vdd/2} hi={vdd-0.1} tr=20n
.param g1={lo+(hi-lo)/6} g2={lo+2*(hi-lo)/6} g4={lo+4*(hi-lo)/6} g5={lo+5*(hi-lo)/6}

* SUPPLY AND POWER-UP
VDD vdd 0 PWL(0 0 1u {vdd})

* LEVEL AT THE T-SWITCH'S INPUT, where the pin buffer holds GUARD; 20 ns edges at the starts of
* track. Bootstrapped: a full-scale step up to hi at 5 us, a short track at hi, a full-scale step
* down to lo, a short track at lo, a half-scale step up to mid, a short track at mid, then the
* other grid levels g1, g2, g4, g5 (lo + j (hi - lo)/6). Rails-tied (BOOT falls in the track at
* 29.75 us): mid, then hi, then lo.
Vin in 0 PWL(0 {lo} 5u {lo} {5u+tr} {hi} 9.25u {hi} {9.25u+tr} {lo} 13.5u {lo} {13.5u+tr} {mid}
+ 17.75u {mid} {17.75u+tr} {g1} 20.75u {g1} {20.75u+tr} {g2} 23.75u {g2} {23.75u+tr} {g4}
+ 26.75u {g4} {26.75u+tr} {g5} 29.75u {g5} {29.75u+tr} {mid}
+ 32.75u {mid} {32.75u+tr} {hi} 35.75u {hi} {35.75u+tr} {lo})

* TRACK through 1 kOhm with 2 ns edges: 2 us tracks, 0.25 us short tracks, 1 us holds
.param e=2n
Vtrack track_src 0 PWL(0 0 1u 0 {1u+e} {vdd} 4u {vdd} {4u+e} 0
+ 5u 0 {5u+e} {vdd} 7u {vdd} {7u+e} 0
+ 8u 0 {8u+e} {vdd} 8.25u {vdd} {8.25u+e} 0
+ 9.25u 0 {9.25u+e} {vdd} 11.25u {vdd} {11.25u+e} 0
+ 12.25u 0 {12.25u+e} {vdd} 12.5u {vdd} {12.5u+e} 0
+ 13.5u 0 {13.5u+e} {vdd} 15.5u {vdd} {15.5u+e} 0
+ 16.5u 0 {16.5u+e} {vdd} 16.75u {vdd} {16.75u+e} 0
+ 17.75u 0 {17.75u+e} {vdd} 19.75u {vdd} {19.75u+e} 0
+ 20.75u 0 {20.75u+e} {vdd} 22.75u {vdd} {22.75u+e} 0
+ 23.75u 0 {23.75u+e} {vdd} 25.75u {vdd} {25.75u+e} 0
+ 26.75u 0 {26.75u+e} {vdd} 28.75u {vdd} {28.75u+e} 0
+ 29.75u 0 {29.75u+e} {vdd} 31.75u {vdd} {31.75u+e} 0
+ 32.75u 0 {32.75u+e} {vdd} 34.75u {vdd} {34.75u+e} 0
+ 35.75u 0 {35.75u+e} {vdd} 37.75u {vdd} {37.75u+e} 0 38.75u 0 {38.75u+e} {vdd})
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 {2u+e} {vdd} 29.85u {vdd} {29.85u+e} 0)
Rboot boot_src boot 1k

* HOLD BLOCK WITH ITS DRIVERS: T-switch, output buffer into the ADC load, drivers, bias
Xdrv track boot start s1 s1b s2 s2b s3 s3b s4 bon bonb tie tieb won wonb vdd 0 alano_drv
Xtsw in mid hold out s1 s1b s2 s2b s3 s3b s4 won wonb vdd 0 alano_tsw
XBO hold out out ib_out vdd 0 alano_buf
Cadc out 0 2p
Xbias ib_pin ib_out start vdd 0 alano_bias

* IB_PIN's load in the channel is the pin buffer's bias diode; a copy of it here
XMLOAD ib_pin ib_pin vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* the top level's estimated route loads on the nets of this block
Cw_out out 0 20f
Cw_mid mid 0 5f
Cw_hold hold 0 5f
Cw_ib_pin ib_pin 0 10f
Cw_ib_out ib_out 0 10f
Cw_tie tie 0 10f
Cw_tieb tieb 0 10f
Cw_won won 0 10f
Cw_wonb wonb 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
altermod xtsw.xd1:diodeint rs=0
altermod xtsw.xd2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
save v(vdd) v(track) v(in) v(hold) v(out) v(xtsw.wx)
tran 5n 39u 0 10n
let wx = v(xtsw.wx)
wrdata model_tran.dat v(vdd) v(track) v(in) v(hold) v(out) wx
.endc
.end
