guard-speed probe, candidate 1 with an ideal current-limited link (a bound): loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/splitlink.spice
.include $ROOT/benches/guard/stab_body.spice
.end
