guard-speed probe, candidate 1 with R_f at a third (55 kOhm): GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split50.spice
.include $ROOT/benches/guard/lag_body.spice
.end
