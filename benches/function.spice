alano function bench: held value against the pin over nine levels, up then down
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

* SUPPLY AND POWER-UP
VDD vdd 0 PWL(0 0 1u {vdd})

* PIN SOURCE: nine levels 0.1 .. vdd-0.1 V up, then down, through 10 kOhm
.param t0=10u tp=3u tr=20n dl={(vdd-0.2)/8}
Vsrc src 0 PWL(0 0.1
+ {t0+0*tp} 0.1           {t0+0*tp+tr} {0.1+0*dl}
+ {t0+1*tp} {0.1+0*dl}    {t0+1*tp+tr} {0.1+1*dl}
+ {t0+2*tp} {0.1+1*dl}    {t0+2*tp+tr} {0.1+2*dl}
+ {t0+3*tp} {0.1+2*dl}    {t0+3*tp+tr} {0.1+3*dl}
+ {t0+4*tp} {0.1+3*dl}    {t0+4*tp+tr} {0.1+4*dl}
+ {t0+5*tp} {0.1+4*dl}    {t0+5*tp+tr} {0.1+5*dl}
+ {t0+6*tp} {0.1+5*dl}    {t0+6*tp+tr} {0.1+6*dl}
+ {t0+7*tp} {0.1+6*dl}    {t0+7*tp+tr} {0.1+7*dl}
+ {t0+8*tp} {0.1+7*dl}    {t0+8*tp+tr} {0.1+8*dl}
+ {t0+10*tp} {0.1+8*dl}   {t0+10*tp+tr} {0.1+7*dl}
+ {t0+11*tp} {0.1+7*dl}   {t0+11*tp+tr} {0.1+6*dl}
+ {t0+12*tp} {0.1+6*dl}   {t0+12*tp+tr} {0.1+5*dl}
+ {t0+13*tp} {0.1+5*dl}   {t0+13*tp+tr} {0.1+4*dl}
+ {t0+14*tp} {0.1+4*dl}   {t0+14*tp+tr} {0.1+3*dl}
+ {t0+15*tp} {0.1+3*dl}   {t0+15*tp+tr} {0.1+2*dl}
+ {t0+16*tp} {0.1+2*dl}   {t0+16*tp+tr} {0.1+1*dl}
+ {t0+17*tp} {0.1+1*dl}   {t0+17*tp+tr} {0.1+0*dl})
Rsrc src pin 10k

* CONTROLS: 2 us of track from each level change, 1 us of hold; three warm-up cycles at 0.1 V; bootstrap on
Vtrack track_pulse 0 PULSE(0 {vdd} 1u 2n 2n {2u-2n} {tp})
Rtrack track_src track 1k

* MINIMUM TRACK: the last level (the step down to 0.1 V) gets 1.5 us of track, the stated
* minimum; S2's wells reach FB about 1.05 us after TRACK rises at slow_cold.
* It returns to 0 on the pulse's own falling edge, so that TRACK never goes below VSS.
Vshort track_src track_pulse PWL(0 0 {t0+17*tp+1.5u} 0 {t0+17*tp+1.5u+2n} {-vdd} {t0+17*tp+2u} {-vdd}
+ {t0+17*tp+2u+2n} 0)
Vboot boot_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rboot boot_src boot 1k

* CHANNEL AND ADC LOAD
Xdut pin out track boot vdd 0 alano_channel
Cadc out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(track) v(pin) v(out)
tran 5n 64.5u 0 20n
wrdata function.dat v(vdd) v(track) v(pin) v(out)
.endc
.end
