# buf_step.tcl on follower records with known excursions

# A record of the bench's input (steps at 2 and 6 us, ramp at 10 us) and an output that
# follows it 50 ns late with a bump of the given height (V, signed) 200 ns after each event.
proc buf_step_record {dir up down ramp {events {up down ramp}}} {
    set vdd 1.8
    set t {}
    set src {}
    set out {}
    for {set i 0} {$i <= 1400} {incr i} {
        set x [expr {$i * 10e-9}]
        lappend t $x
        lappend src [buf_step_input $x $vdd $events]
        set y [buf_step_input [expr {max($x - 50e-9, 0.0)}] $vdd $events]
        foreach {event start height} [list up 2e-6 $up down 6e-6 $down ramp 10e-6 $ramp] {
            if {$event in $events && abs($x - $start - 200e-9) < 1e-12} {
                set y [expr {$y + $height}]
            }
        }
        lappend out $y
    }
    set vdds [lrepeat [llength $t] $vdd]
    test::wrdata $dir buf_step.dat {time v(vdd) v(src) v(out)} [list $t $vdds $src $out]
}

proc buf_step_input {x vdd events} {
    set low 0.1
    set high [expr {$vdd - 0.1}]
    set v $low
    if {"up" in $events && $x >= 2e-6} {
        set v [expr {$x < 2.002e-6 ? $low + ($high - $low) * ($x - 2e-6) / 2e-9 : $high}]
    }
    if {"down" in $events && $x >= 6e-6} {
        set v [expr {$x < 6.002e-6 ? $high - ($high - $low) * ($x - 6e-6) / 2e-9 : $low}]
    }
    if {"ramp" in $events && $x >= 10e-6} {
        set v [expr {$x < 10.1e-6 ? $low + ($vdd / 2 - $low) * ($x - 10e-6) / 100e-9 : $vdd / 2}]
    }
    return $v
}

# known answers, the worst in each case in turn
set dir [test::folder buf_step_up_worst]
buf_step_record $dir 0.040 -0.015 0.025
test::expect buf_step_up_worst buf_step.tcl $dir \
    {excursion_up_mv 40 excursion_down_mv 15 excursion_ramp_mv 25 excursion_mv 40 final_ramp_v 0.9}
set dir [test::folder buf_step_down_worst]
buf_step_record $dir 0.010 -0.030 0.020
test::expect buf_step_down_worst buf_step.tcl $dir {excursion_up_mv 10 excursion_down_mv 30 excursion_mv 30}
set dir [test::folder buf_step_ramp_worst]
buf_step_record $dir 0.020 -0.005 0.060
test::expect buf_step_ramp_worst buf_step.tcl $dir {excursion_down_mv 5 excursion_ramp_mv 60 excursion_mv 60}

# a bump the wrong way is no excursion past the final value
set dir [test::folder buf_step_wrong_sign]
buf_step_record $dir -0.040 0.030 -0.020
test::expect buf_step_wrong_sign buf_step.tcl $dir \
    {excursion_up_mv 0 excursion_down_mv 0 excursion_ramp_mv 0 excursion_mv 0}

# missing and garbled records fail
set dir [test::folder buf_step_missing]
test::expect_fail buf_step_missing buf_step.tcl $dir
set dir [test::folder buf_step_no_ramp]
buf_step_record $dir 0.040 -0.015 0.025 {up down}
test::expect_fail buf_step_no_ramp buf_step.tcl $dir
set dir [test::folder buf_step_garbled]
test::write $dir buf_step.dat "time v(vdd) v(src) v(out)\n0 1.8 0.1 0.1\n1e-9 1.8 nan 0.1\n2e-9 1.8 0.1\n"
test::expect_fail buf_step_garbled buf_step.tcl $dir
set dir [test::folder buf_step_no_output]
test::write $dir buf_step.dat "time v(vdd) v(src)\n0 1.8 0.1\n1e-9 1.8 0.1\n2e-9 1.8 0.1\n"
test::expect_fail buf_step_no_output buf_step.tcl $dir

# an output stuck at 0.1 V through the step up reads its shortfall, not zero
set dir [test::folder buf_step_stuck]
buf_step_record $dir 0 0 0
set f [open [file join $dir buf_step.dat]]
set lines [split [string trim [read $f]] \n]
close $f
set text "[lindex $lines 0]\n"
foreach line [lrange $lines 1 end] {
    lassign $line x v s o
    if {$x >= 2e-6 && $x < 6e-6} {
        set o 0.1
    }
    append text "$x $v $s $o\n"
}
test::write $dir buf_step.dat $text
test::expect buf_step_stuck_up buf_step.tcl $dir {excursion_up_mv 1600 excursion_mv 1600} 0.05

# SLEW: an output that leaves 0.1 V (or vdd-0.1 V) 50 ns after each full-scale edge at a known
# rate and stops at the far level; the ramp into vdd/2 follows its input 50 ns late.
proc buf_step_slew_record {dir up_vus down_vus {vdd 1.8}} {
    set low 0.1
    set high [expr {$vdd - 0.1}]
    set t {}
    set src {}
    set out {}
    for {set i 0} {$i <= 1400} {incr i} {
        set x [expr {$i * 10e-9}]
        lappend t $x
        lappend src [buf_step_input $x $vdd {up down ramp}]
        if {$x < 2.05e-6} {
            set y $low
        } elseif {$x < 6.05e-6} {
            set y [expr {min($high, $low + $up_vus * 1e6 * ($x - 2.05e-6))}]
        } elseif {$x < 10.05e-6} {
            set y [expr {max($low, $high - $down_vus * 1e6 * ($x - 6.05e-6))}]
        } else {
            set y [buf_step_input [expr {$x - 50e-9}] $vdd {up down ramp}]
        }
        lappend out $y
    }
    set vdds [lrepeat [llength $t] $vdd]
    test::wrdata $dir buf_step.dat {time v(vdd) v(src) v(out)} [list $t $vdds $src $out]
}

# known rates, either edge the faster; a slope read off by a factor of 2 or from the other
# edge fails the 1% tolerance
set dir [test::folder buf_step_slew_up_faster]
buf_step_slew_record $dir 20 8
test::expect buf_step_slew_up_faster buf_step.tcl $dir {slew_up_vus 20 slew_down_vus 8}
set dir [test::folder buf_step_slew_down_faster]
buf_step_slew_record $dir 6 15
test::expect buf_step_slew_down_faster buf_step.tcl $dir {slew_up_vus 6 slew_down_vus 15}

# an output that never reaches 80% of the step up has no slew figure: the run fails
set dir [test::folder buf_step_slew_short]
buf_step_slew_record $dir 20 8
set f [open [file join $dir buf_step.dat]]
set lines [split [string trim [read $f]] \n]
close $f
set text "[lindex $lines 0]\n"
foreach line [lrange $lines 1 end] {
    lassign $line x v s o
    if {$x >= 2e-6 && $x < 6.05e-6} {
        set o [expr {min($o, 1.0)}]
    }
    append text "$x $v $s $o\n"
}
test::write $dir buf_step.dat $text
test::expect_fail buf_step_slew_short buf_step.tcl $dir
