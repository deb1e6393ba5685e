guard-speed probe, candidate 1, split-band guard drive: loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split.spice
.include $ROOT/benches/guard/stab_body.spice
.end
