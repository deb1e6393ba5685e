guard-speed probe, reference: the channel as it stands: GUARD's lag on pin-like edges
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/base.spice
.include $ROOT/benches/guard/lag_body.spice
.end
