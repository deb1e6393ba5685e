guard-speed review probe: split-band with a link at one thermal voltage (a MOS limiter), loop gain of every loop
* As lag_link_mos.spice: R_0 = 14 kOhm, the limit I_lim = V_T / R_0 at 125 C (2.45 uA), for
* GUARD's DC error with the guards' leakage at fast_hot.
.param link_r0=14k link_ilim=2.45u
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_param.spice
.include $ROOT/benches/guard/stab_body.spice
.end
