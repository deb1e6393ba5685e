guard-speed probe, candidate 2, composite with an offset null: supply current
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/comp.spice
.include $ROOT/benches/guard/supply_body.spice
.end
