alano droopcheck: floating hold at vdd/2 and at 0.1 V, each reached by a step down, slope of OUT over 1 ms
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-9

* No forcing source on HOLD: the slope of OUT is the droop itself, displacement currents
* included. The droop bench forces HOLD in each hold and reads the leakage 10 to 12 us into
* it; this run reads the same window and a long one, 100 us to 950 us.

VDD vdd 0 {vdd}

* PIN THROUGH 10 kOhm: vdd-0.1 V, then vdd/2 at 31 us, then 0.1 V at 1032 us
Vsrc src 0 PWL(0 {vdd-0.1} 31u {vdd-0.1} 31.02u {vdd/2} 1032u {vdd/2} 1032.02u 0.1)
Rsrc src pin 10k

* 1 us OF TRACK AT EACH LEVEL, as in the droop bench; the last track closes the record
Vtrack track 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 31u 0 31.002u {vdd} 32u {vdd} 32.002u 0
+ 1032u 0 1032.002u {vdd} 1033u {vdd} 1033.002u 0 2033u 0 2033.002u {vdd})
Vboot boot 0 {vdd}
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(track) v(out)
tran 5n 2034u 0 200n
wrdata droopcheck.dat v(src) v(track) v(out)
.endc
.end
