# test slots: 2
# Known-answer case of the pin bench on the whole channel, tt at 125 C: a conductance g from
# PIN to VSS adds g*V at each level, a different current at each level, so the per-level
# figures must move by exactly that. The plain run and the one with g go side by side.

set g 1e-11
set levels {0.1 0.9 1.7 0.9 0.1}

if {[catch {
    lassign [test::known_pair signoff/alano.toml pin known_pin $g] base known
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
