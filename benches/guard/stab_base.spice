guard-speed probe, reference: the channel as it stands: loop gain of every loop
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/guard/base.spice
.include $ROOT/benches/guard/stab_body.spice
.end
