# Guard-speed probe (benches/guard/stab_*.spice): phase margin and unity-gain frequency of every
# loop of a candidate, by Tian's method, at 0.1 V, 0.3 V and vdd/2, in track and in the
# bootstrapped hold.
#
#   tclsh benches/post/guard_stab.tcl LOOP ...     the loops the candidate has (pin, fast, out)
#
# stab.idx holds one line a case:
#   case N LOOP MODE LEVEL PIN GUARD OUT LATCH VDD
# with the loop, track or hold, the case's level, then PIN, GUARD, OUT and the BOOT latch node at
# the case's operating point, and the supply. Every named loop must have a case at each level in
# each mode, and no other loop may appear. The run must have found each operating point at DC
# (no transient fallback), with the BOOT latch high (bootstrapped), PIN within pin_tol of the
# level, and GUARD and OUT within level_tol of it (one offset, no mismatch).
#
# Figures: pm_LOOP_MODE (the smallest over the levels, deg), pm_LOOP_MODE_level_v (where it is),
# fu_LOOP_MODE_mhz (at that level), pm_min (over every loop, mode and level), guard_dc_mv
# (the largest abs(GUARD - PIN) over the cases, mV).
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] loop.tcl]

set pin_tol 1e-3
set level_tol 5e-3

wave::guard {
    set loops $argv
    if {[llength $loops] == 0} {
        error "no loops named: usage guard_stab.tcl LOOP ..."
    }
    foreach lp $loops {
        if {$lp ni {pin fast out}} {
            error "unknown loop '$lp' (pin, fast, out)"
        }
    }
    set dir [wave::run_dir]
    wave::dc_only $dir
    set path [file join $dir stab.idx]
    if {![file readable $path]} {
        error "no case index $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f

    set levels {}
    set guard_dc 0.0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 10 || [lindex $w 0] ne "case" || [lindex $w 3] ni {track hold}} {
            error "$path: unreadable line '$line'"
        }
        lassign [lrange $w 1 end] n lp mode level vpin vguard vout latch vdd
        foreach value [list $n $level $vpin $vguard $vout $latch $vdd] {
            if {![wave::number $value]} {
                error "$path: unreadable line '$line'"
            }
        }
        if {$lp ni $loops} {
            error "case $n: loop '$lp' is not one of the candidate's loops ($loops)"
        }
        if {$latch < $vdd / 2} {
            error "case $n ($lp, $mode): BOOT latch at $latch V, not the bootstrapped mode"
        }
        wave::at_level "case $n ($lp, $mode): PIN" $vpin $level $pin_tol
        wave::at_level "case $n ($lp, $mode): GUARD" $vguard $level $level_tol
        wave::at_level "case $n ($lp, $mode): OUT" $vout $level $level_tol
        set guard_dc [expr {max($guard_dc, abs($vguard - $vpin))}]
        if {[info exists seen($lp,$mode,$level)]} {
            error "case $n repeats loop $lp in $mode at $level V"
        }
        set seen($lp,$mode,$level) 1
        set tf [loop::tian [loop::read_run [file join $dir stab_v_$n]] \
                           [loop::read_run [file join $dir stab_i_$n]]]
        lassign [loop::margins $tf] fc pm gain
        lappend result($lp,$mode) [list $level $fc $pm]
        if {[lsearch -real $levels $level] < 0} {
            lappend levels $level
        }
    }
    if {![info exists vdd]} {
        error "$path holds no case"
    }
    set levels [lsort -real $levels]
    set want [list 0.1 0.3 [expr {$vdd / 2}]]
    if {[llength $levels] != 3} {
        error "expected the levels $want V, found $levels"
    }
    foreach a $levels b $want {
        if {abs($a - $b) > 1e-6} {
            error "expected the levels $want V, found $levels"
        }
    }

    set pm_all ""
    foreach lp $loops {
        foreach mode {track hold} {
            if {![info exists result($lp,$mode)] || [llength $result($lp,$mode)] != 3} {
                error "loop $lp in $mode: expected a case at each of the levels $want V"
            }
            set worst ""
            foreach row $result($lp,$mode) {
                if {$worst eq "" || [lindex $row 2] < [lindex $worst 2]} {
                    set worst $row
                }
            }
            lassign $worst level fc pm
            wave::figure pm_${lp}_$mode $pm
            wave::figure pm_${lp}_${mode}_level_v $level
            wave::figure fu_${lp}_${mode}_mhz [expr {$fc / 1e6}]
            if {$pm_all eq "" || $pm < $pm_all} {
                set pm_all $pm
            }
        }
    }
    wave::figure pm_min $pm_all
    wave::figure guard_dc_mv [expr {1e3 * $guard_dc}]
}
