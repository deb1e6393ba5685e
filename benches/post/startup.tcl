# Bias start-up: time from the end of each supply ramp until every bias current stays
# within 10% of its settled value, and the settled currents.
source [file join [file dirname [info script]] wave.tcl]

# Last time the signal lies outside +-10% of its settled mean, from t_from on.
proc settle_time {t y t_from settled} {
    set last $t_from
    foreach x $t v $y {
        if {$x >= $t_from && abs($v - $settled) > 0.1 * abs($settled)} {
            set last $x
        }
    }
    return [expr {$last - $t_from}]
}

wave::guard {
    set data [wave::read [file join [wave::run_dir] startup.dat]]
    set t [wave::column $data time]
    set t_end [lindex $t end]
    if {$t_end < 200e-6} {
        error "record ends at $t_end s, before the settled window"
    }

    set worst_time 0.0
    set least ""
    foreach ramp {f s} vddname {v(vddf) v(vdds)} startname {v(startf) v(starts)} {
        set vdd [wave::column $data $vddname]
        set vfinal [lindex $vdd end]
        set ramp_end [lindex [wave::crossings $t $vdd [expr {0.9999 * $vfinal}] rise] 0]
        if {$ramp_end eq ""} {
            error "supply $vddname never reaches its final value"
        }
        # A bias that never starts, or never reports START, is a measured failure: its time
        # is the whole record after the ramp, and its current is what it settles at.
        set started [expr {[lindex [wave::column $data $startname] end] >= 0.5 * $vfinal}]
        foreach out {pin out} {
            set y [wave::column $data i${ramp}_$out]
            set settled [wave::mean $t $y [expr {$t_end - 20e-6}] $t_end]
            if {$started && $settled > 1e-9} {
                set time [settle_time $t $y $ramp_end $settled]
            } else {
                set time [expr {$t_end - $ramp_end}]
            }
            wave::figure time_us_${ramp}_$out [expr {1e6 * $time}]
            wave::figure ibias_ua_${ramp}_$out [expr {1e6 * $settled}]
            set worst_time [expr {max($worst_time, $time)}]
            if {$least eq "" || $settled < $least} {
                set least $settled
            }
        }
    }
    wave::figure time_us [expr {1e6 * $worst_time}]
    wave::figure ibias_ua [expr {1e6 * $least}]
}
