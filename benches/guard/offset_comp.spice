guard-speed probe, candidate 2, composite with an offset null: GUARD's DC error at the range ends
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/comp.spice
.include $ROOT/benches/guard/offset_body.spice
.end
