* Guard-speed probe: loop gain of every loop of a candidate by Tian's method, as the stab bench
* (benches/stab.spice) takes it, at 0.1 V, 0.3 V and vdd/2, in track and in the bootstrapped hold.
* Included by benches/guard/stab_*.spice after the candidate's guard_core, which sets the
* constant fast_loop (1: a fast guard path with its own driver FD/FL). Loops, each opened at its
* driver's own output pin: pin (XBP, PD/PL), fast (FD/FL), out (XBO, OD/OUT). The pin node's
* feedback through the junctions (10 kOhm source) is inside each loop.
.subckt guard_open PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD
Xcore PIN OUT TRACK BOOT VDD VSS GUARD PD PL FD FL OD guard_core
.ends guard_open

VDD vdd 0 {vdd}
.csparam lvdd={vdd}
.csparam lmid={vdd/2}
Vsrc src 0 DC 0.1
Rsrc src pin 10k
Vtrack track 0 DC {vdd}
Vboot boot 0 DC {vdd}
Xdut pin l_out track boot vdd 0 guard d_pin l_pin d_fast l_fast d_out guard_open
Cadc l_out 0 2p

* BOOT LATCH held at the case's BOOT level through 1 kOhm, as in the stab bench
Vlatch latch_set 0 DC {vdd}
Rlatch latch_set xdut.xcore.xdrv.lq 1k

* TIAN PROBES: voltage in series, current into the loop side
Vi_pin l_pin d_pin DC 0 AC 0
Ii_pin 0 l_pin DC 0 AC 0
Vi_fast l_fast d_fast DC 0 AC 0
Ii_fast 0 l_fast DC 0 AC 0
Vi_out l_out d_out DC 0 AC 0
Ii_out 0 l_out DC 0 AC 0

* HOLD AT THE CASE'S LEVEL (bench fixture, as in the stab bench): a short at DC, open at the loops'
* frequencies, with 1 GOhm as the held input's AC ground below about 30 Hz
Lhold src xdut.xcore.hold 1e12
Rhold src xdut.xcore.hold 1g
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set lvdd = "$&lvdd"
set lmid = "$&lmid"
if fast_loop > 0
  set loops = ( pin fast out )
else
  set loops = ( pin out )
end
shell rm -f stab.idx stab_v_* stab_i_*
setplot new
set counter = "$curplot"
let n = 0
* mode 1: track, 2: bootstrapped hold
foreach mode 1 2
  if $mode = 1
    alter vtrack dc = $lvdd
    set mname = track
  else
    alter vtrack dc = 0
    set mname = hold
  end
  foreach lev 0.1 0.3 $lmid
    alter vsrc dc = $lev
    op
    let tmp = v(xdut.xcore.xdrv.bl)
    set bl = "$&tmp"
    let tmp = v(pin)
    set vp = "$&tmp"
    let tmp = v(guard)
    set vg = "$&tmp"
    let tmp = v(l_out)
    set vo = "$&tmp"
    foreach lp $loops
      setplot $counter
      let n = n + 1
      set nn = "$&n"
      echo "case $nn $lp $mname $lev $vp $vg $vo $bl $lvdd" >> stab.idx
      alter vi_$lp ac = 1
      ac dec 20 1 1g
      wrdata stab_v_$nn v(l_$lp) i(vi_$lp)
      alter vi_$lp ac = 0
      alter ii_$lp ac = 1
      ac dec 20 1 1g
      wrdata stab_i_$nn v(l_$lp) i(vi_$lp)
      alter ii_$lp ac = 0
    end
  end
end
rusage totiter
.endc
