# Known-answer cases of the leakage benches on the whole channel, tt at 125 C:
# a conductance g from PIN (or HOLD) to VSS adds g*V at each level, a different
# current at each level, so the per-level figures must move by exactly that.

proc signoff_figures {bench out args} {
    lassign [test::signoff_figures signoff/alano.toml $bench $out {*}$args] figures output
    if {[dict size $figures] == 0} {
        error "signoff sim $bench gave no figures: [string range $output 0 2000]"
    }
    return $figures
}

set g 1e-11
set levels {0.1 0.9 1.7 0.9 0.1}

# PIN
if {[catch {
    set base [signoff_figures pin build/tests/known_pin_0]
    set known [signoff_figures pin build/tests/known_pin_g --at gknown=$g]
    set bad {}
    foreach k {1 2 3 4 5} level $levels {
        foreach mode {boot ref} {
            set delta [expr {[dict get $known i_${mode}_pa_$k] - [dict get $base i_${mode}_pa_$k]}]
            set expect [expr {1e12 * $g * $level}]
            if {abs($delta - $expect) > 0.1 * $expect} {
                lappend bad "$mode level $k: moved $delta pA, expected $expect"
            }
        }
    }
    test::record known_pin_current [expr {[llength $bad] == 0}] [join $bad "; "]
} message]} {
    test::record known_pin_current 0 $message
}

# DROOP: the hold node loses g*V more, so the droop moves by -g*V/C
if {[catch {
    set base [signoff_figures droop build/tests/known_droop_0]
    set known [signoff_figures droop build/tests/known_droop_g --at gknown=$g]
    set bad {}
    foreach k {1 2 3 4 5} level $levels {
        set c [expr {1e-12 * [dict get $base c_hold_pf_$k]}]
        set delta [expr {[dict get $known droop_mvms_$k] - [dict get $base droop_mvms_$k]}]
        set expect [expr {-$g * $level / $c}]
        if {abs($delta - $expect) > 0.1 * abs($expect)} {
            lappend bad "level $k: moved $delta mV/ms, expected $expect"
        }
    }
    test::record known_droop_current [expr {[llength $bad] == 0}] [join $bad "; "]
} message]} {
    test::record known_droop_current 0 $message
}

# SEQ: both passes' hold leakage moves by -g*V at mid-supply
if {[catch {
    set base [signoff_figures seq build/tests/known_seq_0]
    set known [signoff_figures seq build/tests/known_seq_g --at gknown=$g]
    set bad {}
    foreach figure {leak_on_pa leak_off_pa} {
        set delta [expr {[dict get $known $figure] - [dict get $base $figure]}]
        set expect [expr {-1e12 * $g * 0.9}]
        if {abs($delta - $expect) > 0.1 * abs($expect)} {
            lappend bad "$figure moved $delta pA, expected $expect"
        }
    }
    test::record known_seq_current [expr {[llength $bad] == 0}] [join $bad "; "]
} message]} {
    test::record known_seq_current 0 $message
}
