# test slots: 2
# Known-answer case of the droop bench on the whole channel, tt at 125 C: a conductance g from
# HOLD to VSS makes the hold node lose g*V more at each level, so the droop moves by -g*V/C.
# The plain run and the one with g go side by side.

set g 1e-11
set levels {0.1 0.9 1.7 0.9 0.1}

if {[catch {
    lassign [test::known_pair signoff/alano.toml droop known_droop $g] base known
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
