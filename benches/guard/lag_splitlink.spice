guard-speed probe, candidate 1 with an ideal current-limited link (a bound): GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/splitlink.spice
.include $ROOT/benches/guard/lag_body.spice
.end
