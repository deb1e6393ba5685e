guard-speed review probe: split-band with a dead-zone link (R_0 10 kOhm, 100 mV), GUARD's lag on pin-like edges
.param link_r0=10k link_dz=0.1
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_dz.spice
.include $ROOT/benches/guard/lag_body.spice
.end
