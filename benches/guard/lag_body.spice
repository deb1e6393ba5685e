* Guard-speed probe: GUARD's lag behind PIN on pin-like full-scale edges.
* Included by benches/guard/lag_*.spice after the candidate's guard_core.
* The channel powers up from 0 V (the operating point is the trivial one), then the source steps
* 0.1 V <-> vdd-0.1 V through 10 kOhm with 2 ns edges, as the mode bench's: up at 8 us and down at
* 18 us in track, up at 28 us and down at 38 us in the bootstrapped hold (TRACK falls at 27 us).
* Split-band's R_f (C_f + C_g) is about 4 us: 10 us windows let GUARD settle before each edge.
.subckt guard_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends guard_channel

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 PWL(0 0 1u 0.1 8u 0.1 8.002u {vdd-0.1} 18u {vdd-0.1} 18.002u 0.1 28u 0.1 28.002u {vdd-0.1}
+ 38u {vdd-0.1} 38.002u 0.1)
Rsrc src pin 10k
Vtrack track_src 0 PWL(0 0 1u {vdd} 27u {vdd} 27.002u 0)
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 1u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 guard_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(src) v(xdut.guard) v(xdut.xcore.gl) v(xdut.xcore.gu) v(track) v(vdd)
tran 1n 48u 0 5n
let pin = v(pin)
let src = v(src)
let guard = v(xdut.guard)
let gl = v(xdut.xcore.gl)
let gu = v(xdut.xcore.gu)
let track = v(track)
let supply = v(vdd)
wrdata lag.dat pin src guard gl gu track supply
rusage totiter traniter tranpoints trancuts
.endc
