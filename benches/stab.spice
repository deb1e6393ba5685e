alano stab bench: loop gain of both buffers in the channel by Tian's method, track and hold, three levels
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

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

* BOOT LATCH: in hold it is bistable, and an operating point alone powers it up low (rails-tied);
* a .nodeset on it does not survive ngspice's gmin stepping here. So the latch node LQ is held
* at the case's BOOT level through 1 kOhm, which carries no current once the latch agrees: the
* hold cases are the bootstrapped hold (S3 on, XBO drives MID), and the rails-tied hold cases
* (extra prints) have the latch low. Each case records BL, and the post script checks it.
Vlatch latch_set 0 DC {vdd}
Rlatch latch_set xdut.xcore.xdrv.lq 1k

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

* TRACK at vdd, bootstrapped; then the bootstrapped hold; then the rails-tied hold (extra prints)
* mode 1: track, 2: bootstrapped hold, 3: rails-tied hold
foreach mode 1 2 3
  if $mode = 1
    alter vtrack dc = $lvdd
    set trk = $lvdd
  else
    alter vtrack dc = 0
    set trk = 0
  end
  if $mode = 3
    alter vboot dc = 0
    alter vlatch dc = 0
    set bt = 0
  else
    alter vboot dc = $lvdd
    alter vlatch dc = $lvdd
    set bt = $lvdd
  end
  foreach lev 0.1 $lmid $lhigh
    alter vsrc dc = $lev
    op
    let tmp = v(xdut.xcore.xdrv.bl)
    set bl = "$&tmp"

    * PIN BUFFER
    setplot $counter
    let n = n + 1
    set nn = "$&n"
    echo "case $nn pin $trk $lev $bt $bl" >> stab.idx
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
    echo "case $nn out $trk $lev $bt $bl" >> stab.idx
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
