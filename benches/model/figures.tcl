# Model bench measurements: the channel model's figures from the block simulations, and the
# held values of the model and of the transistors on the function bench's sequence.
# Every proc fails with an error on missing, garbled or out-of-range data.

source [file join [file dirname [file dirname [info script]]] post wave.tcl]
source [file join [file dirname [file dirname [info script]]] post table.tcl]

namespace eval model {
    variable levels {lo mid hi}
}

# A deck from a template: its title line, the corner's header and cells, then the rest, with
# $ROOT replaced by the project's root and each {from to count} of edits made exactly count times.
proc model::deck {template path header netlist root {edits {}}} {
    set f [open $template r]
    set lines [split [::read $f] \n]
    close $f
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    foreach edit $edits {
        lassign $edit from to count
        set found 0
        set at 0
        while {[set at [string first $from $body $at]] >= 0} {
            incr found
            incr at [string length $from]
        }
        if {$found != $count} {
            error "deck $template: '$from' found $found times, expected $count"
        }
        set body [string map [list $from $to] $body]
    }
    set text "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ngspice in batch mode in dir; any error in its log fails the bench.
proc model::ngspice {dir name} {
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        error "ngspice $name stopped: $message (log $log)"
    }
    set f [open $log r]
    set text [::read $f]
    close $f
    model::check_log $text "ngspice $name (log $log)"
}

# An ngspice log with an error, a stopped transient or no analysis fails.
proc model::check_log {text what} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|timestep too small|simulation\(s\) aborted|no simulations run} $line]} {
            error "$what: $line"
        }
    }
}

# The three levels of a corner: 0.1 V, vdd/2 and vdd-0.1 V.
proc model::level_values {vdd} {
    return [list 0.1 [expr {$vdd / 2.0}] [expr {$vdd - 0.1}]]
}

# The grid of seven levels, 0.1 V + j (vdd - 0.2 V)/6, which holds the three levels (j = 0, 3, 6).
proc model::grid_values {vdd} {
    set grid {}
    for {set j 0} {$j <= 6} {incr j} {
        lappend grid [expr {0.1 + $j * ($vdd - 0.2) / 6.0}]
    }
    return $grid
}

proc model::check_level {what got want} {
    if {abs($got - $want) > 1e-4} {
        error "$what at $got V, expected $want V"
    }
}

# GRID POINTS: "offset level guard-pin out-hold ron cpin", the seven grid levels in order
proc model::offsets {path vdd} {
    set rows [table::read $path {offset} 6]
    if {[llength $rows] != 7} {
        error "expected 7 offset points, found [llength $rows]"
    }
    set figures {}
    set j 0
    foreach row $rows want [model::grid_values $vdd] {
        lassign $row - level pin out ron cpin
        model::check_level "offset point $j" $level $want
        if {$ron < 10 || $ron > 1e6} {
            error "offset point $j: $ron Ohm is not a switch's on-resistance"
        }
        if {$cpin < 1e-12 || $cpin > 1e-10} {
            error "offset point $j: $cpin F is not the pin's capacitance"
        }
        dict set figures C_PIN_$j $cpin
        foreach value [list $pin $out] {
            if {abs($value) > 0.1} {
                error "offset point $j: $value V is not a buffer offset"
            }
        }
        dict set figures VOS_PIN_$j $pin
        dict set figures VOS_OUT_$j $out
        dict set figures R_ON_$j $ron
        incr j
    }
    return $figures
}

# HOLD CAPACITANCE: "cap hold", in F
proc model::caps {path} {
    set rows [table::read $path {cap} 2]
    if {[llength $rows] != 1} {
        error "expected 1 capacitance row, found [llength $rows]"
    }
    lassign [lindex $rows 0] - chold
    if {$chold < 1e-12 || $chold > 1e-10} {
        error "hold capacitance $chold F is not the channel's"
    }
    return [dict create C_HOLD $chold]
}

# BUFFERS' CLOSED-LOOP RESPONSE: frequency, gain_pin, gain_out (magnitudes). The time constant
# is 1/(2 pi f) at the first fall of 3 dB below the lowest frequency's gain, interpolated in log f.
proc model::bandwidth {data} {
    set f [wave::column $data frequency]
    set figures {}
    foreach {column name} {gain_pin TAU_PIN gain_out TAU_OUT} {
        set gain [wave::column $data $column]
        set level [expr {[lindex $gain 0] / sqrt(2.0)}]
        if {abs([lindex $gain 0] - 1.0) > 0.05} {
            error "$column at [lindex $f 0] Hz is [lindex $gain 0], not a follower's"
        }
        set f3 ""
        foreach fp [lrange $f 0 end-1] fn [lrange $f 1 end] gp [lrange $gain 0 end-1] gn [lrange $gain 1 end] {
            if {$gp >= $level && $gn < $level} {
                set x [expr {($gp - $level) / ($gp - $gn)}]
                set f3 [expr {exp(log($fp) + $x * (log($fn) - log($fp)))}]
                break
            }
        }
        if {$f3 eq ""} {
            error "$column never falls 3 dB"
        }
        dict set figures $name [expr {1.0 / (2 * acos(-1) * $f3)}]
    }
    return $figures
}

# LEAKAGE: "leak temp mode level ipin ihold" at 27 C (A) and 125 C (B), modes 1 (bootstrapped)
# and 0 (rails-tied), the three levels; ipin into the pin, ihold out of HOLD
proc model::leaks {path vdd} {
    variable levels
    set rows [table::read $path {leak} 6]
    if {[llength $rows] != 12} {
        error "expected 12 leakage points (2 temperatures, 2 modes, 3 levels), found [llength $rows]"
    }
    set figures {}
    foreach row $rows {
        lassign $row - temp mode level ipin ihold
        switch -- $temp {
            27 { set tag A }
            125 { set tag B }
            default { error "leakage point at $temp C, expected 27 or 125 C" }
        }
        switch -- $mode {
            1 { set kind BOOT }
            0 { set kind REF }
            default { error "leakage point in mode $mode, expected 1 or 0" }
        }
        set name ""
        foreach n $levels want [model::level_values $vdd] {
            if {abs($level - $want) < 1e-4} {
                set name [string toupper $n]
            }
        }
        if {$name eq ""} {
            error "leakage point at $level V is not one of the three levels"
        }
        foreach value [list $ipin $ihold] {
            if {abs($value) > 1e-6} {
                error "leakage point $temp C mode $mode $level V: $value A is not a leakage"
            }
        }
        foreach {figure value} [list IPIN_${kind}_${tag}_$name $ipin LEAK_${kind}_${tag}_$name $ihold] {
            if {[dict exists $figures $figure]} {
                error "leakage point $figure given twice"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}

# HOLD BLOCK TRANSIENT
# Holds in order: warm-up; bootstrapped hi, short hi, lo, short lo, mid, short mid, g1, g2, g4,
# g5 (grid levels j); rails-tied mid, hi, lo. Tracks are 2 us, short ones 0.25 us. Returns the pedestals (HOLD 0.9 us into
# the hold less HOLD as TRACK falls), the well delay (TRACK rising to WX falling, worst of the
# bootstrapped tracks) and the output buffer's slew on the full-scale step down.
proc model::transient {data vdd} {
    set t [wave::column $data time]
    set track [wave::column $data v(track)]
    set in [wave::column $data v(in)]
    set hold [wave::column $data v(hold)]
    set out [wave::column $data v(out)]
    set wx [wave::column $data wx]
    set half [expr {$vdd / 2.0}]
    set value {}
    foreach j {0 1 2 3 4 5 6} level [model::grid_values $vdd] {
        dict set value $j $level
    }

    set holds [wave::low_phases $t $track $half]
    set tracks [wave::high_phases $t $track $half]
    set plan {
        {- -} {6 BOOT} {6 SHORT} {0 BOOT} {0 SHORT} {3 BOOT} {3 SHORT} {1 BOOT} {2 BOOT} {4 BOOT}
        {5 BOOT} {3 REF} {6 REF} {0 REF}
    }
    set n [llength $plan]
    if {[llength $holds] != $n} {
        error "expected $n holds in the hold block transient, found [llength $holds]"
    }
    if {[llength $tracks] < $n} {
        error "expected $n tracks in the hold block transient, found [llength $tracks]"
    }
    set names {0 LO 3 MID 6 HI}
    set figures {}
    set t_well 0.0
    for {set k 1} {$k < $n} {incr k} {
        lassign [lindex $plan $k] name kind
        lassign [lindex $holds $k] h0 h1
        lassign [lindex $tracks $k] t0 t1
        if {abs($t1 - $h0) > 1e-8} {
            error "hold $k does not follow its track"
        }
        set length [expr {$t1 - $t0}]
        set want [expr {$kind eq "SHORT" ? 0.25e-6 : 2e-6}]
        if {abs($length - $want) > 0.02e-6} {
            error "track $k lasts $length s, expected $want s"
        }
        model::check_level "hold $k" [wave::at $t $in $h0] [dict get $value $name]
        if {$h1 - $h0 < 0.95e-6} {
            error "hold $k lasts [expr {$h1 - $h0}] s, shorter than its reading point"
        }
        set before [wave::at $t $hold $h0]
        set after [wave::at $t $hold [expr {$h0 + 0.9e-6}]]
        if {$kind ne "BOOT"} {
            dict set figures PED_${kind}_[dict get $names $name] [expr {$after - $before}]
        } else {
            dict set figures PED_BOOT_$name [expr {$after - $before}]

            # WELL DELAY: S2's wells reach FB as WX falls
            set falls {}
            foreach x [wave::crossings $t $wx $half fall] {
                if {$x > $t0 && $x < $t1} {
                    lappend falls $x
                }
            }
            if {[llength $falls] == 0} {
                error "track $k: S2's wells never reach FB"
            }
            set t_well [expr {max($t_well, [lindex $falls 0] - $t0)}]

            if {$name == 0} {
                # OUTPUT BUFFER's slew on the step down, from 80% to 20% of it left
                set from [wave::at $t $out [expr {$t0 - 0.01e-6}]]
                set to [wave::at $t $out $h0]
                set step [expr {$to - $from}]
                set c80 [model::first_crossing $t $out [expr {$to - 0.8 * $step}] $t0 $t1]
                set c20 [model::first_crossing $t $out [expr {$to - 0.2 * $step}] $t0 $t1]
                if {$c20 <= $c80} {
                    error "track $k: the output buffer's step is not monotonic"
                }
                dict set figures SLEW_OUT [expr {0.6 * abs($step) / ($c20 - $c80)}]
            }
        }
    }
    if {$t_well <= 0} {
        error "no well delay found"
    }
    dict set figures T_WELL $t_well
    return $figures
}

# The first time in t0 .. t1 where ys crosses level.
proc model::first_crossing {xs ys level t0 t1} {
    foreach x [wave::crossings $xs $ys $level any] {
        if {$x > $t0 && $x < $t1} {
            return $x
        }
    }
    error "no crossing of $level V between $t0 and $t1 s"
}

# PARAMETER SET as a Verilog macro of parameter overrides
proc model::svh_set {macro figures} {
    set items {}
    foreach name [lsort [dict keys $figures]] {
        set value [dict get $figures $name]
        if {![wave::number $value]} {
            error "parameter $name is not a number: $value"
        }
        lappend items [format "    .%s(%.6g)" $name $value]
    }
    return "`define $macro #( \\\n[join $items ", \\\n"])\n"
}

# HELD VALUES on the function bench's sequence, sampled as benches/post/function.tcl samples
# them (wave::held_samples). Returns a list of {time out pin}.
proc model::held {data} {
    return [wave::held_samples $data]
}

# Worst |model - transistors| of the held values, the two records' holds matched in order
# and in time (within 20 ns).
proc model::held_error {model transistors} {
    if {[llength $model] != 18 || [llength $transistors] != 18} {
        error "expected 18 held values from each, found [llength $model] and [llength $transistors]"
    }
    set worst 0.0
    foreach m $model x $transistors {
        lassign $m tm vm pm
        lassign $x tx vx px
        if {abs($tm - $tx) > 20e-9} {
            error "holds out of step: the model's ends at $tm s, the transistors' at $tx s"
        }
        if {abs($pm - $px) > 1e-3} {
            error "pins differ at $tm s: $pm V in the model, $px V on the transistors"
        }
        set worst [expr {max($worst, abs($vm - $vx))}]
    }
    return $worst
}

# Worst |OUT - PIN| of a record's held values, as the function row reads it.
proc model::function_error {held} {
    set worst 0.0
    foreach h $held {
        lassign $h ts out pin
        set worst [expr {max($worst, abs($out - $pin))}]
    }
    return $worst
}
