guard-speed probe, candidate 4, a slower pin: loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/slowpin.spice
.include $ROOT/benches/guard/stab_body.spice
.end
