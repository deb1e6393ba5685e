guard-speed probe, candidate 1, split-band guard drive: supply current
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split.spice
.include $ROOT/benches/guard/supply_body.spice
.end
