* Guard-speed probe: supply current in track and in hold with the pin at mid-supply, as the
* supply bench (benches/supply.spice) takes it, and read by its post script.
* Included by benches/guard/supply_*.spice after the candidate's guard_core.
.subckt guard_channel PIN OUT TRACK BOOT VDD VSS
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PD FD FD OUT guard_core
.ends guard_channel

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 {vdd/2}
Rsrc src pin 10k
Vtrack track_src 0 PWL(0 0 1u 0 1.002u {vdd} 7u {vdd} 7.002u 0)
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 guard_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(track) i(vdd)
tran 2n 11.2u 0 20n
let idd = -i(vdd)
wrdata supply.dat v(vdd) v(track) idd
.endc
