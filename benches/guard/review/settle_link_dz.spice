guard-speed review probe: the settle bench (benches/settle.spice, stimulus unchanged) on split-band with the dead-zone link
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/review/splitlink_dz.spice
.include $ROOT/benches/guard/review/channel_link_dz.spice
.include $ROOT/benches/kit_dnw.spice

VDD vdd 0 PWL(0 0 1u {vdd})

* PIN: 0.1 V, a full-scale step up at 10 us, down at 20 us, to mid-supply at 30 us; 20 ns edges
Vsrc src 0 PWL(0 0.1 10u 0.1 10.02u {vdd-0.1} 20u {vdd-0.1} 20.02u 0.1 30u 0.1 30.02u {vdd/2})
Rsrc src pin 10k

* TRACK: each step starts a track of ttrack (2 us, the row's), then a 6 us track gives the
* final held value. ttrack = 1 us (make settle1us, --at ttrack=1e-6) gives the held error
* after 1 us of track, a figure that no row judges yet; its hold is 1 us longer.
.param ttrack=2e-6
Vtrack track_src 0 PWL(0 0 1u 0 1.002u {vdd}
+ 9u {vdd} 9.002u 0 10u 0 10.002u {vdd} {10u+ttrack} {vdd} {10.002u+ttrack} 0 13u 0 13.002u {vdd} 19u {vdd} 19.002u 0
+ 20u 0 20.002u {vdd} {20u+ttrack} {vdd} {20.002u+ttrack} 0 23u 0 23.002u {vdd} 29u {vdd} 29.002u 0
+ 30u 0 30.002u {vdd} {30u+ttrack} {vdd} {30.002u+ttrack} 0 33u 0 33.002u {vdd} 39u {vdd} 39.002u 0 40u 0 40.002u {vdd})
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(track) v(out)
tran 2n 40.5u 0 10n
wrdata settle.dat v(vdd) v(track) v(out)
.endc
.end
