# Datasheet curves from the plot decks' and benches' records, as plain tables for drawing.
# Every proc fails on a missing, short or garbled record: a curve is never drawn from part
# of one.

source [file join [file dirname [file dirname [file normalize [info script]]]] post wave.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] post table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] post loop.tcl]

namespace eval curves {}

proc curves::write {path header rows} {
    set f [open $path w]
    puts $f "# $header"
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

# Levels must rise in order; pairs a list of "level mode ..." rows by level.
proc curves::check_levels {levels count what} {
    if {[llength $levels] != $count} {
        error "curves: $what has [llength $levels] levels, expected $count"
    }
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
        if {$b <= $a} {
            error "curves: $what levels do not rise ($a then $b)"
        }
    }
}

# PIN CURVE
# "point level mode current", a bootstrapped (1) and a rails-tied (0) point per level.
# Writes level, bootstrapped and rails-tied pin current in pA, and their ratio.
proc curves::pin {path out {count 12}} {
    set points [table::read $path {point} 4]
    if {[llength $points] != 2 * $count} {
        error "curves: $path has [llength $points] points, expected [expr {2 * $count}]"
    }
    set rows {}
    set levels {}
    foreach {boot ref} $points {
        lassign $boot - level mode_b i_boot
        lassign $ref - level_r mode_r i_ref
        if {$mode_b != 1 || $mode_r != 0 || $level != $level_r} {
            error "curves: $path: point at $level V is not a bootstrapped and rails-tied pair"
        }
        if {$i_boot == 0} {
            error "curves: $path: bootstrapped current at $level V is exactly zero"
        }
        lappend levels $level
        lappend rows [list $level [format %.6g [expr {1e12 * $i_boot}]] \
                          [format %.6g [expr {1e12 * $i_ref}]] [format %.6g [expr {abs($i_ref / $i_boot)}]]]
    }
    curves::check_levels $levels $count $path
    curves::write $out "level_v i_boot_pa i_ref_pa ratio" $rows
    return $rows
}

# DROOP CURVE
# "point level mode latch supplied capacitance": the ammeter's current into HOLD and the
# hold node's capacitance, per held value, bootstrapped (1) then rails-tied (0).
# The hold falls by what the ammeter supplies, so the droop (dV/dt, V/s = mV/ms) is
# -supplied / capacitance. Writes level, droop in both modes in mV/ms, leakage in pA
# (signed, out of HOLD positive) and the bootstrapped hold capacitance in pF.
proc curves::droop {path out {count 12}} {
    set points [table::read $path {point} 6]
    if {[llength $points] != 2 * $count} {
        error "curves: $path has [llength $points] points, expected [expr {2 * $count}]"
    }
    set vdd 0.0
    foreach point $points {
        set vdd [expr {max($vdd, [lindex $point 1] + 0.1)}]
    }
    foreach point $points {
        lassign $point - level mode latch supplied chold
        if {$mode ni {0 1}} {
            error "curves: $path: mode $mode at $level V"
        }
        # the drivers' BOOT latch must hold the mode the point claims
        if {($latch > $vdd / 2) != ($mode == 1)} {
            error "curves: $path: BOOT latch at $latch V in mode $mode at $level V"
        }
        if {$chold < 1e-13 || $chold > 1e-10} {
            error "curves: $path: capacitance $chold F at $level V is not a hold capacitor"
        }
        lappend by_mode($mode) [list $level $supplied $chold]
    }
    foreach mode {0 1} {
        if {![info exists by_mode($mode)]} {
            error "curves: $path has no points in mode $mode"
        }
        set levels {}
        foreach p $by_mode($mode) {
            lappend levels [lindex $p 0]
        }
        curves::check_levels $levels $count "$path mode $mode"
    }
    set rows {}
    foreach boot $by_mode(1) ref $by_mode(0) {
        lassign $boot level s_boot c_boot
        lassign $ref level_r s_ref c_ref
        if {$level != $level_r} {
            error "curves: $path: held values differ between modes ($level, $level_r)"
        }
        set row [list $level]
        foreach value [list [expr {-$s_boot / $c_boot}] [expr {-$s_ref / $c_ref}] \
                           [expr {1e12 * $s_boot}] [expr {1e12 * $s_ref}] [expr {1e12 * $c_boot}]] {
            lappend row [format %.6g $value]
        }
        lappend rows $row
    }
    curves::write $out "level_v droop_boot_mvms droop_ref_mvms leak_boot_pa leak_ref_pa c_hold_pf" $rows
    return $rows
}

# SETTLING WAVE
# The plot deck's wrdata record (time, v(src), v(pin), v(track), v(out)), in us and V.
proc curves::settle {path out} {
    set data [wave::read $path]
    set t [wave::column $data time]
    set columns [list $t]
    foreach name {v(src) v(pin) v(track) v(out)} {
        lappend columns [wave::column $data $name]
    }
    if {[lindex $t end] < 20e-6} {
        error "curves: $path ends at [lindex $t end] s, before the second step"
    }
    set rows {}
    foreach time $t src [lindex $columns 1] pin [lindex $columns 2] track [lindex $columns 3] \
            vout [lindex $columns 4] {
        lappend rows [list [format %.6g [expr {1e6 * $time}]] $src $pin $track $vout]
    }
    curves::write $out "time_us src_v pin_v track_v out_v" $rows
    return [llength $rows]
}

# LOOP GAIN
# The stab bench's run folder: stab.idx and Tian's two runs per case. Picks the bootstrapped
# track and hold cases of each buffer at the middle level, and writes frequency, then gain
# (dB) and phase (deg, unwrapped from the lowest frequency) for pin/track, pin/hold,
# out/track and out/hold.
proc curves::loop {dir out} {
    set path [file join $dir stab.idx]
    if {[catch {loop::read_index $path} cases]} {
        error "curves: $cases"
    }
    set levels {}
    foreach case $cases {
        if {[dict get $case level] ni $levels} {
            lappend levels [dict get $case level]
        }
    }
    if {[llength $levels] < 3 || [llength $levels] % 2 == 0} {
        error "curves: $path: expected an odd number of levels, at least three, found $levels"
    }
    set mid [lindex [lsort -real $levels] [expr {[llength $levels] / 2}]]
    foreach case $cases {
        foreach key {n buffer level latch mode vdd} {
            set $key [dict get $case $key]
        }
        if {$level != $mid || $mode eq "hold_ref"} {
            continue
        }
        if {$latch < $vdd / 2} {
            error "curves: case $n: BOOT latch at $latch V in a bootstrapped case"
        }
        if {[info exists cases_at($buffer,$mode)]} {
            error "curves: $path: two cases for $buffer $mode at $mid V"
        }
        set cases_at($buffer,$mode) $n
    }
    set curves {}
    foreach key {pin,track pin,hold out,track out,hold} {
        if {![info exists cases_at($key)]} {
            error "curves: $path: no bootstrapped case for $key at $mid V"
        }
        set n $cases_at($key)
        set tf [loop::tian [loop::read_run [file join $dir stab_v_$n]] \
                           [loop::read_run [file join $dir stab_i_$n]]]
        lappend curves [curves::bode $tf]
    }
    set rows {}
    set k 0
    foreach p [lindex $curves 0] {
        set row [list [lindex $p 0]]
        foreach c $curves {
            set q [lindex $c $k]
            if {[lindex $q 0] != [lindex $p 0]} {
                error "curves: frequencies differ between cases"
            }
            lappend row [format %.6g [lindex $q 1]] [format %.6g [lindex $q 2]]
        }
        lappend rows $row
        incr k
    }
    curves::write $out "freq_hz pin_track_db pin_track_deg pin_hold_db pin_hold_deg out_track_db out_track_deg out_hold_db out_hold_deg" $rows
    return $rows
}

# Gain in dB and phase in degrees of T(f), the phase unwrapped from the first point and
# brought into -180 .. 180 there.
proc curves::bode {tf} {
    set pi [expr {acos(-1)}]
    set result {}
    set prev ""
    set offset 0.0
    foreach p $tf {
        lassign $p f t
        lassign $t re im
        set mag [expr {hypot($re, $im)}]
        if {$mag == 0} {
            error "curves: loop gain is exactly zero at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$prev ne ""} {
            while {$phase + $offset - $prev > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $prev < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        set prev $phase
        lappend result [list $f [expr {20 * log10($mag)}] $phase]
    }
    return $result
}

# OFFSET HISTOGRAM
# The offset bench's run folders of a mismatch run (tt_sample_N/post.log, "name = value"):
# each buffer's signed offset at the three levels, per sample. Writes sample, then
# pin and output buffer offsets in mV at 0.1 V, vdd/2 and vdd-0.1 V.
proc curves::offset {dir out count} {
    set names {offset_pin_mv_1 offset_pin_mv_2 offset_pin_mv_3 offset_out_mv_1 offset_out_mv_2 offset_out_mv_3}
    set rows {}
    for {set n 1} {$n <= $count} {incr n} {
        set matches [glob -nocomplain -directory $dir -type d *_sample_$n]
        if {[llength $matches] != 1} {
            error "curves: [llength $matches] folders for sample $n in $dir"
        }
        set path [file join [lindex $matches 0] post.log]
        if {![file readable $path]} {
            error "curves: no post log $path"
        }
        set f [open $path r]
        set text [read $f]
        close $f
        set figures {}
        foreach line [split $text \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                if {![wave::number $value]} {
                    error "curves: $path: $name = $value is not a number"
                }
                dict set figures $name $value
            }
        }
        set row [list $n]
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "curves: $path has no $name"
            }
            lappend row [dict get $figures $name]
        }
        lappend rows $row
    }
    if {[llength [glob -nocomplain -directory $dir -type d *_sample_[expr {$count + 1}]]]} {
        error "curves: $dir holds more than $count samples"
    }
    curves::write $out "sample pin_1 pin_2 pin_3 out_1 out_2 out_3 (mV at 0.1 V, vdd/2, vdd-0.1 V)" $rows
    return $rows
}
