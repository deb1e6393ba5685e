# Phase margins, unity-gain frequencies and mid-supply loop gain of both buffers, in track,
# in the bootstrapped hold and (extra prints) in the rails-tied hold.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] loop.tcl]

wave::guard {
    set dir [wave::run_dir]
    set f [open [file join $dir stab.idx] r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] != 18} {
        error "expected 18 stability cases (2 buffers, 3 modes, 3 levels), found [llength $lines]"
    }

    # the supply is the highest control level of the record
    set vdd 0.0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 7 || [lindex $w 0] ne "case"} {
            error "stab.idx: unreadable line '$line'"
        }
        foreach value [lrange $w 3 6] {
            if {![wave::number $value]} {
                error "stab.idx: unreadable line '$line'"
            }
        }
        set vdd [expr {max($vdd, [lindex $w 3], [lindex $w 5])}]
    }
    if {$vdd < 1.0} {
        error "stab.idx: no case at full supply"
    }

    set levels {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] - n buffer trk level boot latch
        if {$buffer ni {pin out}} {
            error "stab.idx: unknown case '$line'"
        }
        if {$trk > $vdd / 2} {
            set mode track
        } elseif {$boot > $vdd / 2} {
            set mode hold
        } else {
            set mode hold_ref
        }
        # the drivers' BOOT latch must hold the mode the case claims
        if {($latch > $vdd / 2) != ($boot > $vdd / 2)} {
            error "case $n ($buffer, $mode): BOOT latch at $latch V with BOOT at $boot V"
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
        foreach mode {track hold hold_ref} {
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
                if {$mode ne "hold_ref" && $level == $mid && ($gain_mid eq "" || $gain < $gain_mid)} {
                    set gain_mid $gain
                }
            }
            wave::figure pm_${buffer}_$mode $pm_min
            wave::figure fu_${buffer}_${mode}_mhz [expr {$fc_min / 1e6}]
        }
    }
    wave::figure gain_mid_db $gain_mid
}
