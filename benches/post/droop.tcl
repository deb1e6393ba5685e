# Hold droop per held value: the hold node's net leakage over its capacitance.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] table.tcl]

wave::guard {
    set rows [table::read [file join [wave::run_dir] droop.dat] {point} 6]
    if {[llength $rows] != 5} {
        error "expected 5 held values (3 levels up then down), found [llength $rows]"
    }
    set worst ""
    set k 0
    foreach row $rows {
        incr k
        lassign $row - level vhold isupply isupply_late chold
        if {abs($vhold - $level) > 1e-3} {
            error "point $k: hold node at $vhold V, not at the level $level V"
        }
        if {$chold < 1e-13 || $chold > 1e-10} {
            error "point $k: hold capacitance $chold F is not a hold capacitor"
        }
        # the forcing source supplies what the circuit draws: the node would fall by it
        set leak [expr {-$isupply}]
        set droop [expr {$leak / $chold}]
        wave::figure leak_pa_$k [expr {1e12 * $leak}]
        # the two halves of the reading window: a settled hold gives the same current in both
        wave::figure leak_drift_pa_$k [expr {2e12 * abs($isupply_late - $isupply)}]
        wave::figure droop_mvms_$k $droop
        if {$worst eq "" || abs($droop) > $worst} {
            set worst [expr {abs($droop)}]
        }
        # the output buffer's input capacitance moves with the level (both pairs on at mid-supply)
        wave::figure c_hold_pf_$k [expr {1e12 * $chold}]
    }
    wave::figure droop_max $worst
}
