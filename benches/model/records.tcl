# Records on the channel model: linearity of held value against the pin over the sweep, and
# droop over the long holds. Usage: tclsh benches/model/records.tcl SWEEP_FILE HOLD_FILE

source [file join [file dirname [info script]] figures.tcl]

# SWEEP: "sweep pin held" rows, pins rising. Least-squares line of held against pin; INL is the
# held value's departure from it, DNL each step's departure from the pin's step (both in V).
proc model::linearity {path} {
    set rows [table::read $path {sweep} 3]
    set n [llength $rows]
    if {$n < 16} {
        error "a sweep of $n levels is too short"
    }
    set pins [lmap r $rows {lindex $r 1}]
    set held [lmap r $rows {lindex $r 2}]
    foreach a [lrange $pins 0 end-1] b [lrange $pins 1 end] {
        if {$b <= $a} {
            error "sweep pins do not rise at $a V"
        }
    }
    set mx [expr {[tcl::mathop::+ {*}$pins] / $n}]
    set my [expr {[tcl::mathop::+ {*}$held] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $pins y $held {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set gain [expr {$sxy / $sxx}]
    set offset [expr {$my - $gain * $mx}]
    set inl 0.0
    set error 0.0
    foreach x $pins y $held {
        set inl [expr {max($inl, abs($y - $offset - $gain * $x))}]
        set error [expr {max($error, abs($y - $x))}]
    }
    set dnl 0.0
    foreach xa [lrange $pins 0 end-1] xb [lrange $pins 1 end] ya [lrange $held 0 end-1] yb [lrange $held 1 end] {
        set dnl [expr {max($dnl, abs(($yb - $ya) - ($xb - $xa)))}]
    }
    return [dict create levels $n gain $gain offset $offset inl $inl dnl $dnl error $error]
}

# LONG HOLDS: "hold mode level v0 v1ms v10ms vend" rows, three levels in each mode. Droop is
# the fall from 0.9 us into the hold, in V/s over the first 1 ms, and the total fall at the end.
proc model::long_holds {path} {
    set rows [table::read $path {hold} 7]
    if {[llength $rows] != 6} {
        error "expected 6 long holds (3 levels, 2 modes), found [llength $rows]"
    }
    set result {}
    foreach row $rows {
        lassign $row - mode level v0 v1 v10 vend
        if {$mode ni {0 1}} {
            error "long hold in mode $mode"
        }
        lappend result [list $mode $level [expr {($v0 - $v1) / 1e-3}] [expr {$v0 - $v10}] [expr {$v0 - $vend}]]
    }
    return $result
}

if {[info script] eq $::argv0} {
    wave::guard {
        lassign $argv sweep holds
        set lin [model::linearity $sweep]
        wave::figure sweep_levels [dict get $lin levels]
        wave::figure sweep_gain [dict get $lin gain]
        wave::figure sweep_offset_mv [expr {1e3 * [dict get $lin offset]}]
        wave::figure sweep_inl_mv [expr {1e3 * [dict get $lin inl]}]
        wave::figure sweep_dnl_mv [expr {1e3 * [dict get $lin dnl]}]
        wave::figure sweep_error_mv [expr {1e3 * [dict get $lin error]}]
        foreach hold [model::long_holds $holds] {
            lassign $hold mode level droop fall10 fallend
            set tag [expr {$mode ? "boot" : "ref"}]_[format %.2f $level]
            wave::figure droop_${tag}_mv_per_ms [expr {$droop}]
            wave::figure fall_10ms_${tag}_mv [expr {1e3 * $fall10}]
            wave::figure fall_end_${tag}_mv [expr {1e3 * $fallend}]
        }
    }
}
