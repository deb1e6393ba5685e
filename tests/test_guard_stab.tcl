# guard_stab.tcl (guard-speed probe) against loops with an analytic answer, as test_stab.tcl:
# T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 10 kHz, p2 = 1/(2 pi 1k Cl), from tests/cases/tian_known.spice
source [file join $test::root benches post loop.tcl]


proc gs_run_known {dir cl} {
    set here [pwd]
    cd $dir
    test::write $dir known.spice [string map [list "cl=15.9p" "cl=$cl"] \
        [test::slurp [file join $test::root tests cases tian_known.spice]]]
    set code [catch {exec ngspice -b known.spice > ngspice.log 2>@1}]
    cd $here
    return $code
}


# The probe's cases: loops (in order) in track then hold at 0.1 V, 0.3 V and vdd/2 (1.98 V supply).
# opts: slow (case number with the slower loop), latch (case whose latch is low), off {case node
# volts}, levels (the three levels), log (run.log's text or "none"), skip (a case left out)
proc gs_cases {dir dirs loops opts} {
    lassign $dirs dir_a dir_b
    set o [dict merge {slow 0 latch 0 off {0 - 0} levels {0.1 0.3 0.99} log "" skip 0} $opts]
    lassign [dict get $o off] off_case off_node off_v
    set idx ""
    set n 0
    foreach mode {track hold} {
        foreach lev [dict get $o levels] {
            foreach lp $loops {
                incr n
                if {$n == [dict get $o skip]} {
                    continue
                }
                set latch [expr {$n == [dict get $o latch] ? 0.0 : 1.98}]
                set v(pin) $lev
                set v(guard) [expr {$lev - 0.0009}]
                set v(out) [expr {$lev - 0.0008}]
                if {$n == $off_case} {
                    set v($off_node) [expr {$lev + $off_v}]
                }
                append idx "case $n $lp $mode $lev $v(pin) $v(guard) $v(out) $latch 1.98\n"
                set src [expr {$n == [dict get $o slow] ? $dir_b : $dir_a}]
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

proc gs_expect {name dir args expected} {
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $test::root benches post guard_stab.tcl] {*}$args 2>@1} output]
    if {$code} {
        test::record $name 0 "post failed: $output"
        return
    }
    foreach {figure value} $expected {
        if {![regexp -line "^$figure = (\\S+)$" $output -> got]} {
            test::record $name 0 "no figure $figure in: $output"
            return
        }
        if {abs($got - $value) > 0.01 * max(abs($value), 1e-9)} {
            test::record $name 0 "$figure = $got, expected $value"
            return
        }
    }
    test::record $name 1
}

proc gs_expect_fail {name dir args} {
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $test::root benches post guard_stab.tcl] {*}$args 2>@1} output]
    test::record $name $code "post accepted bad input and printed: $output"
}

set dir_a [test::folder guard_stab_loop_a]
set dir_b [test::folder guard_stab_loop_b]
if {[gs_run_known $dir_a 15.9p] || [gs_run_known $dir_b 47.7p]} {
    test::record guard_stab_known_loop 0 "ngspice failed on the known loop"
} else {
    set dirs [list $dir_a $dir_b]
    lassign [test::two_pole 15.9e-12] fc_a pm_a
    lassign [test::two_pole 47.7e-12] fc_b pm_b
    set loops {pin fast out}

    # the slower loop in one case, first or later: it lands in its own loop, mode and level only
    # case 1: pin, track, 0.1 V; case 14: fast, hold, 0.3 V; case 18: out, hold, vdd/2
    foreach {name slow fig level} {
        guard_stab_worst_first 1 pin_track 0.1
        guard_stab_worst_fast_hold 14 fast_hold 0.3
        guard_stab_worst_last 18 out_hold 0.99
    } {
        set dir [test::folder $name]
        gs_cases $dir $dirs $loops [list slow $slow]
        set expected [list pm_$fig $pm_b pm_${fig}_level_v $level fu_${fig}_mhz [expr {$fc_b / 1e6}] \
            pm_min $pm_b guard_dc_mv 0.9]
        foreach other {pin_track pin_hold fast_track fast_hold out_track out_hold} {
            if {$other ne $fig} {
                lappend expected pm_$other $pm_a fu_${other}_mhz [expr {$fc_a / 1e6}]
            }
        }
        gs_expect $name $dir $loops $expected
    }
    # two loops only (a candidate without a fast path)
    set dir [test::folder guard_stab_two_loops]
    gs_cases $dir $dirs {pin out} {slow 4}
    gs_expect guard_stab_two_loops $dir {pin out} [list pm_pin_track $pm_a pm_out_track $pm_b pm_min $pm_b]

    # FAILURES: a named loop with no cases, a loop not named, a case missing, a latch low,
    # GUARD or PIN off its level, other levels, a fallback log, no log, garbled, no index
    set dir [test::folder guard_stab_loop_missing]
    gs_cases $dir $dirs {pin out} {}
    gs_expect_fail guard_stab_loop_missing $dir pin fast out
    set dir [test::folder guard_stab_loop_unnamed]
    gs_cases $dir $dirs $loops {}
    gs_expect_fail guard_stab_loop_unnamed $dir pin out
    set dir [test::folder guard_stab_case_missing]
    gs_cases $dir $dirs $loops {skip 11}
    gs_expect_fail guard_stab_case_missing $dir {*}$loops
    set dir [test::folder guard_stab_latch_low]
    gs_cases $dir $dirs $loops {latch 12}
    gs_expect_fail guard_stab_latch_low $dir {*}$loops
    set dir [test::folder guard_stab_guard_off]
    gs_cases $dir $dirs $loops {off {5 guard 0.006}}
    gs_expect_fail guard_stab_guard_off $dir {*}$loops
    set dir [test::folder guard_stab_pin_off]
    gs_cases $dir $dirs $loops {off {7 pin 0.002}}
    gs_expect_fail guard_stab_pin_off $dir {*}$loops
    set dir [test::folder guard_stab_guard_near]
    gs_cases $dir $dirs $loops {off {5 guard 0.004}}
    gs_expect guard_stab_guard_near $dir $loops [list pm_min $pm_a guard_dc_mv 4.0]
    set dir [test::folder guard_stab_other_levels]
    gs_cases $dir $dirs $loops {levels {0.1 0.2 0.99}}
    gs_expect_fail guard_stab_other_levels $dir {*}$loops
    set dir [test::folder guard_stab_transient_op]
    gs_cases $dir $dirs $loops {log "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"}
    gs_expect_fail guard_stab_transient_op $dir {*}$loops
    set dir [test::folder guard_stab_no_log]
    gs_cases $dir $dirs $loops {log none}
    gs_expect_fail guard_stab_no_log $dir {*}$loops
    set dir [test::folder guard_stab_garbled]
    gs_cases $dir $dirs $loops {}
    set text [test::slurp [file join $dir stab.idx]]
    test::write $dir stab.idx [string map {"case 4 pin track 0.3 0.3" "case 4 pin track 0.3 x"} $text]
    gs_expect_fail guard_stab_garbled $dir {*}$loops
    set dir [test::folder guard_stab_no_index]
    test::write $dir run.log "Note: Dynamic gmin stepping completed\n"
    gs_expect_fail guard_stab_no_index $dir {*}$loops
    set dir [test::folder guard_stab_no_loops]
    gs_cases $dir $dirs $loops {}
    gs_expect_fail guard_stab_no_loops_named $dir
}
