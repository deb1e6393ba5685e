# Pin current ratio, rails-tied over bootstrapped, per level and worst.
# The levels are read from one transient, in order up then down, and again at DC, where each
# level is solved once; the worst ratio is taken over both, and their difference is printed.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] table.tcl]

wave::guard {
    set dir [wave::run_dir]

    # DC POINTS: a bootstrapped and a rails-tied point at each of the three levels, rising
    set points [table::read [file join $dir pin.dat] {point} 4]
    if {[llength $points] != 6} {
        error "expected 6 pin points (3 levels, 2 modes), found [llength $points]"
    }
    set dc {}
    set k 0
    foreach {boot ref} $points {
        incr k
        lassign $boot - level mode_b i_boot
        lassign $ref - level_r mode_r i_ref
        if {$mode_b != 1 || $mode_r != 0 || $level != $level_r} {
            error "pin point $k is not a bootstrapped and rails-tied pair at one level"
        }
        if {[llength $dc] > 0 && $level <= [lindex $dc end 0]} {
            error "pin point $k: the DC levels do not rise"
        }
        lappend dc [list $level $i_boot $i_ref]
    }

    # TRANSIENT: bootstrapped 8 to 10 us after BOOT rises, rails-tied 2 to 3.5 us after it falls
    set data [wave::read [file join $dir pin_tran.dat]]
    set t [wave::column $data time]
    set src [wave::column $data v(src)]
    set boot [wave::column $data v(boot)]
    set ipin [wave::column $data ipin]
    set half [expr {[tcl::mathfunc::max {*}$boot] / 2}]
    set rises [wave::crossings $t $boot $half rise]
    set falls [wave::crossings $t $boot $half fall]
    if {[llength $rises] != 5 || [llength $falls] != 5} {
        error "expected 5 bootstrapped parts in the transient, found [llength $rises] rises and [llength $falls] falls"
    }

    set worst ""
    set deviation 0.0
    set k 0
    set used {}
    foreach rise $rises fall $falls {
        incr k
        # the DC point at this level of the transient (a DC point has no history)
        set level_tran [wave::at $t $src [expr {$rise + 10e-6}]]
        set point ""
        foreach p $dc {
            if {abs([lindex $p 0] - $level_tran) <= 1e-6} {
                set point $p
            }
        }
        if {$point eq ""} {
            error "level $k: no DC point at the transient's level $level_tran V"
        }
        dict set used [lindex $point 0] 1
        lassign $point level dc_boot dc_ref
        if {$fall - $rise < 10.2e-6} {
            error "level $k: bootstrapped for [expr {$fall - $rise}] s, shorter than the reading window"
        }
        # the level holds through both windows: the source at their ends is the operating point's
        foreach when [list [expr {$rise + 10e-6}] [expr {$fall + 3.5e-6}]] {
            set level_tran [wave::at $t $src $when]
            if {abs($level_tran - $level) > 1e-6} {
                error "level $k: the transient is at $level_tran V at $when s where the operating point is at $level V"
            }
        }
        set i_boot [wave::mean $t $ipin [expr {$rise + 8e-6}] [expr {$rise + 10e-6}]]
        set i_ref [wave::mean $t $ipin [expr {$fall + 2e-6}] [expr {$fall + 3.5e-6}]]
        if {$i_boot == 0 || $dc_boot == 0} {
            error "level $k: bootstrapped current is exactly zero"
        }
        set ratio [expr {abs($i_ref) / abs($i_boot)}]
        set ratio_dc [expr {abs($dc_ref) / abs($dc_boot)}]
        wave::figure i_boot_pa_$k [expr {1e12 * $i_boot}]
        wave::figure i_ref_pa_$k [expr {1e12 * $i_ref}]
        wave::figure ratio_$k $ratio
        wave::figure dc_ratio_$k $ratio_dc
        foreach r [list $ratio $ratio_dc] {
            if {$worst eq "" || $r < $worst} {
                set worst $r
            }
        }
        set deviation [expr {max($deviation, abs($i_boot - $dc_boot))}]
    }
    if {[dict size $used] != [llength $dc]} {
        error "a DC level matches no level of the transient"
    }
    wave::figure ratio_min $worst
    # the transient against the operating points, bootstrapped: history and settling
    wave::figure tran_dev_pa [expr {1e12 * $deviation}]
}
