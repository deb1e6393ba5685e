# Waveform reading and measurement for the channel benches' post scripts.
# Every proc fails with an error on missing or malformed data: a figure is never
# made up from an empty or partial record.

namespace eval wave {}

# READ
# ngspice wrdata with wr_singlescale and wr_vecnames: a header line of names,
# then one row of numbers per point. Returns a dict name -> list.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no data file $path"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path has fewer than two points"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wave: $path has no header of vector names"
    }
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave: $path line $row has [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![wave::number $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# A text file's whole text; what names it in the error when it is missing.
proc wave::text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    return $text
}

# A finite number: Tcl's 'string is double' also takes nan and inf.
proc wave::number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no vector '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# SAMPLING
# Linear interpolation of ys at x; x must lie inside the record.
proc wave::at {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "wave: x = $x lies outside the record [lindex $xs 0] .. [lindex $xs end]"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set x0 [lindex $xs $lo]
    set x1 [lindex $xs $hi]
    set y0 [lindex $ys $lo]
    set y1 [lindex $ys $hi]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Times where ys crosses level, rising ("rise"), falling ("fall") or both ("any").
proc wave::crossings {xs ys level dir} {
    set result {}
    set xp [lindex $xs 0]
    set yp [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set up [expr {$yp < $level && $y >= $level}]
        set down [expr {$yp > $level && $y <= $level}]
        if {($up && $dir ne "fall") || ($down && $dir ne "rise")} {
            lappend result [expr {$xp + double($level - $yp) * ($x - $xp) / ($y - $yp)}]
        }
        set xp $x
        set yp $y
    }
    return $result
}

# Extremes of ys over x0 <= x <= x1, with the end points interpolated.
proc wave::window {xs ys x0 x1} {
    set values [list [wave::at $xs $ys $x0] [wave::at $xs $ys $x1]]
    foreach x $xs y $ys {
        if {$x > $x0 && $x < $x1} {
            lappend values $y
        }
    }
    return $values
}

proc wave::max_in {xs ys x0 x1} {
    return [tcl::mathfunc::max {*}[wave::window $xs $ys $x0 $x1]]
}

# Mean of ys over x0 .. x1 by the trapezoid rule.
proc wave::mean {xs ys x0 x1} {
    if {$x1 <= $x0} {
        error "wave: empty window $x0 .. $x1"
    }
    set points [list [list $x0 [wave::at $xs $ys $x0]]]
    foreach x $xs y $ys {
        if {$x > $x0 && $x < $x1} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $x1 [wave::at $xs $ys $x1]]
    set area 0.0
    lassign [lindex $points 0] xp yp
    foreach point [lrange $points 1 end] {
        lassign $point x y
        set area [expr {$area + 0.5 * ($y + $yp) * ($x - $xp)}]
        set xp $x
        set yp $y
    }
    return [expr {$area / ($x1 - $x0)}]
}

# Least-squares slope of ys against xs over x0 .. x1, from the points inside; at least five.
proc wave::slope {xs ys x0 x1} {
    set n 0
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        if {$x >= $x0 && $x <= $x1} {
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
    }
    if {$n < 5} {
        error "wave: $n points in $x0 .. $x1, too few for a slope"
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        if {$x >= $x0 && $x <= $x1} {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        }
    }
    return [expr {$sxy / $sxx}]
}

# PHASES
# Intervals {start end} from each crossing of level in direction dir ("rise" or "fall") to
# the next crossing the other way. A phase still open at the end of the record is dropped.
proc wave::phases {xs ys level dir} {
    set other [expr {$dir eq "rise" ? "fall" : "rise"}]
    set ends [wave::crossings $xs $ys $level $other]
    set phases {}
    foreach t0 [wave::crossings $xs $ys $level $dir] {
        foreach t1 $ends {
            if {$t1 > $t0} {
                lappend phases [list $t0 $t1]
                break
            }
        }
    }
    return $phases
}

# hold phases of TRACK (low) and track phases (high)
proc wave::low_phases {xs ys level} {
    return [wave::phases $xs $ys $level fall]
}

proc wave::high_phases {xs ys level} {
    return [wave::phases $xs $ys $level rise]
}

# HELD VALUES of the function bench's sequence: OUT and PIN 0.1 us before each of the last
# 18 holds ends (the power-up hold ahead of the first level is not a sample). Returns a list
# of {time out pin}.
proc wave::held_samples {data} {
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set track [wave::column $data v(track)]
    set pin [wave::column $data v(pin)]
    set out [wave::column $data v(out)]
    set holds [wave::low_phases $t $track [expr {$vdd / 2}]]
    if {[llength $holds] < 18} {
        error "expected 18 hold phases, found [llength $holds]"
    }
    set held {}
    foreach phase [lrange $holds end-17 end] {
        lassign $phase t0 t1
        set ts [expr {$t1 - 0.1e-6}]
        lappend held [list $ts [wave::at $t $out $ts] [wave::at $t $pin $ts]]
    }
    return $held
}

# OPERATING POINT
# A bench that reads its figures at DC operating points fails when ngspice found one only by
# its transient fallback (its run log then says "Transient op started" and, after it,
# "Transient op finished" or "failed"): that state is wherever a 10 us transient from zero
# left the nodes set through large elements, not the case's. A missing log fails too.
proc wave::dc_only {dir} {
    set path [file join $dir run.log]
    if {![file readable $path]} {
        error "no run log $path to show how the operating points converged"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    if {[string trim $text] eq ""} {
        error "the run log $path is empty"
    }
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match "*Transient op*" $line]} {
            error "run.log line $n: an operating point converged only by ngspice's transient fallback ('[string trim $line]')"
        }
    }
}

# A node of a case's operating point lies within tol of the level the case claims.
proc wave::at_level {what value level tol} {
    if {![wave::number $value] || ![wave::number $level]} {
        error "$what: '$value' V against the level '$level' V is not a number"
    }
    if {abs($value - $level) > $tol} {
        error [format "%s at %.6g V, %.3g mV from its level %.6g V (at most %.3g mV)" \
            $what $value [expr {1e3 * ($value - $level)}] $level [expr {1e3 * $tol}]]
    }
}

# REPORT
proc wave::figure {name value} {
    if {![wave::number $value]} {
        error "wave: figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# Run a post script's body; any error exits non-zero so that the run fails.
proc wave::guard {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "post: $message"
        exit 1
    }
}

proc wave::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}
