# supply.tcl, startup.tcl and seq.tcl on records with known answers

# SUPPLY: one track phase then hold; means over the last 2 us of each
proc supply_record {dir i_track i_hold} {
    set t {0 1e-6 1.002e-6 10e-6 10.002e-6 20e-6}
    set track {0 0 1.8 1.8 0 0}
    set idd [list 0 $i_track $i_track $i_track $i_hold $i_hold]
    test::wrdata $dir supply.dat {time v(vdd) v(track) idd} [list $t {1.8 1.8 1.8 1.8 1.8 1.8} $track $idd]
}
set dir [test::folder supply_track_worse]
supply_record $dir 250e-6 180e-6
test::expect supply_track_worse supply.tcl $dir {idd_ua 250 idd_track_ua 250 idd_hold_ua 180}
set dir [test::folder supply_hold_worse]
supply_record $dir 150e-6 300e-6
test::expect supply_hold_worse supply.tcl $dir {idd_ua 300}
set dir [test::folder supply_garbled]
test::write $dir supply.dat "time v(vdd) v(track) idd\n0 1.8 0\n"
test::expect_fail supply_garbled supply.tcl $dir

# STARTUP: currents that step to their final value at known times after each ramp
proc startup_record {dir tf ts final_f final_s} {
    set t {}
    set cols {}
    for {set i 0} {$i <= 2500} {incr i} {
        set x [expr {$i * 1e-7}]
        lappend t $x
        lappend vf [expr {$x < 1e-6 ? 1.8 * $x / 1e-6 : 1.8}]
        lappend vs [expr {$x < 100e-6 ? 1.8 * $x / 100e-6 : 1.8}]
        lappend sf 1.8
        lappend ss 1.8
        lappend ifp [expr {$x < 1e-6 + $tf ? 0.0 : $final_f}]
        lappend ifo [expr {$x < 1e-6 + $tf / 2 ? 0.0 : $final_f}]
        lappend isp [expr {$x < 100e-6 + $ts ? 0.0 : $final_s}]
        lappend iso [expr {$x < 100e-6 ? 0.0 : 1.2 * $final_s}]
    }
    test::wrdata $dir startup.dat {time v(vddf) v(vdds) v(startf) v(starts) if_pin if_out is_pin is_out} \
        [list $t $vf $vs $sf $ss $ifp $ifo $isp $iso]
}
set dir [test::folder startup_fast_slower]
startup_record $dir 12e-6 3e-6 10e-6 9e-6
test::expect startup_fast_ramp_worst startup.tcl $dir {time_us 12.0 ibias_ua 9.0 time_us_s_pin 3.0} 0.02
set dir [test::folder startup_slow_slower]
startup_record $dir 2e-6 30e-6 8e-6 11e-6
test::expect startup_slow_ramp_worst startup.tcl $dir {time_us 30.0 ibias_ua 8.0} 0.02
set dir [test::folder startup_dead]
startup_record $dir 2e-6 3e-6 0.0 11e-6
test::expect startup_zero_current startup.tcl $dir {time_us 249.0 ibias_ua 0.0 time_us_s_pin 3.0} 0.02
set dir [test::folder startup_no_start]
startup_record $dir 2e-6 3e-6 10e-6 11e-6
set f [open [file join $dir startup.dat]]
set lines [split [string trim [read $f]] \n]
close $f
set text "[lindex $lines 0]\n"
foreach line [lrange $lines 1 end] {
    append text "[lreplace $line 3 3 0.0]\n"
}
test::write $dir startup.dat $text
test::expect startup_start_low startup.tcl $dir {time_us 249.0 ibias_ua 10.0 time_us_s_pin 3.0} 0.02
set dir [test::folder startup_missing]
test::expect_fail startup_missing_file startup.tcl $dir

# SEQ: two holds in their modes, with known leakage
proc seq_record {dir pass1_mode pass2_mode leak1 leak2 done} {
    set t {0 1e-6 2e-6 2.002e-6 8e-6 8.002e-6 12e-6 12.002e-6 18e-6 18.002e-6 22e-6 22.002e-6 30e-6}
    set track {0 0 0 1.8 1.8 0 0 1.8 1.8 0 0 0 0}
    set pass {0 0 0 0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8}
    set d [expr {$done ? 1.8 : 0}]
    set donev [list 0 0 0 0 0 0 0 0 0 0 0 $d $d]
    lassign $pass1_mode b1 s31 s41
    lassign $pass2_mode b2 s32 s42
    set bon [list 0 0 0 0 $b1 $b1 $b1 $b1 $b2 $b2 $b2 $b2 $b2]
    set s3 [list 0 0 0 0 0 $s31 $s31 0 0 $s32 $s32 $s32 $s32]
    set s4 [list 0 0 0 0 0 $s41 $s41 0 0 $s42 $s42 $s42 $s42]
    set leak [list 0 0 0 0 0 $leak1 $leak1 0 0 $leak2 $leak2 $leak2 $leak2]
    set vdd {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}
    test::wrdata $dir seq.dat {time v(vdd) v(track) v(pass) v(done) bon s3 s4 leak} \
        [list $t $vdd $track $pass $donev $bon $s3 $s4 $leak]
}
set dir [test::folder seq_good]
seq_record $dir {1.8 1.8 0} {0 0 1.8} -0.5e-12 6e-12 1
test::expect seq_both_passes seq.tcl $dir {passes 2 leak_ratio 12.0 leak_on_pa -0.5 leak_off_pa 6.0}
set dir [test::folder seq_swapped_modes]
seq_record $dir {0 0 1.8} {1.8 1.8 0} -0.5e-12 6e-12 1
lassign [test::post seq.tcl $dir] code figures output
test::record seq_swapped_modes_not_passes [expr {!$code ? [dict get $figures passes] == 0 : 1}] $output
set dir [test::folder seq_not_done]
seq_record $dir {1.8 1.8 0} {0 0 1.8} -0.5e-12 6e-12 0
test::expect seq_not_done seq.tcl $dir {passes 1}

# MODE: the worst forward bias over all junctions, never below zero, and by kind of event;
# GUARD and OUT disturbance on the BOOT edges at full supply (the power-up edges do not count).
# The record follows the bench's stimulus at 1.8 V: power-up 0-1 us; BOOT off 12 us, on 17 us;
# hold 24-30 us with the pin down at 26 us; pin up 36 us and down 40 us in track; BOOT off 44 us,
# on 48 us; supply down 52-53 us, up 56-57 us; hold 62-68 us with the pin up at 64 us; end 76 us.
proc mode_pwl {points x} {
    set xp ""
    foreach {xa ya} $points {
        if {$x <= $xa} {
            if {$xp eq "" || $xa == $xp} {
                return $ya
            }
            return [expr {$yp + ($ya - $yp) * ($x - $xp) / ($xa - $xp)}]
        }
        set xp $xa
        set yp $ya
    }
    return $yp
}

# peaks: {junction time volts ...} on a floor of -0.3 V; guard_bumps and out_bumps: excursions
# 0.5 us after the four BOOT edges at full supply; opts: hold_up 0 drops the step up in hold
proc mode_record {dir peaks {guard_bumps {0 0 0 0}} {out_bumps {0 0 0 0}} {hold_up 1}} {
    set u 1e-6
    set supply [list 0 0 1 1.8 52 1.8 53 0 56 0 57 1.8 76 1.8]
    set boot [list 0 0 1 1.8 12 1.8 12.002 0 17 0 17.002 1.8 44 1.8 44.002 0 48 0 48.002 1.8 \
        52 1.8 53 0 56 0 57 1.8 76 1.8]
    set track [list 0 0 1 1.8 24 1.8 24.002 0 30 0 30.002 1.8 52 1.8 53 0 56 0 57 1.8 62 1.8 \
        62.002 0 68 0 68.002 1.8 76 1.8]
    set pin [list 0 0 1 1.7 26 1.7 26.002 0.1 36 0.1 36.002 1.7 40 1.7 40.002 0.1 64 0.1]
    lappend pin {*}[expr {$hold_up ? {64.002 1.7 76 1.7} : {76 0.1}}]
    set edges {12 17 44 48}
    # the time grid: every breakpoint, each peak with its neighbours, each bump
    set grid {}
    foreach points [list $supply $boot $track $pin] {
        foreach {x y} $points {
            lappend grid $x
        }
    }
    foreach {name at volts} $peaks {
        lappend grid [expr {$at * 1e6 - 0.1}] [expr {$at * 1e6}] [expr {$at * 1e6 + 0.1}]
    }
    foreach e $edges {
        lappend grid [expr {$e + 0.4}] [expr {$e + 0.5}] [expr {$e + 0.6}]
    }
    lappend grid 5 20 33 38 42 60 66 72
    set grid [lsort -real -unique $grid]
    set cols [list [lmap x $grid {expr {$x * $u}}]]
    foreach name {j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold} {
        set column {}
        foreach x $grid {
            set v -0.3
            foreach {pname at volts} $peaks {
                if {$pname eq $name && abs($x - $at * 1e6) < 1e-9} {
                    set v $volts
                }
            }
            lappend column $v
        }
        lappend cols $column
    }
    foreach bumps [list $guard_bumps $out_bumps] {
        set column {}
        foreach x $grid {
            set v [expr {[mode_pwl $supply $x] / 2}]
            foreach e $edges bump $bumps {
                if {abs($x - $e - 0.5) < 1e-9} {
                    set v [expr {$v + $bump}]
                }
            }
            lappend column $v
        }
        lappend cols $column
    }
    foreach points [list $boot $supply $pin $track] {
        lappend cols [lmap x $grid {mode_pwl $points $x}]
    }
    test::wrdata $dir mode.dat {time j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold guard out boot supply pin track} $cols
}

set dir [test::folder mode_j3_worst]
mode_record $dir {j2 20e-6 0.05 j3 37e-6 0.42 s2n_hold 65e-6 0.2 s2p_mid 13e-6 0.1}
test::expect mode_j3_worst mode.tcl $dir {fwd_max_mv 420 fwd_j2_mv 50 fwd_s2n_hold_mv 200 fwd_s2n_dnw_mv -300}
set dir [test::folder mode_s2_worst]
mode_record $dir {j2 20e-6 0.05 j3 37e-6 0.1 s2p_hold 49e-6 0.65}
test::expect mode_s2_worst mode.tcl $dir {fwd_max_mv 650 fwd_j3_mv 100 fwd_s2p_hold_mv 650}
set dir [test::folder mode_all_reverse]
mode_record $dir {s2p_hold 49e-6 -0.01}
test::expect mode_never_forward mode.tcl $dir {fwd_max_mv 0.0 fwd_s2p_hold_mv -10 fwd_steps_mv 0
    fwd_boot_mv 0 fwd_power_mv 0}
set dir [test::folder mode_short]
test::wrdata $dir mode.dat {time j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold guard out boot supply pin track} \
    {{0 1e-6} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}
test::expect_fail mode_short_record mode.tcl $dir

# EACH EVENT'S PEAK IN ITS OWN FIGURE, whichever kind is worst: pin steps in track (37 us) and in
# hold (25 us, after TRACK fell at 24 us and before the step at 26 us; 65 us), BOOT edges (13 us,
# 23.9 us, still the BOOT edge's window; 49 us), power-up (0.5 us; 53.5 us, down; 57.5 us, up)
foreach {name peaks want} {
    mode_steps_worst {s2n_hold 25e-6 0.31 j3 13e-6 0.18 j2 57.5e-6 0.12}
        {fwd_steps_mv 310 fwd_boot_mv 180 fwd_power_mv 120 fwd_max_mv 310}
    mode_boot_worst {j2 65e-6 0.1 s2p_hold 49e-6 0.45 j3 0.5e-6 0.2}
        {fwd_steps_mv 100 fwd_boot_mv 450 fwd_power_mv 200 fwd_max_mv 450}
    mode_power_worst {j3 37e-6 0.15 j2 23.9e-6 0.05 s2n_mid 53.5e-6 0.6}
        {fwd_steps_mv 150 fwd_boot_mv 50 fwd_power_mv 600 fwd_max_mv 600}
    mode_hold_entry {j2 24.5e-6 0.22 s2n_mid 23.5e-6 0.3 j3 61e-6 0.01}
        {fwd_steps_mv 220 fwd_boot_mv 300 fwd_power_mv 10 fwd_max_mv 300}
    mode_hold_up_step {s2n_hold 63e-6 0.27 s2p_mid 41e-6 0.2 j3 60e-6 0.25}
        {fwd_steps_mv 270 fwd_boot_mv 0 fwd_power_mv 250 fwd_max_mv 270}
} {
    set dir [test::folder $name]
    mode_record $dir $peaks
    test::expect $name mode.tcl $dir $want 0.001
}

# a record without the step up in hold, or without the pin or TRACK, fails
set dir [test::folder mode_no_hold_step_up]
mode_record $dir {j3 37e-6 0.15} {0 0 0 0} {0 0 0 0} 0
test::expect_fail mode_no_hold_step_up mode.tcl $dir
foreach column {pin track} {
    set dir [test::folder mode_no_${column}_column]
    mode_record $dir {j3 37e-6 0.15}
    set f [open [file join $dir mode.dat] r]
    set text [read $f]
    close $f
    test::write $dir mode.dat [string map [list " $column" " x$column"] $text]
    test::expect_fail mode_no_${column}_column mode.tcl $dir
}

# bumps after BOOT off at 12 us, on at 17 us, off at 44 us, on at 48 us
set dir [test::folder mode_dist_off_worst]
mode_record $dir {} {0.020 -0.005 0.002 0.001} {0.001 0.003 -0.004 0.0005}
test::expect mode_dist_off_worst mode.tcl $dir {guard_dist_mv 20 guard_dist_off_mv 20
    guard_dist_on_mv 5 out_dist_mv 4 out_dist_off_mv 4 out_dist_on_mv 3}
set dir [test::folder mode_dist_on_worst]
mode_record $dir {} {0.002 0.001 -0.003 -0.030} {0.001 0.012 0.0 0.0}
test::expect mode_dist_on_worst mode.tcl $dir {guard_dist_mv 30 guard_dist_off_mv 3
    guard_dist_on_mv 30 out_dist_mv 12 out_dist_on_mv 12 out_dist_off_mv 1}
set dir [test::folder mode_no_boot_column]
mode_record $dir {}
set f [open [file join $dir mode.dat] r]
set text [read $f]
close $f
test::write $dir mode.dat [string map {" boot " " bout "} $text]
test::expect_fail mode_no_boot_column mode.tcl $dir

# OFFSET: 33 levels from 0.1 V to 1.7 V with known offsets (pin buffer +1 mV at
# 0.1 V and -3 mV at 1.7 V, output buffer +2 mV at vdd/2); a run that fell back to the
# transient operating point, or a node off its level, fails
proc offset_record {dir {off_node ""} {off_at -1} {log ""} {steps 32} {unsettled -1}} {
    set cols [lrepeat 8 {}]
    for {set k 0} {$k <= $steps} {incr k} {
        set level [expr {0.1 + 1.6 / $steps * $k}]
        set osp [expr {$k == 0 ? 0.001 : ($k == $steps ? -0.003 : 0.0002)}]
        set oso [expr {2 * $k == $steps ? 0.002 : -0.0001}]
        set guard [expr {$level + $osp}]
        set hold $guard
        set out [expr {$hold + $oso}]
        if {$k == $off_at} {
            set $off_node [expr {[set $off_node] + 0.3}]
        }
        set row [list $level 1.8 $level $osp $oso $guard $hold $out]
        for {set i 0} {$i < 8} {incr i} {
            lset cols $i [concat [lindex $cols $i] [list [lindex $row $i]]]
        }
    }
    test::offset_record $dir $cols $unsettled
    if {$log eq ""} {
        set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    }
    if {$log ne "none"} {
        test::write $dir run.log $log
    }
}
set dir [test::folder offset_nodes_known]
offset_record $dir
test::expect offset_nodes_known offset.tcl $dir {offset_pin_mv_1 1 offset_pin_mv_3 -3 offset_out_mv_2 2
    offset_max 3 offset_sweep 3}
set dir [test::folder offset_nodes_known_16]
offset_record $dir "" -1 "" 16
test::expect offset_nodes_known_16 offset.tcl $dir {offset_pin_mv_1 1 offset_pin_mv_3 -3 offset_out_mv_2 2
    offset_max 3 offset_sweep 3}
set dir [test::folder offset_sweep_short]
offset_record $dir "" -1 "" 8
test::expect_fail offset_sweep_short offset.tcl $dir
set dir [test::folder offset_transient_op]
offset_record $dir "" -1 "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
test::expect_fail offset_transient_op offset.tcl $dir
set dir [test::folder offset_no_log]
offset_record $dir "" -1 none
test::expect_fail offset_no_log offset.tcl $dir
# a level still moving 5 us before its read (10 uV), at the first level and at the last
foreach at {0 16} {
    set dir [test::folder offset_unsettled_$at]
    offset_record $dir "" -1 "" 16 $at
    test::expect_fail offset_unsettled_$at offset.tcl $dir
}
set dir [test::folder offset_no_reads]
offset_record $dir "" -1 "" 16
file delete [file join $dir offset_read.dat]
test::expect_fail offset_no_read_file offset.tcl $dir
set dir [test::folder offset_garbled_reads]
offset_record $dir "" -1 "" 16
test::write $dir offset_read.dat "read 0 4e-5 5e-6\nread 1 x 5e-6\n"
test::expect_fail offset_garbled_read_file offset.tcl $dir
set dir [test::folder offset_read_outside]
offset_record $dir "" -1 "" 16
set f [open [file join $dir offset_read.dat] a]
puts $f "read 17 1e-3 5e-6"
close $f
test::expect_fail offset_read_after_record offset.tcl $dir
foreach node {hold guard out} at {5 20 32} {
    set dir [test::folder offset_${node}_off]
    offset_record $dir $node $at
    test::expect_fail offset_${node}_off offset.tcl $dir
}
set dir [test::folder offset_no_nodes]
offset_record $dir
set f [open [file join $dir offset.dat]]
set text [read $f]
close $f
test::write $dir offset.dat [string map {v(xdut.xcore.hold) v(hold)} $text]
test::expect_fail offset_no_hold_column offset.tcl $dir
