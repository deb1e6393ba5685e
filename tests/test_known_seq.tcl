# test slots: 2
# Known-answer case of the seq bench on the whole channel, tt at 125 C: a conductance g from
# HOLD to VSS moves both passes' hold leakage by -g*V at mid-supply. The plain run and the one
# with g go side by side.

set g 1e-11

if {[catch {
    lassign [test::known_pair signoff/alano.toml seq known_seq $g] base known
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
