* Guard-speed probe: GUARD's lag behind PIN on pin-like full-scale edges.
* Included by benches/guard/lag_*.spice after the candidate's guard_core.
* The channel powers up from 0 V (the operating point is the trivial one), then the source steps
* 0.1 V <-> vdd-0.1 V through 10 kOhm with 2 ns edges, as the mode bench's: up at 16 us and down
* at 31 us in track, up at 46 us and down at 61 us in the bootstrapped hold (TRACK falls at 45 us).
* Split-band's GUARD recovers from an edge with R_f (C_f + C_g), about 4.4 us at slow_cold: 15 us
* from power-up to the first edge and 15 us windows let it settle within 20 mV before each edge
* (with alano_buf revision 5, 10 us windows left it 32 mV off).
* Also recorded: the pin buffer's own output node (PD: GUARD in the reference, BO in split-band,
* the null B in the composite) and the fast path's driver node (FD).
.subckt guard_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends guard_channel

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 PWL(0 0 1u 0.1 16u 0.1 16.002u {vdd-0.1} 31u {vdd-0.1} 31.002u 0.1 46u 0.1 46.002u {vdd-0.1}
+ 61u {vdd-0.1} 61.002u 0.1)
Rsrc src pin 10k
Vtrack track_src 0 PWL(0 0 1u {vdd} 45u {vdd} 45.002u 0)
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 1u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 guard_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(src) v(xdut.guard) v(xdut.xcore.gl) v(xdut.xcore.gu) v(track) v(vdd) v(xdut.pd) v(xdut.fd)
tran 1n 76u 0 5n
let pin = v(pin)
let src = v(src)
let guard = v(xdut.guard)
let gl = v(xdut.xcore.gl)
let gu = v(xdut.xcore.gu)
let track = v(track)
let supply = v(vdd)
let pd = v(xdut.pd)
let fd = v(xdut.fd)
wrdata lag.dat pin src guard gl gu track supply pd fd
rusage totiter traniter tranpoints trancuts
.endc
