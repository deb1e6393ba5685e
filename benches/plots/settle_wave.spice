alano settle wave: full-scale pin steps through 10 kOhm, 2 us of track each, pin and OUT
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

VDD vdd 0 PWL(0 0 1u {vdd})

* PIN: 0.1 V, a full-scale step up at 10 us and down at 20 us; 20 ns edges, as in the settle bench
Vsrc src 0 PWL(0 0.1 10u 0.1 10.02u {vdd-0.1} 20u {vdd-0.1} 20.02u 0.1)
Rsrc src pin 10k

* TRACK: 2 us after each step, then a hold of 1 us and a long track to the final value
Vtrack track_src 0 PWL(0 0 1u 0 1.002u {vdd}
+ 9u {vdd} 9.002u 0 10u 0 10.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 19u {vdd} 19.002u 0
+ 20u 0 20.002u {vdd} 22u {vdd} 22.002u 0 23u 0 23.002u {vdd})
Rtrack track_src track 1k
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(pin) v(track) v(out)
tran 2n 24u 0 10n
wrdata settle_wave.dat v(src) v(pin) v(track) v(out)
echo "steps = 2"
.endc
.end
