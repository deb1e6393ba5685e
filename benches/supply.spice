alano supply bench: supply current in track and in hold, pin at mid-supply
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

VDD vdd 0 PWL(0 0 1u {vdd})
Vsrc src 0 {vdd/2}
Rsrc src pin 10k
* TRACK from 1 us to 7 us, then hold to 11.2 us; the post script reads the last 2 us of each. At
* tt the track's mean 3 to 5 us read 0.045% from its value at 12 to 14 us, 5 to 7 us 0.00002%;
* the hold's 2.2 to 4.2 us after TRACK falls 0.0001% from its value 8 to 10 us after.
Vtrack track_src 0 PWL(0 0 1u 0 1.002u {vdd} 7u {vdd} 7.002u 0)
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
tran 2n 11.2u 0 20n
let idd = -i(vdd)
wrdata supply.dat v(vdd) v(track) idd
.endc
.end
