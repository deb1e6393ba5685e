# Hold-node leakage of the T-switch: the current that the forcing source supplies to HOLD,
# which the hold capacitor would lose in a real hold. One line a DC point:
# "point LEVEL SIGN CURRENT VMID", levels up then down, the offset of either sign.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set path [file join [wave::run_dir] tsw_leak.dat]
    if {![file readable $path]} {
        error "no data file $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] != 10} {
        error "expected 10 points (5 levels, 2 signs), found [llength $lines]"
    }
    set worst ""
    set k 0
    foreach line $lines {
        incr k
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || [lindex $words 0] ne "point"} {
            error "point $k is garbled: '$line'"
        }
        lassign [lrange $words 1 end] level sign current vmid
        foreach value [list $level $sign $current $vmid] {
            if {![wave::number $value]} {
                error "point $k: '$value' is not a number"
            }
        }
        # S3 holds MID on FB; a MID far from the level is a hold that is not bootstrapped
        if {abs($vmid - $level) > 0.05} {
            error "point $k: MID at $vmid V, not near the level $level V"
        }
        set pa [expr {1e12 * $current}]
        wave::figure leak_pa_$k $pa
        if {$worst eq "" || abs($pa) > $worst} {
            set worst [expr {abs($pa)}]
        }
    }
    wave::figure leak_max_pa $worst
}
