# guard_lag.tcl (guard-speed probe) on records with known lags

# The probe's record: supply up at 1 us, the source at 0.1 V with full-scale edges at 8 and
# 18 us (track) and 28 and 38 us (hold: TRACK falls at 27 us). PIN follows the source; GUARD
# follows PIN 1 mV off, and lags it by the edge's height (V) over the 200 ns after each edge
# (below PIN on a rise, above on a fall). GL and GU sit on GUARD. opts: heights {tr tf hr hf};
# edges (which of the four to draw); unsettled (an edge before which GUARD sits 30 mV off);
# log (run.log's text, or "none").
proc lag_record {dir heights {opts {}}} {
    set o [dict merge {edges {0 1 2 3} unsettled -1 log ""} $opts]
    set vdd 1.8
    set lo 0.1
    set hi [expr {$vdd - 0.1}]
    set times {8e-6 18e-6 28e-6 38e-6}
    set text "time pin src guard gl gu track supply\n"
    for {set i 0} {$i <= 9600} {incr i} {
        set x [expr {$i * 5e-9}]
        set supply [expr {$x < 1e-6 ? $vdd * $x / 1e-6 : $vdd}]
        set src [expr {$x < 1e-6 ? $lo * $x / 1e-6 : $lo}]
        set lag 0.001
        foreach k {0 1 2 3} te $times height $heights {
            if {$k ni [dict get $o edges]} {
                continue
            }
            set rise [expr {$k % 2 == 0}]
            if {$x >= $te} {
                set u [expr {min(1.0, ($x - $te) / 2e-9)}]
                set src [expr {$rise ? $lo + ($hi - $lo) * $u : $hi - ($hi - $lo) * $u}]
                if {$x < $te + 200e-9} {
                    set lag [expr {$rise ? -$height : $height}]
                } else {
                    set lag 0.001
                }
            } elseif {$k == [dict get $o unsettled] && $x > $te - 300e-9} {
                set lag 0.03
            }
        }
        set guard [expr {$src + $lag}]
        set track [expr {$x < 27e-6 ? $supply : 0.0}]
        append text "$x $src $src $guard $guard $guard $track $supply\n"
    }
    test::write $dir lag.dat $text
    set log [dict get $o log]
    if {$log eq ""} {
        set log "Note: Simulation executed from .control section\n"
    }
    if {$log ne "none"} {
        test::write $dir run.log $log
    }
}

# KNOWN ANSWERS, the worst edge in each place in turn
set dir [test::folder guard_lag_known]
lag_record $dir {0.10 0.15 0.12 0.05}
test::expect guard_lag_known guard_lag.tcl $dir {lag_track_rise_mv 100 lag_track_fall_mv 150
    lag_hold_rise_mv 120 lag_hold_fall_mv 50 lag_max_mv 150 fwd_j2_mv 150 fwd_j3_mv 120}
set dir [test::folder guard_lag_worst_hold_rise]
lag_record $dir {0.10 0.05 0.30 0.20}
test::expect guard_lag_worst_hold_rise guard_lag.tcl $dir {lag_hold_rise_mv 300 lag_hold_fall_mv 200
    lag_max_mv 300 fwd_j2_mv 200 fwd_j3_mv 300}
set dir [test::folder guard_lag_worst_first]
lag_record $dir {0.40 0.05 0.30 0.20}
test::expect guard_lag_worst_first guard_lag.tcl $dir {lag_track_rise_mv 400 lag_max_mv 400 fwd_j3_mv 400}

# AN EDGE MISSING, GUARD NOT SETTLED BEFORE AN EDGE, a fallback log, no log: no figure
set dir [test::folder guard_lag_no_hold_fall]
lag_record $dir {0.10 0.15 0.12 0.05} {edges {0 1 2}}
test::expect_fail guard_lag_no_hold_fall guard_lag.tcl $dir
set dir [test::folder guard_lag_unsettled]
lag_record $dir {0.10 0.15 0.12 0.05} {unsettled 2}
test::expect_fail guard_lag_unsettled guard_lag.tcl $dir
set dir [test::folder guard_lag_transient_op]
lag_record $dir {0.10 0.15 0.12 0.05} {log "Note: Transient op started\nNote: Transient op finished successfully\n"}
test::expect_fail guard_lag_transient_op guard_lag.tcl $dir
set dir [test::folder guard_lag_no_log]
lag_record $dir {0.10 0.15 0.12 0.05} {log none}
test::expect_fail guard_lag_no_log guard_lag.tcl $dir

# MISSING AND GARBLED RECORDS
set dir [test::folder guard_lag_missing]
test::write $dir run.log "Note: Simulation executed from .control section\n"
test::expect_fail guard_lag_missing guard_lag.tcl $dir
set dir [test::folder guard_lag_garbled]
lag_record $dir {0.10 0.15 0.12 0.05}
set f [open [file join $dir lag.dat]]
set text [read $f]
close $f
set lines [split $text \n]
set row [lindex $lines 2000]
test::write $dir lag.dat [join [lreplace $lines 2000 2000 [lreplace $row 3 3 abc]] \n]
test::expect_fail guard_lag_garbled guard_lag.tcl $dir
set dir [test::folder guard_lag_no_column]
lag_record $dir {0.10 0.15 0.12 0.05}
set f [open [file join $dir lag.dat]]
set text [read $f]
close $f
test::write $dir lag.dat [string map {"gl gu" "gl gx"} $text]
test::expect_fail guard_lag_no_column guard_lag.tcl $dir
