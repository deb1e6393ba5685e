# The datasheet curves' tables (benches/plots/curves.tcl) against records with known answers.
source [file join $test::root benches plots curves.tcl]

# Runs a body that should fail; records a pass when it does.
proc curves_fails {name body} {
    set code [catch {uplevel 1 $body} message]
    test::record $name $code "accepted bad input: $message"
}

proc curves_rows {path} {
    set f [open $path r]
    set rows {}
    foreach line [split [string trim [read $f]] \n] {
        if {![string match #* $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $f
    return $rows
}

proc near {a b {tol 1e-3}} {
    return [expr {abs($a - $b) <= $tol * max(abs($b), 1e-30)}]
}

# PIN: three levels, bootstrapped 2 pA and rails-tied -10 pA at the middle one
set dir [test::folder curves_pin]
test::write $dir pin.dat "point 0.1 1 1e-12\npoint 0.1 0 -4e-12\npoint 0.9 1 2e-12\npoint 0.9 0 -10e-12\npoint 1.7 1 -3e-12\npoint 1.7 0 6e-11\n"
if {[catch {curves::pin [file join $dir pin.dat] [file join $dir pin.tab] 3} message]} {
    test::record curves_pin_known 0 $message
} else {
    set row [lindex [curves_rows [file join $dir pin.tab]] 1]
    test::record curves_pin_known [expr {[near [lindex $row 1] 2] && [near [lindex $row 2] -10] && [near [lindex $row 3] 5]}] "row $row"
    set row [lindex [curves_rows [file join $dir pin.tab]] 2]
    test::record curves_pin_signs [expr {[near [lindex $row 1] -3] && [near [lindex $row 3] 20]}] "row $row"
}
test::write $dir swapped.dat "point 0.1 0 -4e-12\npoint 0.1 1 1e-12\npoint 0.9 1 2e-12\npoint 0.9 0 -10e-12\npoint 1.7 1 -3e-12\npoint 1.7 0 6e-11\n"
curves_fails curves_pin_modes_swapped {curves::pin [file join $dir swapped.dat] [file join $dir x.tab] 3}
test::write $dir short.dat "point 0.1 1 1e-12\npoint 0.1 0 -4e-12\npoint 0.9 1 2e-12\npoint 0.9 0 -10e-12\n"
curves_fails curves_pin_short {curves::pin [file join $dir short.dat] [file join $dir x.tab] 3}
test::write $dir garbled.dat "point 0.1 1 1e-12\npoint 0.1 0 -4e-12\npoint 0.9 1 nan\npoint 0.9 0 -10e-12\npoint 1.7 1 -3e-12\npoint 1.7 0 6e-11\n"
curves_fails curves_pin_garbled {curves::pin [file join $dir garbled.dat] [file join $dir x.tab] 3}
test::write $dir falling.dat "point 0.9 1 1e-12\npoint 0.9 0 -4e-12\npoint 0.1 1 2e-12\npoint 0.1 0 -10e-12\npoint 1.7 1 -3e-12\npoint 1.7 0 6e-11\n"
curves_fails curves_pin_levels_fall {curves::pin [file join $dir falling.dat] [file join $dir x.tab] 3}
curves_fails curves_pin_missing {curves::pin [file join $dir none.dat] [file join $dir x.tab] 3}

# DROOP: 1 pA supplied into 5 pF is a fall of 0.2 mV/ms; 50 pA drawn out of 4 pF a rise of 12.5
proc droop_text {boot_latch ref_latch {cap 5e-12}} {
    set text ""
    foreach level {0.1 0.9 1.7} supplied {1e-12 -2e-12 3e-12} {
        append text "point $level 1 $boot_latch $supplied $cap\n"
    }
    foreach level {0.1 0.9 1.7} supplied {-50e-12 10e-12 20e-12} {
        append text "point $level 0 $ref_latch $supplied 4e-12\n"
    }
    return $text
}
set dir [test::folder curves_droop]
test::write $dir droop.dat [droop_text 1.8 0.0]
if {[catch {curves::droop [file join $dir droop.dat] [file join $dir droop.tab] 3} message]} {
    test::record curves_droop_known 0 $message
} else {
    lassign [curves_rows [file join $dir droop.tab]] first second
    test::record curves_droop_known [expr {[near [lindex $first 1] -0.2] && [near [lindex $first 2] 12.5] && [near [lindex $first 5] 5]}] "row $first"
    test::record curves_droop_second [expr {[near [lindex $second 1] 0.4] && [near [lindex $second 2] -2.5] && [near [lindex $second 3] -2]}] "row $second"
}
test::write $dir latch_low.dat [droop_text 0.0 0.0]
curves_fails curves_droop_boot_latch_low {curves::droop [file join $dir latch_low.dat] [file join $dir x.tab] 3}
test::write $dir latch_high.dat [droop_text 1.8 1.8]
curves_fails curves_droop_ref_latch_high {curves::droop [file join $dir latch_high.dat] [file join $dir x.tab] 3}
test::write $dir cap.dat [droop_text 1.8 0.0 0]
curves_fails curves_droop_no_capacitance {curves::droop [file join $dir cap.dat] [file join $dir x.tab] 3}
test::write $dir garbled.dat [string map {-2e-12 -2e-1x2} [droop_text 1.8 0.0]]
curves_fails curves_droop_garbled {curves::droop [file join $dir garbled.dat] [file join $dir x.tab] 3}
curves_fails curves_droop_missing {curves::droop [file join $dir none.dat] [file join $dir x.tab] 3}

# SETTLE: times in us, columns kept
set dir [test::folder curves_settle]
test::wrdata $dir wave.dat {time v(src) v(pin) v(track) v(out)} {{0 1e-5 2.1e-5} {0.1 1.7 0.1} {0.1 1.69 0.11} {0 1.8 1.8} {0.1 1.6 0.2}}
if {[catch {curves::settle [file join $dir wave.dat] [file join $dir wave.tab]} message]} {
    test::record curves_settle_known 0 $message
} else {
    set row [lindex [curves_rows [file join $dir wave.tab]] 2]
    test::record curves_settle_known [expr {[near [lindex $row 0] 21] && [near [lindex $row 4] 0.2] && [near [lindex $row 2] 0.11]}] "row $row"
}
test::wrdata $dir short.dat {time v(src) v(pin) v(track) v(out)} {{0 1e-5 1.2e-5} {0.1 1.7 0.1} {0.1 1.69 0.11} {0 1.8 1.8} {0.1 1.6 0.2}}
curves_fails curves_settle_short {curves::settle [file join $dir short.dat] [file join $dir x.tab]}
test::wrdata $dir nopin.dat {time v(src) v(track) v(out)} {{0 1e-5 2.1e-5} {0.1 1.7 0.1} {0 1.8 1.8} {0.1 1.6 0.2}}
curves_fails curves_settle_no_pin {curves::settle [file join $dir nopin.dat] [file join $dir x.tab]}

# BODE: 1000 / (1 + jf/1e4)^3 is 60 dB, then 51 dB and -135 deg at 10 kHz, and -270 deg far above
set tf {}
foreach f {1 1e4 1e7} {
    set re 1.0
    set im 0.0
    foreach k {1 2 3} {
        # divide by (1 + j f/1e4)
        set a [expr {$f / 1e4}]
        set d [expr {1 + $a * $a}]
        lassign [list [expr {($re + $im * $a) / $d}] [expr {($im - $re * $a) / $d}]] re im
    }
    lappend tf [list $f [list [expr {1000 * $re}] [expr {1000 * $im}]]]
}
lassign [curves::bode $tf] p0 p1 p2
test::record curves_bode_known [expr {abs([lindex $p0 1] - 60) < 1e-3 && abs([lindex $p1 1] - (60 - 30 * log10(2))) < 1e-3 && abs([lindex $p1 2] + 135) < 1e-3}] "$p0 $p1"
test::record curves_bode_unwrapped [expr {abs([lindex $p2 2] + 269.8) < 0.1}] "phase [lindex $p2 2] deg, expected about -269.8"

# LOOP: forty-two stab cases (seven levels) from the known loop; the slow load in one case lands in its column
proc curves_known {dir cl} {
    set here [pwd]
    cd $dir
    set f [open [file join $test::root tests cases tian_known.spice] r]
    set text [string map [list "cl=15.9p" "cl=$cl"] [read $f]]
    close $f
    test::write $dir known.spice $text
    set code [catch {exec ngspice -b known.spice > ngspice.log 2>@1}]
    cd $here
    return $code
}

proc curves_stab {dir slow_case dir_a dir_b {bad_latch 0}} {
    set idx ""
    set n 0
    foreach {trk boot} {1.8 1.8 0 1.8 0 0} {
        foreach lev {0.1 0.3666667 0.6333333 0.9 1.166667 1.433333 1.7} {
            foreach buffer {pin out} {
                incr n
                set latch [expr {$n == $bad_latch ? 1.8 - $boot : $boot}]
                append idx "case $n $buffer $trk $lev $boot $latch $lev $lev $lev\n"
                set src [expr {$n == $slow_case ? $dir_b : $dir_a}]
                file copy [file join $src run1.dat] [file join $dir stab_v_$n]
                file copy [file join $src run2.dat] [file join $dir stab_i_$n]
            }
        }
    }
    test::write $dir stab.idx $idx
}

# Frequency where column k falls through 0 dB.
proc curves_crossing {rows k} {
    set prev ""
    foreach row [lrange $rows 1 end] {
        if {$prev ne "" && [lindex $prev $k] > 0 && [lindex $row $k] <= 0} {
            set x [expr {[lindex $prev $k] / ([lindex $prev $k] - [lindex $row $k])}]
            return [expr {exp(log([lindex $prev 0]) + $x * (log([lindex $row 0]) - log([lindex $prev 0])))}]
        }
        set prev $row
    }
    return 0
}

set dir_a [test::folder curves_loop_a]
set dir_b [test::folder curves_loop_b]
if {[curves_known $dir_a 15.9p] || [curves_known $dir_b 47.7p]} {
    test::record curves_loop_known 0 "ngspice failed on the known loop"
} else {
    lassign [loop::margins [loop::tian [loop::read_run [file join $dir_a run1.dat]] [loop::read_run [file join $dir_a run2.dat]]]] fc_a
    lassign [loop::margins [loop::tian [loop::read_run [file join $dir_b run1.dat]] [loop::read_run [file join $dir_b run2.dat]]]] fc_b
    # columns: 1 pin track, 3 pin hold, 5 out track, 7 out hold (gain in dB)
    foreach slow {7 22 35} column {1 7 0} name {curves_loop_pin_track curves_loop_out_hold curves_loop_rails_tied_left_out} {
        set dir [test::folder $name]
        curves_stab $dir $slow $dir_a $dir_b
        if {[catch {curves::loop $dir [file join $dir loop.tab]} message]} {
            test::record $name 0 $message
            continue
        }
        set rows [curves_rows [file join $dir loop.tab]]
        set ok [expr {abs([lindex $rows 0 1] - 60) < 0.05}]
        foreach k {1 3 5 7} {
            set want [expr {$k == $column ? $fc_b : $fc_a}]
            if {abs([curves_crossing $rows $k] / $want - 1) > 0.02} {
                set ok 0
            }
        }
        test::record $name $ok "crossings [curves_crossing $rows 1] [curves_crossing $rows 3] [curves_crossing $rows 5] [curves_crossing $rows 7], slow $fc_b, fast $fc_a"
    }
    set dir [test::folder curves_loop_latch_low]
    curves_stab $dir 0 $dir_a $dir_b 21
    curves_fails curves_loop_latch_low {curves::loop $dir [file join $dir loop.tab]}
    set dir [test::folder curves_loop_missing_run]
    curves_stab $dir 0 $dir_a $dir_b
    file delete [file join $dir stab_i_8]
    curves_fails curves_loop_missing_run {curves::loop $dir [file join $dir loop.tab]}
    set dir [test::folder curves_loop_garbled_index]
    curves_stab $dir 0 $dir_a $dir_b
    test::write $dir stab.idx "case 1 pin 1.8 0.1 1.8\n"
    curves_fails curves_loop_garbled_index {curves::loop $dir [file join $dir loop.tab]}
}

# OFFSET: three samples' post logs; the middle one's figures land in its row
proc offset_log {dir n {skip ""} {bad ""}} {
    file mkdir [file join $dir tt_sample_$n]
    set text "run of sample $n\n"
    foreach name {offset_pin_mv_1 offset_out_mv_1 offset_pin_mv_2 offset_out_mv_2 offset_pin_mv_3 offset_out_mv_3} k {1 2 3 4 5 6} {
        if {$name eq $skip} {
            continue
        }
        set value [expr {$name eq $bad ? "x1.2" : $n * 10 + $k * ($n % 2 ? -0.1 : 0.1)}]
        append text "$name = $value\n"
    }
    append text "offset_max = 9\n"
    test::write [file join $dir tt_sample_$n] post.log $text
}
set dir [test::folder curves_offset]
foreach n {1 2 3} {
    offset_log $dir $n
}
if {[catch {curves::offset $dir [file join $dir offset.tab] 3} message]} {
    test::record curves_offset_known 0 $message
} else {
    set row [lindex [curves_rows [file join $dir offset.tab]] 1]
    # sample 2: pin at vdd/2 is 20 + 0.3, output buffer at 0.1 V is 20 + 0.2
    test::record curves_offset_known [expr {[lindex $row 0] == 2 && [near [lindex $row 2] 20.3] && [near [lindex $row 4] 20.2]}] "row $row"
    set row [lindex [curves_rows [file join $dir offset.tab]] 2]
    test::record curves_offset_sign [expr {[near [lindex $row 3] 29.5]}] "row $row"
}
curves_fails curves_offset_too_many {curves::offset $dir [file join $dir x.tab] 2}
curves_fails curves_offset_too_few {curves::offset $dir [file join $dir x.tab] 4}
set dir [test::folder curves_offset_missing]
offset_log $dir 1
offset_log $dir 2 offset_out_mv_2
curves_fails curves_offset_missing_figure {curves::offset $dir [file join $dir x.tab] 2}
set dir [test::folder curves_offset_garbled]
offset_log $dir 1
offset_log $dir 2 "" offset_pin_mv_3
curves_fails curves_offset_garbled {curves::offset $dir [file join $dir x.tab] 2}
