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

# MODE: the worst forward bias over all junctions, never below zero; GUARD and OUT
# disturbance on the BOOT edges at full supply (the power-up edges do not count)
proc mode_record {dir peaks {guard_bumps {0 0 0 0}} {out_bumps {0 0 0 0}}} {
    # power-up at 0-1 us, BOOT off 12 us, on 17 us, off 44 us, on 48 us, down at 52-53 us
    set t {0 1e-6 5e-6 11.9e-6 12e-6 12.5e-6 13e-6 16.9e-6 17e-6 17.5e-6 18e-6 30e-6
           43.9e-6 44e-6 44.5e-6 45e-6 47.9e-6 48e-6 48.5e-6 49e-6 52e-6 53e-6 65e-6}
    set n [llength $t]
    set cols [list $t]
    foreach peak $peaks {
        set column [lrepeat $n -0.3]
        lset column 11 $peak
        lappend cols $column
    }
    set supply [lrepeat $n 1.8]
    lset supply 0 0.0
    lset supply 21 0.0
    set boot {0 1.8 1.8 1.8 0 0 0 0 1.8 1.8 1.8 1.8 1.8 0 0 0 0 1.8 1.8 1.8 1.8 0 0}
    foreach bumps [list $guard_bumps $out_bumps] {
        set column [lrepeat $n 0.9]
        lset column 0 0.0
        lset column 21 0.0
        # power-up and power-down edges swing far more; they must not count
        foreach k {5 9 14 18} bump $bumps {
            lset column $k [expr {0.9 + $bump}]
        }
        lappend cols $column
    }
    lappend cols $boot $supply
    test::wrdata $dir mode.dat {time j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold guard out boot supply} $cols
}
set dir [test::folder mode_j3_worst]
mode_record $dir {0.05 0.42 -0.1 0.2 -0.3 0.1 0.0}
test::expect mode_j3_worst mode.tcl $dir {fwd_max_mv 420 fwd_j2_mv 50 fwd_s2n_hold_mv 200}
set dir [test::folder mode_s2_worst]
mode_record $dir {0.05 0.1 -0.1 0.2 -0.3 0.1 0.65}
test::expect mode_s2_worst mode.tcl $dir {fwd_max_mv 650 fwd_j3_mv 100}
set dir [test::folder mode_all_reverse]
mode_record $dir {-0.05 -0.1 -0.1 -0.2 -0.3 -0.1 -0.01}
test::expect mode_never_forward mode.tcl $dir {fwd_max_mv 0.0 fwd_s2p_hold_mv -10}
set dir [test::folder mode_short]
test::wrdata $dir mode.dat {time j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold guard out boot supply} \
    {{0 1e-6} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}
test::expect_fail mode_short_record mode.tcl $dir

# bumps after BOOT off at 12 us, on at 17 us, off at 44 us, on at 48 us
set dir [test::folder mode_dist_off_worst]
mode_record $dir {0 0 0 0 0 0 0} {0.020 -0.005 0.002 0.001} {0.001 0.003 -0.004 0.0005}
test::expect mode_dist_off_worst mode.tcl $dir {guard_dist_mv 20 guard_dist_off_mv 20
    guard_dist_on_mv 5 out_dist_mv 4 out_dist_off_mv 4 out_dist_on_mv 3}
set dir [test::folder mode_dist_on_worst]
mode_record $dir {0 0 0 0 0 0 0} {0.002 0.001 -0.003 -0.030} {0.001 0.012 0.0 0.0}
test::expect mode_dist_on_worst mode.tcl $dir {guard_dist_mv 30 guard_dist_off_mv 3
    guard_dist_on_mv 30 out_dist_mv 12 out_dist_on_mv 12 out_dist_off_mv 1}
set dir [test::folder mode_no_boot_column]
mode_record $dir {0 0 0 0 0 0 0}
set f [open [file join $dir mode.dat] r]
set text [read $f]
close $f
test::write $dir mode.dat [string map {" boot " " bout "} $text]
test::expect_fail mode_no_boot_column mode.tcl $dir
