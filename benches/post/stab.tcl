# Phase margins, unity-gain frequencies and loop gains of both buffers, in track, in the
# bootstrapped hold and (extra prints) in the rails-tied hold, over seven levels.
# The run must have found each case's operating point at DC, with HOLD, GUARD and OUT at the
# case's level: a figure read elsewhere is not the case's.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] loop.tcl]

# HOLD is set to the level by the bench; GUARD and OUT lie one buffer's offset from it
# (the offset row allows 5 mV a buffer, and these runs have no mismatch).
set level_tol 5e-3
set n_levels 7

wave::guard {
    set dir [wave::run_dir]
    wave::dc_only $dir
    set cases [loop::read_index [file join $dir stab.idx]]
    set expected [expr {2 * 3 * $n_levels}]
    if {[llength $cases] != $expected} {
        error "expected $expected stability cases (2 buffers, 3 modes, $n_levels levels), found [llength $cases]"
    }

    set levels {}
    foreach case $cases {
        dict with case {
            # the drivers' BOOT latch must hold the mode the case claims
            if {($latch > $vdd / 2) != ($boot > $vdd / 2)} {
                error "case $n ($buffer, $mode): BOOT latch at $latch V with BOOT at $boot V"
            }
            foreach node {hold guard out} {
                wave::at_level "case $n ($buffer, $mode): [string toupper $node]" [set $node] \
                    $level $level_tol
            }
            set tf [loop::tian [loop::read_run [file join $dir stab_v_$n]] \
                               [loop::read_run [file join $dir stab_i_$n]]]
            lassign [loop::margins $tf] fc pm gain
            lappend result($buffer,$mode) [list $level $fc $pm $gain]
            if {$level ni $levels} {
                lappend levels $level
            }
        }
    }
    if {[llength $levels] != $n_levels} {
        error "expected $n_levels levels, found [llength $levels]: $levels"
    }
    set levels [lsort -real $levels]
    set low [lindex $levels 0]
    set high [lindex $levels end]
    set mid [lindex $levels [expr {$n_levels / 2}]]
    set vdd [dict get [lindex $cases 0] vdd]
    if {abs($low - 0.1) > 1e-6 || abs($high - ($vdd - 0.1)) > 1e-6 || abs($mid - $vdd / 2) > 1e-6} {
        error "levels $levels do not run from 0.1 V through vdd/2 to vdd-0.1 V at vdd = $vdd V"
    }

    # gain_mid_db: smallest loop gain at vdd/2; gain_ends_db: at 0.1 V and vdd-0.1 V; both in
    # track and in the bootstrapped hold, of either buffer
    set gain_mid ""
    set gain_ends ""
    foreach buffer {pin out} {
        set ends_buffer ""
        foreach mode {track hold hold_ref} {
            if {![info exists result($buffer,$mode)] || [llength $result($buffer,$mode)] != $n_levels} {
                error "missing cases for $buffer $mode"
            }
            set pm_min ""
            set fc_min ""
            foreach row $result($buffer,$mode) {
                lassign $row level fc pm gain
                if {$pm_min eq "" || $pm < $pm_min} {
                    set pm_min $pm
                }
                if {$fc_min eq "" || $fc < $fc_min} {
                    set fc_min $fc
                }
                if {$mode eq "hold_ref"} {
                    continue
                }
                if {$level == $mid && ($gain_mid eq "" || $gain < $gain_mid)} {
                    set gain_mid $gain
                }
                if {($level == $low || $level == $high) && ($ends_buffer eq "" || $gain < $ends_buffer)} {
                    set ends_buffer $gain
                }
            }
            wave::figure pm_${buffer}_$mode $pm_min
            wave::figure fu_${buffer}_${mode}_mhz [expr {$fc_min / 1e6}]
        }
        wave::figure gain_ends_${buffer}_db $ends_buffer
        if {$gain_ends eq "" || $ends_buffer < $gain_ends} {
            set gain_ends $ends_buffer
        }
    }
    wave::figure gain_mid_db $gain_mid
    wave::figure gain_ends_db $gain_ends
}
