alano stab bench: loop gain of both buffers in the channel by Tian's method, track and hold, three levels
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice
.include $ROOT/benches/kit_pnp.spice

VDD vdd 0 {vdd}
Vmid lmid 0 {vdd/2}
Vhigh lhigh 0 {vdd-0.1}

* PIN SOURCE THROUGH 10 kOhm: the guards' coupling back to PIN is part of the pin buffer's loop
Vsrc src 0 DC 0.1
Rsrc src pin 10k

Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}

* CHANNEL WITH BOTH LOOPS OPENED at the buffers' own outputs
.subckt stab_channel PIN OUT TRACK BOOT VDD VSS GDRV GUARD ODRV
Xcore PIN OUT TRACK BOOT VDD VSS GDRV GUARD ODRV alano_channel_core
.ends stab_channel
Xdut pin out track boot vdd 0 gdrv guard odrv stab_channel
Cadc out 0 2p

* In hold the drivers' BOOT latch is bistable, and the operating point always powers it up
* low (source stepping), so the hold cases are the rails-tied hold: S4 on, S3 off.

* TIAN PROBES: voltage in series, current into the loop side
Vig guard gdrv DC 0 AC 0
Iig 0 guard DC 0 AC 0
Vio out odrv DC 0 AC 0
Iio 0 out DC 0 AC 0

* Sets the floating hold node's operating point in hold; 1 GOhm is nothing at the loops' frequencies.
Rdc src xdut.xcore.hold 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tmp = v(lmid)
set lmid = "$&tmp"
let tmp = v(lhigh)
set lhigh = "$&tmp"
let tmp = v(vdd)
set lvdd = "$&tmp"
shell rm -f stab.idx stab_v_* stab_i_*

* the case counter lives in a plot of its own, since each analysis makes a new current plot
setplot new
set counter = "$curplot"
let n = 0

* TRACK at vdd, then hold with TRACK at 0
foreach trk $lvdd 0
  alter vtrack dc = $trk
  foreach lev 0.1 $lmid $lhigh
    alter vsrc dc = $lev

    * PIN BUFFER
    setplot $counter
    let n = n + 1
    set nn = "$&n"
    echo "case $nn pin $trk $lev" >> stab.idx
    alter vig ac = 1
    alter iig ac = 0
    ac dec 20 1 1g
    wrdata stab_v_$nn v(guard) i(vig)
    alter vig ac = 0
    alter iig ac = 1
    ac dec 20 1 1g
    wrdata stab_i_$nn v(guard) i(vig)
    alter iig ac = 0

    * OUTPUT BUFFER
    setplot $counter
    let n = n + 1
    set nn = "$&n"
    echo "case $nn out $trk $lev" >> stab.idx
    alter vio ac = 1
    alter iio ac = 0
    ac dec 20 1 1g
    wrdata stab_v_$nn v(out) i(vio)
    alter vio ac = 0
    alter iio ac = 1
    ac dec 20 1 1g
    wrdata stab_i_$nn v(out) i(vio)
    alter iio ac = 0
  end
end
.endc
.end
