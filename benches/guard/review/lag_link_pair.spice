guard-speed review probe: split-band with a differential-pair link, GUARD's lag on pin-like edges
* R_0 = 14 kOhm holds GUARD's DC error to 0.25 mV with the guards' 18 nA at fast_hot. A pair in
* weak inversion limits at its tail with I_lim R_0 = 2 n V_T (n = 1.3 here, on the low side):
* with R_0 held over temperature by the constant-gm bias, I_lim = 52.2 mV / 14 kOhm at -40 C.
.param link_r0=14k link_ilim=3.73u
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_param.spice
.include $ROOT/benches/guard/lag_body.spice
.end
