guard-speed probe, reference: the channel as it stands: supply current
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/base.spice
.include $ROOT/benches/guard/supply_body.spice
.end
