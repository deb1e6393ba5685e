guard-speed probe, candidate 4, a slower pin: supply current
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/slowpin.spice
.include $ROOT/benches/guard/supply_body.spice
.end
