# pin.tcl, droop.tcl and offset.tcl on tables with known answers

# PIN: ratio per level |i_ref| / |i_boot| from the transient and from the operating points;
# the worst is the smallest of both, in either order.
# dcpairs: level boot ref per DC level (three, rising); tranpairs: boot ref per level in the
# transient, whose levels are the DC levels up then down unless given.
proc pin_files {dir dcpairs tranpairs {levels_tran ""} {boot_on 10.5e-6}} {
    set text ""
    foreach {level boot ref} $dcpairs {
        append text "point $level 1 $boot\npoint $level 0 $ref\n"
    }
    test::write $dir pin.dat $text
    if {$levels_tran eq ""} {
        foreach {level boot ref} $dcpairs {
            lappend levels_tran $level
        }
        set levels_tran [concat $levels_tran [lrange [lreverse $levels_tran] 1 end]]
    }
    set t {0}
    set src [list [lindex $levels_tran 0]]
    set bt {0}
    set ip {0}
    set s 0.0
    foreach level $levels_tran {ib ir} $tranpairs {
        # as in the deck: a level every 15.5 us, BOOT on from 1 us for boot_on (10.5 us), and the
        # bootstrapped current settles 7.9 us after BOOT rises (three times its value before)
        set early [expr {3 * $ib}]
        set off [expr {1e-6 + $boot_on}]
        foreach {dt b i} [list 0.02e-6 0 $ir 1e-6 0 $ir 1.002e-6 1.8 $early 8.5e-6 1.8 $early 8.9e-6 1.8 $ib \
                              $off 1.8 $ib [expr {$off + 0.002e-6}] 0 $ir 15.49e-6 0 $ir] {
            lappend t [expr {$s + $dt}]
            lappend src $level
            lappend bt $b
            lappend ip $i
        }
        set s [expr {$s + 15.5e-6}]
    }
    test::wrdata $dir pin_tran.dat {time v(src) v(boot) ipin} [list $t $src $bt $ip]
}

set dcp {0.1 1e-12 -20e-12 0.9 -2e-12 30e-12 1.7 4e-12 -24e-12}
set dir [test::folder pin_known]
pin_files $dir $dcp {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12}
test::expect pin_worst_high_level pin.tcl $dir {ratio_min 6.0 ratio_1 20.0 i_boot_pa_2 -2.0 i_ref_pa_3 -24.0 tran_dev_pa 0.0}

set dir [test::folder pin_known_down]
pin_files $dir $dcp {1e-12 -20e-12 -2e-12 30e-12 1e-12 -24e-12 -2e-12 30e-12 5e-12 -10e-12}
test::expect pin_worst_after_step_down pin.tcl $dir {ratio_min 2.0 ratio_5 2.0 ratio_3 24.0 dc_ratio_5 20.0 tran_dev_pa 4.0}

set dir [test::folder pin_dc_worse]
pin_files $dir {0.1 1e-12 -20e-12 0.9 -2e-12 30e-12 1.7 8e-12 -24e-12} \
    {1e-12 -20e-12 -2e-12 30e-12 1e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12}
test::expect pin_worst_from_dc pin.tcl $dir {ratio_min 3.0 ratio_3 24.0 dc_ratio_3 3.0 tran_dev_pa 7.0}

# a bootstrapped part shorter than its reading window (BOOT on for 9.5 us) fails
set dir [test::folder pin_boot_short]
pin_files $dir $dcp {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12} "" 9.5e-6
test::expect_fail pin_boot_too_short pin.tcl $dir

set dir [test::folder pin_unpaired]
test::write $dir pin.dat "point 0.1 1 1e-12\npoint 0.1 1 2e-12\n"
test::expect_fail pin_unpaired_points pin.tcl $dir

set dir [test::folder pin_no_transient]
pin_files $dir $dcp {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12}
file delete [file join $dir pin_tran.dat]
test::expect_fail pin_missing_transient pin.tcl $dir

# DC points: a level missing, the five-level list of the former deck, levels that fall
set dir [test::folder pin_dc_level_missing]
pin_files $dir {0.1 1e-12 -20e-12 0.9 -2e-12 30e-12} {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12} {0.1 0.9 1.7 0.9 0.1}
test::expect_fail pin_dc_level_missing pin.tcl $dir
set dir [test::folder pin_dc_five_levels]
pin_files $dir {0.1 1e-12 -20e-12 0.9 -2e-12 30e-12 1.7 4e-12 -24e-12 0.9 -2e-12 30e-12 0.1 1e-12 -20e-12} \
    {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12} {0.1 0.9 1.7 0.9 0.1}
test::expect_fail pin_dc_five_levels pin.tcl $dir
set dir [test::folder pin_dc_falling]
pin_files $dir {1.7 4e-12 -24e-12 0.9 -2e-12 30e-12 0.1 1e-12 -20e-12} {4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12}
test::expect_fail pin_dc_levels_fall pin.tcl $dir
# a DC level that no transient level reaches
set dir [test::folder pin_dc_unused]
pin_files $dir {0.1 1e-12 -20e-12 0.9 -2e-12 30e-12 1.6 4e-12 -24e-12} {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12} {0.1 0.9 0.9 0.9 0.1}
test::expect_fail pin_dc_level_unused pin.tcl $dir

set dir [test::folder pin_levels_differ]
pin_files $dir $dcp {1e-12 -20e-12 -2e-12 30e-12 4e-12 -24e-12 -2e-12 30e-12 1e-12 -20e-12} {0.1 0.9 1.7 0.9 0.2}
test::expect_fail pin_transient_level_mismatch pin.tcl $dir

# DROOP: leakage (= -supplied current) over capacitance, read late in each 15 us hold,
# signed; the worst by magnitude. Each hold k has a supplied current and a capacitance.
proc droop_record {dir holds {off_level 0}} {
    set t {0}
    set src {0.1}
    set track {1.8}
    set hold {0.1}
    set isup {0}
    set now 0.0
    foreach {level isupply c} $holds {
        set t0 [expr {$now + 1e-6}]
        set ramp [expr {$isupply + $c * 1000.0}]
        set vh [expr {$level + $off_level}]
        # the supplied current settles 9.5 us into the hold (1 nA before), ahead of the windows
        foreach {dt tr vi} [list 0.02e-6 1.8 1e-9 1e-6 1.8 1e-9 1.002e-6 0 1e-9 10.5e-6 0 1e-9 10.9e-6 0 $isupply \
                                13.2e-6 0 $isupply 14.3e-6 0 $ramp 15.998e-6 0 $ramp 16e-6 1.8 1e-9] {
            lappend t [expr {$now + $dt}]
            lappend src $level
            lappend track $tr
            lappend hold $vh
            lappend isup $vi
        }
        set now [expr {$now + 16e-6}]
    }
    test::wrdata $dir droop.dat {time v(src) v(track) v(xdut.xcore.hold) isupply} [list $t $src $track $hold $isup]
}

set dir [test::folder droop_known]
droop_record $dir {0.1 2e-12 5e-12 0.9 -1e-12 5e-12 1.7 -6e-12 4e-12 0.9 -1e-12 5e-12 0.1 2e-12 5e-12}
test::expect droop_worst_high droop.tcl $dir {droop_max 1.5 droop_mvms_1 -0.4 leak_pa_3 6.0 droop_mvms_3 1.5 c_hold_pf_1 5.0 c_hold_pf_3 4.0}

set dir [test::folder droop_known_last]
droop_record $dir {0.1 2e-12 5e-12 0.9 -1e-12 5e-12 1.7 -1e-12 4e-12 0.9 -1e-12 5e-12 0.1 10e-12 5e-12}
test::expect droop_worst_last droop.tcl $dir {droop_max 2.0 droop_mvms_5 -2.0}

set dir [test::folder droop_not_forced]
droop_record $dir {0.1 2e-12 5e-12 0.9 -1e-12 5e-12 1.7 -1e-12 4e-12 0.9 -1e-12 5e-12 0.1 10e-12 5e-12} 0.01
test::expect_fail droop_hold_off_level droop.tcl $dir

set dir [test::folder droop_short]
droop_record $dir {0.1 2e-12 5e-12 0.9 -1e-12 5e-12}
test::expect_fail droop_too_few_levels droop.tcl $dir

# OFFSET: worst of both buffers at 0.1 V, vdd/2 and vdd-0.1 V, and over the sweep
proc offset_sweep {dir levels peaks {vdd 1.8}} {
    set v {}
    set a {}
    set b {}
    set n [expr {int(round(($vdd - 0.2) / 0.01))}]
    for {set i 0} {$i <= $n} {incr i} {
        set p [expr {0.1 + 0.01 * $i}]
        lappend v $p
        set x 0.0001
        set y -0.0001
        foreach {level pb ob} $levels {
            if {abs($p - $level) < 1e-9} {
                set x $pb
                set y $ob
            }
        }
        foreach {at pa po} $peaks {
            if {abs($p - $at) < 1e-9} {
                set x $pa
                set y $po
            }
        }
        lappend a $x
        lappend b $y
    }
    set vd [lrepeat [llength $v] $vdd]
    # GUARD one offset from the pin, HOLD on it (track), OUT one offset from HOLD
    set g [lmap p $v x $a {expr {$p + $x}}]
    set o [lmap h $g y $b {expr {$h + $y}}]
    test::offset_record $dir [list $v $vd $v $a $b $g $g $o]
    test::write $dir run.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
}

set dir [test::folder offset_known]
offset_sweep $dir {0.1 0.001 -0.002 0.9 0.0005 0.0003 1.7 -0.0035 0.001} {1.3 0.004 -0.006}
test::expect offset_worst_pin_buffer offset.tcl $dir {offset_max 3.5 offset_out_mv_1 -2.0 offset_pin_mv_2 0.5 offset_sweep 6.0}

set dir [test::folder offset_known_out]
offset_sweep $dir {0.1 0.001 -0.0042 0.9 0.0005 0.0003 1.7 -0.0015 0.001} {0.5 -0.007 0.001}
test::expect offset_worst_out_buffer offset.tcl $dir {offset_max 4.2 offset_sweep 7.0}

set dir [test::folder offset_slow_cold_levels]
offset_sweep $dir {0.1 0.001 0.0 0.81 -0.002 0.0 1.52 0.0 0.0025} {} 1.62
test::expect offset_levels_follow_vdd offset.tcl $dir {offset_pin_mv_2 -2.0 offset_out_mv_3 2.5 offset_max 2.5}

set dir [test::folder offset_short]
test::offset_record $dir {{0.1 0.2} {1.8 1.8} {0.1 0.2} {0 0} {0 0} {0.1 0.2} {0.1 0.2} {0.1 0.2}}
test::write $dir run.log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
test::expect_fail offset_short_sweep offset.tcl $dir

set dir [test::folder offset_missing]
test::expect_fail offset_missing_file offset.tcl $dir
