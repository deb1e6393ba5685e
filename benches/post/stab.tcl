# Phase margins, unity-gain frequencies and mid-supply loop gain of both buffers.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] loop.tcl]

wave::guard {
    set dir [wave::run_dir]
    set f [open [file join $dir stab.idx] r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] != 12} {
        error "expected 12 stability cases (2 buffers, 2 modes, 3 levels), found [llength $lines]"
    }

    set levels {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 5 || [lindex $w 0] ne "case"} {
            error "stab.idx: unreadable line '$line'"
        }
        lassign $w - n buffer trk level
        if {![string is double -strict $trk] || ![string is double -strict $level]} {
            error "stab.idx: unreadable line '$line'"
        }
        set mode [expr {$trk > 0 ? "track" : "hold"}]
        if {$buffer ni {pin out}} {
            error "stab.idx: unknown case '$line'"
        }
        set tf [loop::tian [loop::read_run [file join $dir stab_v_$n]] \
                           [loop::read_run [file join $dir stab_i_$n]]]
        lassign [loop::margins $tf] fc pm gain
        lappend result($buffer,$mode) [list $level $fc $pm $gain]
        if {$level ni $levels} {
            lappend levels $level
        }
    }
    if {[llength $levels] != 3} {
        error "expected three levels, found $levels"
    }
    set mid [lindex [lsort -real $levels] 1]

    set gain_mid ""
    foreach buffer {pin out} {
        foreach mode {track hold} {
            if {![info exists result($buffer,$mode)] || [llength $result($buffer,$mode)] != 3} {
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
                if {$level == $mid && ($gain_mid eq "" || $gain < $gain_mid)} {
                    set gain_mid $gain
                }
            }
            wave::figure pm_${buffer}_$mode $pm_min
            wave::figure fu_${buffer}_${mode}_mhz [expr {$fc_min / 1e6}]
        }
    }
    wave::figure gain_mid_db $gain_mid
}
