guard-speed probe, candidate 2, composite with an offset null: GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/comp.spice
.include $ROOT/benches/guard/lag_body.spice
.end
