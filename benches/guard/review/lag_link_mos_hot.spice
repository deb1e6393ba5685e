guard-speed review probe: split-band with a link at one thermal voltage (a MOS limiter) at 125 C, GUARD's lag on pin-like edges
* As lag_link_mos.spice, with the limit that R_0 = 14 kOhm gives at 125 C: I_lim = 34.3 mV / 14 kOhm.
.param link_r0=14k link_ilim=2.45u
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_param.spice
.include $ROOT/benches/guard/lag_body.spice
.end
