guard-speed probe, candidate 1, split-band guard drive: GUARD's DC error at the range ends
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split.spice
.include $ROOT/benches/guard/offset_body.spice
.end
