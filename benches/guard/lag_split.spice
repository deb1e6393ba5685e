guard-speed probe, candidate 1, split-band guard drive: GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split.spice
.include $ROOT/benches/guard/lag_body.spice
.end
