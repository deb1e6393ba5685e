guard-speed probe, candidate 4, a slower pin: GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/slowpin.spice
.include $ROOT/benches/guard/lag_body.spice
.end
