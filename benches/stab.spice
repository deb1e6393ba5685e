alano stab bench: loop gain of both buffers in the channel by Tian's method, track and hold, seven levels
.include $ROOT/spice/alano_channel.spice
.include $ROOT/benches/kit_dnw.spice

VDD vdd 0 {vdd}
* the supply and the highest level, as constants of the control section (no operating point
* only to read them)
.csparam lvdd={vdd}
.csparam lhigh={vdd-0.1}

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

* HOLD AT THE CASE'S LEVEL (bench fixture, outside the IP). In hold nothing in the channel sets
* HOLD at DC. An inductor from the source is a short at DC, so the operating point has HOLD at
* the level exactly, and open at the loops' frequencies (6e12 Ohm at the sweep's 1 Hz). Alone,
* 1 GOhm set HOLD only within milliseconds of settling, which ngspice's transient fallback
* did not reach; it stays beside the inductor as the AC ground of the held input below about
* 30 Hz (against 5 pF), so that the low-frequency gain is the buffer's with its input held,
* as before. In track the inductor also carries the pin buffer's offset over S1 and S2: tens of nA.
Lhold src xdut.xcore.hold 1e12
Rhold src xdut.xcore.hold 1g

* OPERATING POINTS: every one here needs gmin stepping (a plain Newton start fails within its
* 100 iterations), so they start there.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* SEVEN LEVELS from 0.1 V to vdd-0.1 V in equal steps; the fourth is vdd/2
set l6 = "$&lhigh"
let step = (lhigh - 0.1) / 6
let tmp = 0.1 + step
set l1 = "$&tmp"
let tmp = 0.1 + 2 * step
set l2 = "$&tmp"
let tmp = 0.1 + 3 * step
set l3 = "$&tmp"
let tmp = 0.1 + 4 * step
set l4 = "$&tmp"
let tmp = 0.1 + 5 * step
set l5 = "$&tmp"
set lvdd = "$&lvdd"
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
  foreach lev 0.1 $l1 $l2 $l3 $l4 $l5 $l6
    alter vsrc dc = $lev
    op
    * each case records its operating point: the BOOT latch, HOLD, GUARD and OUT
    let tmp = v(xdut.xcore.xdrv.bl)
    set bl = "$&tmp"
    let tmp = v(xdut.xcore.hold)
    set vh = "$&tmp"
    let tmp = v(guard)
    set vg = "$&tmp"
    let tmp = v(out)
    set vo = "$&tmp"

    * PIN BUFFER
    setplot $counter
    let n = n + 1
    set nn = "$&n"
    echo "case $nn pin $trk $lev $bt $bl $vh $vg $vo" >> stab.idx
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
    echo "case $nn out $trk $lev $bt $bl $vh $vg $vo" >> stab.idx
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
