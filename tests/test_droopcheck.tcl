# droopcheck.tcl: slopes of OUT in the floating holds, known piecewise-linear records

# Three holds as in the deck; in each of the last two, OUT moves at slope e (V/s) for the
# first split seconds of the hold (50 us) and at slope b after it.
proc droop_record {dir mid low {holds 3} {split 50e-6}} {
    set vdd 1.8
    set edges {0 1e-6 31e-6 32e-6 1032e-6 1033e-6 2033e-6 2034e-6}
    set t {}
    for {set k 0} {$k <= 8136} {incr k} {
        lappend t [expr {$k * 0.25e-6}]
    }
    foreach e [lrange $edges 1 end-1] {
        lappend t [expr {$e + 2e-9}]
    }
    set t [lsort -real -unique $t]
    set src {}
    set track {}
    set out {}
    foreach x $t {
        set level [expr {$x < 31.01e-6 ? 1.7 : ($x < 1032.01e-6 ? 0.9 : 0.1)}]
        set high [expr {$x <= 1e-6 || ($x > 31e-6 + 1e-9 && $x <= 32e-6)
                        || ($x > 1032e-6 + 1e-9 && $x <= 1033e-6) || $x > 2033e-6 + 1e-9}]
        if {$holds < 3 && $x > 1032e-6} {
            set high 1
        }
        lappend src $level
        lappend track [expr {$high ? $vdd : 0.0}]
        set v $level
        foreach {t0 slopes} [list 32.002e-6 $mid 1033.002e-6 $low] {
            lassign $slopes e b
            if {$x > $t0 && $x < $t0 + 1000e-6} {
                set dt [expr {$x - $t0}]
                set v [expr {$level + ($dt < $split ? $e * $dt : $e * $split + $b * ($dt - $split))}]
            }
        }
        lappend out $v
    }
    test::wrdata $dir droopcheck.dat {time v(src) v(track) v(out)} [list $t $src $track $out]
}

set dir [test::folder droopcheck_known]
droop_record $dir {-20 -1.5} {3 0.8}
test::expect droopcheck_known droopcheck.tcl $dir \
    {slope_early_mid_mvms -20 slope_long_mid_mvms -1.5 slope_early_low_mvms 3 slope_long_low_mvms 0.8}

set dir [test::folder droopcheck_swapped]
droop_record $dir {3 0.8} {-20 -1.5}
test::expect droopcheck_swapped droopcheck.tcl $dir \
    {slope_early_mid_mvms 3 slope_long_mid_mvms 0.8 slope_early_low_mvms -20 slope_long_low_mvms -1.5}

# the early window is the droop bench's, 10 to 12 us into the hold: here the slope changes 13 us in
set dir [test::folder droopcheck_early_window]
droop_record $dir {-20 -1.5} {3 0.8} 3 13e-6
test::expect droopcheck_early_window droopcheck.tcl $dir \
    {slope_early_mid_mvms -20 slope_long_mid_mvms -1.5 slope_early_low_mvms 3 slope_long_low_mvms 0.8}

set dir [test::folder droopcheck_two_holds]
droop_record $dir {-20 -1.5} {3 0.8} 2
test::expect_fail droopcheck_two_holds droopcheck.tcl $dir

set dir [test::folder droopcheck_far]
droop_record $dir {-2000 -1.5} {3 0.8}
test::expect_fail droopcheck_out_off_level droopcheck.tcl $dir

set dir [test::folder droopcheck_missing]
test::expect_fail droopcheck_missing_file droopcheck.tcl $dir
