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



set dir_a [test::folder stab_loop_a]
set dir_b [test::folder stab_loop_b]
if {[run_known $dir_a 15.9p] || [run_known $dir_b 47.7p]} {
    test::record stab_known_loop 0 "ngspice failed on the known loop"
} else {
    set run1 [loop::read_run [file join $dir_a run1.dat]]
    set run2 [loop::read_run [file join $dir_a run2.dat]]
    lassign [loop::margins [loop::tian $run1 $run2]] fc pm gain
    lassign [test::two_pole 15.9e-12] fc_ref pm_ref
    test::record stab_known_pm [expr {abs($pm - $pm_ref) < 0.5}] "pm $pm, expected $pm_ref"
    test::record stab_known_fc [expr {abs($fc / $fc_ref - 1) < 0.01}] "fc $fc, expected $fc_ref"
    test::record stab_known_gain [expr {abs($gain - 60.0) < 0.05}] "gain $gain dB, expected 60"
    test::record stab_runs_swapped [catch {loop::margins [loop::tian $run2 $run1]}] \
        "swapped runs gave a margin"

    # forty-two cases (track, bootstrapped hold, rails-tied hold; seven levels; two buffers),
    # one with the slower load: the worst is picked whatever its place, and lands in its own mode
    lassign [test::two_pole 47.7e-12] fc_b pm_b
    # a third loop with 50 dB of gain (R1 of 316 kOhm) for the gain figures
    set dir_c [test::folder stab_loop_c]
    set here [pwd]
    cd $dir_c
    test::write $dir_c known.spice [string map {"R1 n1 0 1meg" "R1 n1 0 316.23k"} \
        [test::slurp [file join $test::root tests cases tian_known.spice]]]
    set code_c [catch {exec ngspice -b known.spice > ngspice.log 2>@1}]
    cd $here
    if {$code_c} {
        test::record stab_known_loop_c 0 "ngspice failed on the 50 dB loop"
    }

    # case numbers: mode (track, hold, rails-tied) outermost, then level, then buffer (pin, out)
    proc stab_case_number {mode level buffer} {
        return [expr {14 * $mode + 2 * $level + ($buffer eq "out" ? 2 : 1)}]
    }
    # opts: slow (case with the slower load), low (case with the 50 dB loop), latch (case whose
    # latch disagrees), off {case node volts} (a node off its level), log (run.log's text, or
    # "none" for no log)
    proc stab_cases {dir dirs opts} {
        lassign $dirs dir_a dir_b dir_c
        set o [dict merge {slow 0 low 0 latch 0 off {0 - 0} log ""} $opts]
        lassign [dict get $o off] off_case off_node off_v
        set idx ""
        set n 0
        foreach {trk boot} {1.8 1.8 0 1.8 0 0} {
            foreach lev {0.1 0.3666667 0.6333333 0.9 1.166667 1.433333 1.7} {
                foreach buffer {pin out} {
                    incr n
                    set latch [expr {$n == [dict get $o latch] ? 1.8 - $boot : $boot}]
                    set v(hold) $lev
                    set v(guard) [expr {$lev + 0.0012}]
                    set v(out) [expr {$lev - 0.0008}]
                    if {$n == $off_case} {
                        set v($off_node) [expr {$lev + $off_v}]
                    }
                    append idx "case $n $buffer $trk $lev $boot $latch $v(hold) $v(guard) $v(out)\n"
                    set src $dir_a
                    if {$n == [dict get $o slow]} {
                        set src $dir_b
                    } elseif {$n == [dict get $o low]} {
                        set src $dir_c
                    }
                    file copy [file join $src run1.dat] [file join $dir stab_v_$n]
                    file copy [file join $src run2.dat] [file join $dir stab_i_$n]
                }
            }
        }
        test::write $dir stab.idx $idx
        set log [dict get $o log]
        if {$log eq ""} {
            set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        }
        if {$log ne "none"} {
            test::write $dir run.log $log
        }
    }
    set dirs [list $dir_a $dir_b $dir_c]

    foreach slow_case [list [stab_case_number 0 0 pin] [stab_case_number 1 4 pin] [stab_case_number 2 6 pin]] \
            name {stab_worst_first stab_worst_later stab_worst_rails_tied} \
            slow {pm_pin_track pm_pin_hold pm_pin_hold_ref} {
        set dir [test::folder $name]
        stab_cases $dir $dirs [list slow $slow_case]
        set expected [list $slow $pm_b pm_out_track $pm_ref pm_out_hold $pm_ref gain_mid_db 60.0 \
            gain_ends_db 60.0]
        foreach other {pm_pin_track pm_pin_hold pm_pin_hold_ref} {
            if {$other ne $slow} {
                lappend expected $other $pm_ref
            }
        }
        test::expect $name stab.tcl $dir $expected 0.01
    }

    # GAIN AT THE ENDS AND AT vdd/2: the 50 dB loop lands in the figure of its level and mode
    # only; the rails-tied hold and the inner levels count in neither
    foreach {name mode level buffer want} {
        stab_gain_low_track   0 0 pin {gain_ends_db 50 gain_ends_pin_db 50 gain_ends_out_db 60 gain_mid_db 60}
        stab_gain_high_hold   1 6 out {gain_ends_db 50 gain_ends_pin_db 60 gain_ends_out_db 50 gain_mid_db 60}
        stab_gain_mid_hold    1 3 pin {gain_ends_db 60 gain_mid_db 50}
        stab_gain_inner_track 0 1 out {gain_ends_db 60 gain_mid_db 60}
        stab_gain_rails_tied  2 0 pin {gain_ends_db 60 gain_mid_db 60}
    } {
        set dir [test::folder $name]
        stab_cases $dir $dirs [list low [stab_case_number $mode $level $buffer]]
        test::expect $name stab.tcl $dir $want 0.002
    }

    # a bootstrapped hold case whose latch sits low, and a rails-tied one whose latch sits high
    foreach bad [list [stab_case_number 1 2 pin] [stab_case_number 2 5 out]] \
            name {stab_boot_hold_latch_low stab_ref_hold_latch_high} {
        set dir [test::folder $name]
        stab_cases $dir $dirs [list latch $bad]
        test::expect_fail $name stab.tcl $dir
    }

    # A RUN THAT FELL BACK to ngspice's transient operating point fails, as does one with no log
    set dir [test::folder stab_transient_op]
    stab_cases $dir $dirs [list log [join {
        "Note: Starting dynamic gmin stepping"
        "Warning: Dynamic gmin stepping failed"
        "Note: Starting true gmin stepping"
        "Warning: True gmin stepping failed"
        "Note: Starting source stepping"
        "Warning: source stepping failed"
        "Note: Transient op started"
        "Note: Transient op finished successfully"
    } \n]]
    test::expect_fail stab_transient_op stab.tcl $dir
    set dir [test::folder stab_no_log]
    stab_cases $dir $dirs {log none}
    test::expect_fail stab_no_log stab.tcl $dir

    # A NODE OFF ITS LEVEL: HOLD left where the fallback put it (L1: 0.349 V at every level), and
    # GUARD and OUT 6 mV off, each in one case; 4 mV off passes
    foreach {name case node volts} [list \
            stab_hold_off [stab_case_number 1 6 out] hold -1.351 \
            stab_guard_off [stab_case_number 0 3 pin] guard 0.006 \
            stab_out_off [stab_case_number 1 0 out] out -0.006] {
        set dir [test::folder $name]
        stab_cases $dir $dirs [list off [list $case $node $volts]]
        test::expect_fail $name stab.tcl $dir
    }
    set dir [test::folder stab_out_near]
    stab_cases $dir $dirs [list off [list [stab_case_number 1 0 out] out -0.004]]
    test::expect stab_out_near stab.tcl $dir {gain_ends_db 60}

    set dir [test::folder stab_missing_case]
    test::write $dir stab.idx "case 1 pin 1.8 0.1 1.8 1.8 0.1 0.1 0.1\n"
    test::write $dir run.log "Note: Dynamic gmin stepping completed\n"
    test::expect_fail stab_too_few_cases stab.tcl $dir
    set dir [test::folder stab_old_index]
    stab_cases $dir $dirs {}
    set f [open [file join $dir stab.idx]]
    set text [read $f]
    close $f
    regsub -all -line {^(case \S+ \S+ \S+ \S+ \S+ \S+) .*$} $text {\1} text
    test::write $dir stab.idx $text
    test::expect_fail stab_index_without_levels stab.tcl $dir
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
