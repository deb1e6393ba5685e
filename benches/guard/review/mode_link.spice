guard-speed review probe: the mode bench (benches/mode.spice, stimulus unchanged) on split-band with the link bound
.include $ROOT/benches/guard/fol.spice
.include $ROOT/benches/guard/splitlink.spice
.include $ROOT/benches/guard/review/channel_link.spice
.include $ROOT/benches/kit_dnw.spice

* SUPPLY: power-up with the pin at vdd-0.1 V, then down and up again with the pin at 0.1 V
VDD vdd 0 PWL(0 0 1u {vdd} 52u {vdd} 53u 0 56u 0 57u {vdd})

* PIN: proportional to the supply while it rises; full-scale down in hold at 26 us, up and down in
* track at 36 and 40 us, up in hold at 64 us
Vsrc src 0 PWL(0 0 1u {vdd-0.1} 26u {vdd-0.1} 26.002u 0.1 36u 0.1 36.002u {vdd-0.1} 40u {vdd-0.1} 40.002u 0.1
+ 64u 0.1 64.002u {vdd-0.1})
Rsrc src pin 10k

* TRACK: hold from 24 us to 30 us and from 62 us to 68 us; the controls follow the supply through its cycle
Vtrack track_src 0 PWL(0 0 1u {vdd} 24u {vdd} 24.002u 0 30u 0 30.002u {vdd} 52u {vdd} 53u 0 56u 0 57u {vdd}
+ 62u {vdd} 62.002u 0 68u 0 68.002u {vdd})
Rtrack track_src track 1k

* BOOT: on from power-up; off and on again at vdd-0.1 V (12 us, 17 us) and at 0.1 V (44 us, 48 us)
Vboot boot_src 0 PWL(0 0 1u {vdd} 12u {vdd} 12.002u 0 17u 0 17.002u {vdd}
+ 44u {vdd} 44.002u 0 48u 0 48.002u {vdd} 52u {vdd} 53u 0 56u 0 57u {vdd})
Rboot boot_src boot 1k

Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(vdd) v(xdut.xcore.gl) v(xdut.xcore.gu) v(xdut.xcore.mid) v(xdut.xcore.hold) v(xdut.xcore.xtsw.pw) v(xdut.xcore.xtsw.nw) v(xdut.guard) v(out) v(boot) v(track)
tran 2n 76u 0 10n

* FORWARD BIAS, anode minus cathode
let j2 = v(xdut.xcore.gl) - v(pin)
let j3 = v(pin) - v(xdut.xcore.gu)
let s2n_mid = v(xdut.xcore.xtsw.pw) - v(xdut.xcore.mid)
let s2n_hold = v(xdut.xcore.xtsw.pw) - v(xdut.xcore.hold)
let s2n_dnw = v(xdut.xcore.xtsw.pw) - v(vdd)
let s2p_mid = v(xdut.xcore.mid) - v(xdut.xcore.xtsw.nw)
let s2p_hold = v(xdut.xcore.hold) - v(xdut.xcore.xtsw.nw)

* DISTURBANCE ON BOOT EDGES: GUARD and OUT against their values just before each edge
let guard = v(xdut.guard)
let out = v(out)
let boot = v(boot)
let supply = v(vdd)

* EVENTS: the pin and TRACK mark the pin steps and the holds they fall in
let pin = v(pin)
let track = v(track)
wrdata mode.dat j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold guard out boot supply pin track
.endc
.end
