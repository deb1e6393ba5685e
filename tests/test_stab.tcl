# loop.tcl and stab.tcl against a loop with an analytic answer:
# T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 1/(2 pi 1k Cl)
source [file join $test::root benches post loop.tcl]


proc run_known {dir cl} {
    set here [pwd]
    cd $dir
    set text [string map [list "cl=15.9p" "cl=$cl"] [test::slurp [file join $test::root tests cases tian_known.spice]]]
    test::write $dir known.spice $text
    set code [catch {exec ngspice -b known.spice > ngspice.log 2>@1}]
    cd $here
    return $code
}

proc test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc analytic {cl} {
    set pi [expr {acos(-1)}]
    set p1 [expr {1 / (2 * $pi * 1e6 * 15.9e-12)}]
    set p2 [expr {1 / (2 * $pi * 1e3 * $cl)}]
    set lo 1e3
    set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {1000 / hypot(1, $f / $p1) / hypot(1, $f / $p2) > 1} {
            set lo $f
        } else {
            set hi $f
        }
    }
    return [list $f [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]]
}

set dir_a [test::folder stab_loop_a]
set dir_b [test::folder stab_loop_b]
if {[run_known $dir_a 15.9p] || [run_known $dir_b 47.7p]} {
    test::record stab_known_loop 0 "ngspice failed on the known loop"
} else {
    set run1 [loop::read_run [file join $dir_a run1.dat]]
    set run2 [loop::read_run [file join $dir_a run2.dat]]
    lassign [loop::margins [loop::tian $run1 $run2]] fc pm gain
    lassign [analytic 15.9e-12] fc_ref pm_ref
    test::record stab_known_pm [expr {abs($pm - $pm_ref) < 0.5}] "pm $pm, expected $pm_ref"
    test::record stab_known_fc [expr {abs($fc / $fc_ref - 1) < 0.01}] "fc $fc, expected $fc_ref"
    test::record stab_known_gain [expr {abs($gain - 60.0) < 0.05}] "gain $gain dB, expected 60"
    test::record stab_runs_swapped [catch {loop::margins [loop::tian $run2 $run1]}] \
        "swapped runs gave a margin"

    # eighteen cases (track, bootstrapped hold, rails-tied hold), one with the slower load:
    # the worst is picked whatever its place, and lands in its own mode
    lassign [analytic 47.7e-12] fc_b pm_b
    proc stab_cases {dir slow_case dir_a dir_b {bad_latch 0}} {
        set idx ""
        set n 0
        foreach {trk boot} {1.8 1.8 0 1.8 0 0} {
            foreach lev {0.1 0.9 1.7} {
                foreach buffer {pin out} {
                    incr n
                    set latch [expr {$n == $bad_latch ? 1.8 - $boot : $boot}]
                    append idx "case $n $buffer $trk $lev $boot $latch\n"
                    set src [expr {$n == $slow_case ? $dir_b : $dir_a}]
                    file copy [file join $src run1.dat] [file join $dir stab_v_$n]
                    file copy [file join $src run2.dat] [file join $dir stab_i_$n]
                }
            }
        }
        test::write $dir stab.idx $idx
    }
    foreach slow_case {1 9 15} name {stab_worst_first stab_worst_later stab_worst_rails_tied} \
            slow {pm_pin_track pm_pin_hold pm_pin_hold_ref} {
        set dir [test::folder $name]
        stab_cases $dir $slow_case $dir_a $dir_b
        set expected [list $slow $pm_b pm_out_track $pm_ref pm_out_hold $pm_ref gain_mid_db 60.0]
        foreach other {pm_pin_track pm_pin_hold pm_pin_hold_ref} {
            if {$other ne $slow} {
                lappend expected $other $pm_ref
            }
        }
        test::expect $name stab.tcl $dir $expected 0.01
    }

    # a bootstrapped hold case whose latch sits low, and a rails-tied one whose latch sits high
    foreach bad {7 14} name {stab_boot_hold_latch_low stab_ref_hold_latch_high} {
        set dir [test::folder $name]
        stab_cases $dir 0 $dir_a $dir_b $bad
        test::expect_fail $name stab.tcl $dir
    }

    set dir [test::folder stab_missing_case]
    test::write $dir stab.idx "case 1 pin 1.8 0.1 1.8 1.8\n"
    test::expect_fail stab_too_few_cases stab.tcl $dir
}

# A loop whose phase turns by a whole 360 deg below crossover (two all-pass sections at 100 Hz,
# either way round): the margin is that of the same loop without them, not 360 deg more or less.
proc turned_loop {dir} {
    set pi [expr {acos(-1)}]
    set tf {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {pow(10, $k / 20.0)}]
        # 1000 / ((1 + jf/1e4)(1 + jf/1e7)) times ((1 - jf/100)/(1 + jf/100))^2, or its mirror
        set phase [expr {-atan($f / 1e4) - atan($f / 1e7) + $dir * 4 * atan($f / 100.0)}]
        set mag [expr {1000 / hypot(1, $f / 1e4) / hypot(1, $f / 1e7)}]
        lappend tf [list $f [list [expr {$mag * cos($phase)}] [expr {$mag * sin($phase)}]]]
    }
    return $tf
}
set lo 1e3
set hi 1e9
for {set i 0} {$i < 200} {incr i} {
    set fc_turn [expr {sqrt($lo * $hi)}]
    if {1000 / hypot(1, $fc_turn / 1e4) / hypot(1, $fc_turn / 1e7) > 1} {
        set lo $fc_turn
    } else {
        set hi $fc_turn
    }
}
set pm_turn [expr {180 - (atan($fc_turn / 1e4) + atan($fc_turn / 1e7)) * 180 / acos(-1)}]
foreach dir {1 -1} name {stab_turn_up stab_turn_down} {
    lassign [loop::margins [turned_loop $dir]] fc pm gain
    test::record $name [expr {abs($pm - $pm_turn) < 0.5 && abs($fc / $fc_turn - 1) < 0.02}] \
        "pm $pm at $fc Hz, expected $pm_turn at $fc_turn Hz"
}
