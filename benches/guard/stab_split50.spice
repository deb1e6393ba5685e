guard-speed probe, candidate 1 with R_f at a third (55 kOhm): loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/split50.spice
.include $ROOT/benches/guard/stab_body.spice
.end
