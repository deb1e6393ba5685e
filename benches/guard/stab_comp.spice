guard-speed probe, candidate 2, composite with an offset null: loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/comp.spice
.include $ROOT/benches/guard/stab_body.spice
.end
