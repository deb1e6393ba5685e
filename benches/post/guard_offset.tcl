# Guard-speed probe (benches/guard/offset_*.spice): GUARD's DC error against PIN at 0.1 V and
# vdd-0.1 V, one run (one mismatch sample).
#
# offset.txt holds one line a level:
#   level LEVEL PIN GUARD B VDD
# with the level asked for, then PIN, GUARD and the pin buffer's output node B at the level's
# operating point, and the supply. The run must have found each operating point at DC (no
# transient fallback), with both levels present once, and PIN within pin_tol of its level.
#
# Figures: vos_lo_mv and vos_hi_mv (GUARD - PIN at 0.1 V and vdd-0.1 V, mV, signed), b_lo_v and
# b_hi_v (B there: the composite's null, which must stay clear of the rails).
source [file join [file dirname [info script]] wave.tcl]

set pin_tol 1e-3

wave::guard {
    set dir [wave::run_dir]
    wave::dc_only $dir
    set path [file join $dir offset.txt]
    if {![file readable $path]} {
        error "no level record $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 6 || [lindex $w 0] ne "level"} {
            error "$path: unreadable line '$line'"
        }
        lassign [lrange $w 1 end] level vpin vguard vb vdd
        foreach value [list $level $vpin $vguard $vb $vdd] {
            if {![wave::number $value]} {
                error "$path: unreadable line '$line'"
            }
        }
        if {abs($level - 0.1) < 1e-6} {
            set end lo
        } elseif {abs($level - ($vdd - 0.1)) < 1e-6} {
            set end hi
        } else {
            error "$path: level $level V is neither 0.1 V nor vdd-0.1 V (vdd $vdd V)"
        }
        if {[info exists vos($end)]} {
            error "$path: the level $level V appears twice"
        }
        wave::at_level "PIN at the level $level V" $vpin $level $pin_tol
        set vos($end) [expr {1e3 * ($vguard - $vpin)}]
        set b($end) $vb
    }
    foreach end {lo hi} {
        if {![info exists vos($end)]} {
            error "$path: no operating point at [expr {$end eq "lo" ? "0.1 V" : "vdd-0.1 V"}]"
        }
    }
    foreach end {lo hi} {
        wave::figure vos_${end}_mv $vos($end)
    }
    foreach end {lo hi} {
        wave::figure b_${end}_v $b($end)
    }
}
