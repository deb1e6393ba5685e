guard-speed review probe: split-band with a link at one thermal voltage (a MOS limiter), GUARD's lag on pin-like edges
* R_0 = 14 kOhm holds GUARD's DC error to 0.25 mV with the guards' 18 nA at fast_hot. A limiter
* whose current saturates over one thermal voltage (a MOS in weak inversion) has I_lim R_0 >= V_T:
* with R_0 held over temperature by the constant-gm bias, I_lim = 20.1 mV / 14 kOhm at -40 C.
.param link_r0=14k link_ilim=1.44u
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_param.spice
.include $ROOT/benches/guard/lag_body.spice
.end
