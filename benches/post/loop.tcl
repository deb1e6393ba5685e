# Loop gain by Tian's double injection, and its margins.
# A voltage probe Vi in series at the break and a current probe Ii into its loop
# side, run once with each; T = -1 / (1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).

namespace eval loop {}

# COMPLEX ARITHMETIC on {re im} pairs
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "loop: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc loop::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# READ one AC run: "frequency v v i i" with real and imaginary columns.
proc loop::read_run {path} {
    if {![file readable $path]} {
        error "loop: no data file $path"
    }
    set f [open $path r]
    set lines [split [string trim [::read $f]] \n]
    close $f
    if {[llength $lines] < 3} {
        error "loop: $path has fewer than two points"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 5 || [lindex $header 0] ne "frequency"} {
        error "loop: $path header is not 'frequency v v i i': $header"
    }
    set run {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 5} {
            error "loop: $path line $n has [llength $w] values, expected 5"
        }
        foreach value $w {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "loop: $path line $n: '$value' is not a number"
            }
        }
        lappend run [list [lindex $w 0] [lrange $w 1 2] [lrange $w 3 4]]
    }
    return $run
}

# T(f) from the voltage-injection run and the current-injection run.
proc loop::tian {run1 run2} {
    if {[llength $run1] != [llength $run2]} {
        error "loop: the two runs have [llength $run1] and [llength $run2] points"
    }
    set result {}
    foreach p1 $run1 p2 $run2 {
        lassign $p1 f v1 i1
        lassign $p2 f2 v2 i2
        if {$f != $f2} {
            error "loop: frequencies differ between runs ($f, $f2)"
        }
        set cross [loop::sub [loop::mul $i1 $v2] [loop::mul $v1 $i2]]
        set den [loop::add [loop::add [loop::mul {2 0} $cross] $v1] $i2]
        set inner [loop::sub {1 0} [loop::div {1 0} $den]]
        set t [loop::div {-1 0} $inner]
        lappend result [list $f $t]
    }
    return $result
}

# Unity-gain frequency, phase margin and low-frequency gain of T(f).
# Phase is unwrapped from the first point; a loop that never crosses unity fails.
proc loop::margins {tf} {
    set pi [expr {acos(-1)}]
    set prev_phase ""
    set offset 0.0
    set points {}
    foreach p $tf {
        lassign $p f t
        lassign $t re im
        set mag [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$prev_phase ne ""} {
            while {$phase + $offset - $prev_phase > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $prev_phase < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        set prev_phase $phase
        lappend points [list $f $mag $phase]
    }
    lassign [lindex $points 0] f0 mag0 phase0
    if {$mag0 <= 1} {
        error "loop: loop gain at [format %g $f0] Hz is not above unity"
    }
    if {abs($phase0) > 45} {
        error "loop: low-frequency phase is [format %.1f $phase0] deg, not a negative-feedback loop"
    }
    set prev [lindex $points 0]
    foreach p [lrange $points 1 end] {
        lassign $prev fa ma pa
        lassign $p fb mb pb
        if {$ma > 1 && $mb <= 1} {
            set x [expr {log($ma) / (log($ma) - log($mb))}]
            set fc [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
            set pc [expr {$pa + $x * ($pb - $pa)}]
            # a doublet below crossover can turn the unwrapped phase by a whole 360 deg
            set pm [expr {180 + $pc}]
            set pm [expr {$pm - 360.0 * floor(($pm + 180.0) / 360.0)}]
            return [list $fc $pm [expr {20 * log10($mag0)}]]
        }
        set prev $p
    }
    error "loop: loop gain never falls through unity"
}

# THE STAB BENCH'S CASE INDEX: one line a case,
#   case N BUFFER TRACK LEVEL BOOT LATCH HOLD GUARD OUT
# with the controls' levels, the case's pin level, then the BOOT latch node and the three
# nodes' voltages at the case's operating point. Returns a list of dicts, in the file's order;
# each gets mode track, hold (bootstrapped) or hold_ref (rails-tied), and the supply (the
# highest control level of the index) as vdd.
proc loop::read_index {path} {
    if {![file readable $path]} {
        error "loop: no case index $path"
    }
    set f [open $path r]
    set lines [split [string trim [::read $f]] \n]
    close $f
    set keys {n buffer trk level boot latch hold guard out}
    set cases {}
    set vdd 0.0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 10 || [lindex $w 0] ne "case" || [lindex $w 2] ni {pin out}} {
            error "loop: $path: unreadable line '$line'"
        }
        foreach value [lrange $w 3 end] {
            if {![wave::number $value]} {
                error "loop: $path: unreadable line '$line'"
            }
        }
        set case {}
        foreach key $keys value [lrange $w 1 end] {
            dict set case $key $value
        }
        lappend cases $case
        set vdd [expr {max($vdd, [dict get $case trk], [dict get $case boot])}]
    }
    if {$vdd < 1.0} {
        error "loop: $path: no case at full supply"
    }
    set result {}
    foreach case $cases {
        if {[dict get $case trk] > $vdd / 2} {
            set mode track
        } elseif {[dict get $case boot] > $vdd / 2} {
            set mode hold
        } else {
            set mode hold_ref
        }
        dict set case mode $mode
        dict set case vdd $vdd
        lappend result $case
    }
    return $result
}
