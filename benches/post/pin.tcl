# Pin current ratio, rails-tied over bootstrapped, per level and worst.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] table.tcl]

wave::guard {
    set rows [table::read [file join [wave::run_dir] pin.dat] {point transient} 4]
    set points [table::select $rows point]
    if {[llength $points] != 10} {
        error "expected 10 pin points (5 levels, 2 modes), found [llength $points]"
    }

    set worst ""
    set k 0
    foreach {boot ref} $points {
        incr k
        lassign $boot - level mode_b i_boot
        lassign $ref - level_r mode_r i_ref
        if {$mode_b != 1 || $mode_r != 0 || $level != $level_r} {
            error "pin point $k is not a bootstrapped and rails-tied pair at one level"
        }
        if {$i_boot == 0} {
            error "pin point $k: bootstrapped current is exactly zero"
        }
        set ratio [expr {abs($i_ref) / abs($i_boot)}]
        wave::figure i_boot_pa_$k [expr {1e12 * $i_boot}]
        wave::figure i_ref_pa_$k [expr {1e12 * $i_ref}]
        wave::figure ratio_$k $ratio
        if {$worst eq "" || $ratio < $worst} {
            set worst $ratio
        }
    }
    wave::figure ratio_min $worst

    # transient check against the operating point at the same level
    set tran [table::select $rows transient]
    if {[llength $tran] != 1} {
        error "expected one transient check, found [llength $tran]"
    }
    lassign [lindex $tran 0] - level - i_tran
    lassign [lindex $points 4] - level_dc - i_dc
    if {$level != $level_dc} {
        error "transient check at $level V has no operating point at that level"
    }
    wave::figure tran_dev_pa [expr {1e12 * abs($i_tran - $i_dc)}]
}
