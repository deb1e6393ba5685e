guard-speed probe, reference: the channel as it stands: GUARD's DC error at the range ends
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/base.spice
.include $ROOT/benches/guard/offset_body.spice
.end
