alano supply bench: supply current in track and in hold, pin at mid-supply
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 {vdd/2}
Rsrc src pin 10k
Vtrack track_src 0 PWL(0 0 1u 0 1.002u {vdd} 14u {vdd} 14.002u 0)
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(track) i(vdd)
tran 2n 24u 0 20n
let idd = -i(vdd)
wrdata supply.dat v(vdd) v(track) idd
.endc
.end
