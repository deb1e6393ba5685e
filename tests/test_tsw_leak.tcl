# test slots: 2
# tsw_leak.tcl: hold-node leakage of the T-switch from its DC points

proc leak_points {dir rows} {
    set text ""
    foreach row $rows {
        append text "point [join $row { }]\n"
    }
    test::write $dir tsw_leak.dat $text
}

# five levels up then down, the offset of either sign; currents in A, MID at the level
proc leak_rows {currents} {
    set rows {}
    foreach level {0.1 0.9 1.7 0.9 0.1} {
        foreach sign {1 -1} {
            set current [lindex $currents [llength $rows]]
            lappend rows [list $level $sign $current $level]
        }
    }
    return $rows
}

set base {-1e-12 1e-12 -0.5e-12 0.5e-12 -0.4e-12 0.4e-12 -0.5e-12 0.5e-12 -1e-12 1e-12}

# KNOWN ANSWER: the worst is a negative current, early
set dir [test::folder tsw_leak_early]
leak_points $dir [leak_rows [lreplace $base 2 2 -4.2e-12]]
test::expect tsw_leak_worst_negative_early tsw_leak.tcl $dir {leak_max_pa 4.2 leak_pa_3 -4.2 leak_pa_1 -1.0}

# the same worst late and positive, with a smaller negative one early
set dir [test::folder tsw_leak_late]
leak_points $dir [leak_rows [lreplace [lreplace $base 9 9 3.1e-12] 0 0 -2.5e-12]]
test::expect tsw_leak_worst_positive_late tsw_leak.tcl $dir {leak_max_pa 3.1 leak_pa_10 3.1 leak_pa_1 -2.5}

# BAD INPUT
set dir [test::folder tsw_leak_missing]
test::expect_fail tsw_leak_missing_file tsw_leak.tcl $dir

set dir [test::folder tsw_leak_short]
leak_points $dir [lrange [leak_rows $base] 0 8]
test::expect_fail tsw_leak_too_few_points tsw_leak.tcl $dir

set dir [test::folder tsw_leak_garbled]
set rows [leak_rows $base]
leak_points $dir [lreplace $rows 4 4 {0.9 1 nan 0.9}]
test::expect_fail tsw_leak_not_a_number tsw_leak.tcl $dir

set dir [test::folder tsw_leak_mid]
leak_points $dir [lreplace $rows 6 6 {1.7 1 1e-12 0.2}]
test::expect_fail tsw_leak_hold_not_bootstrapped tsw_leak.tcl $dir

# KNOWN CURRENT through the drawn block: a conductance g from HOLD to VSS adds g*V at each level
if {[catch {
    set g 1e-11
    # the plain run and the one with g, side by side
    lassign [test::signoff_side_by_side [list \
        [list signoff/alano_tsw.toml tsw_leak [test::folder known_tsw_0]] \
        [list signoff/alano_tsw.toml tsw_leak [test::folder known_tsw_g] --at gknown=$g]]] base_run known_run
    lassign $base_run base_figures output
    lassign $known_run known_figures output_g
    if {[dict size $base_figures] == 0 || [dict size $known_figures] == 0} {
        error "signoff sim tsw_leak gave no figures: [string range $output$output_g 0 2000]"
    }
    set bad {}
    set k 0
    foreach level {0.1 0.9 1.7 0.9 0.1} {
        foreach sign {1 -1} {
            incr k
            set delta [expr {[dict get $known_figures leak_pa_$k] - [dict get $base_figures leak_pa_$k]}]
            set expect [expr {1e12 * $g * $level}]
            if {abs($delta - $expect) > 0.05 * $expect} {
                lappend bad "point $k: moved $delta pA, expected $expect"
            }
        }
    }
    test::record known_tsw_leak_current [expr {[llength $bad] == 0}] [join $bad "; "]
} message]} {
    test::record known_tsw_leak_current 0 $message
}
