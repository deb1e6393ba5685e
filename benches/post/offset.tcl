# Buffer offsets: worst of both buffers at 0.1 V, vdd/2 and vdd-0.1 V, and over the sweep.
# Every point must be a DC operating point with GUARD, HOLD and OUT at the point's level.
source [file join [file dirname [info script]] wave.tcl]

# GUARD and HOLD lie one buffer's offset from the level, OUT two: twice the offset row (5 mV a
# buffer) still holds a sample at the row on both buffers; a node further off is not at the
# level, whatever the offsets.
set level_tol 10e-3

wave::guard {
    set dir [wave::run_dir]
    wave::dc_only $dir
    set data [wave::read [file join $dir offset.dat]]
    set vdd [lindex [wave::column $data v(vdd)] 0]
    # levels are set on the source, the sweep's scale; the pin lies a few nV from it
    set pin [wave::column $data [lindex [dict keys $data] 0]]
    set osp [wave::column $data osp]
    set oso [wave::column $data oso]
    if {[llength $pin] < 17} {
        error "the sweep has [llength $pin] points, expected at least 17"
    }
    foreach p [lrange $pin 1 end] q [lrange $pin 0 end-1] {
        if {$p <= $q} {
            error "the sweep does not rise monotonically"
        }
    }

    # every point of the sweep at its level
    foreach level $pin guard [wave::column $data v(xdut.guard)] hold [wave::column $data v(xdut.xcore.hold)] \
            out [wave::column $data v(out)] {
        foreach node {guard hold out} {
            wave::at_level "[string toupper $node] at the point $level V" [set $node] $level $level_tol
        }
    }

    set worst 0.0
    set k 0
    foreach level [list 0.1 [expr {$vdd / 2}] [expr {$vdd - 0.1}]] {
        incr k
        set a [wave::at $pin $osp $level]
        set b [wave::at $pin $oso $level]
        wave::figure offset_pin_mv_$k [expr {1e3 * $a}]
        wave::figure offset_out_mv_$k [expr {1e3 * $b}]
        set worst [expr {max($worst, abs($a), abs($b))}]
    }
    wave::figure offset_max [expr {1e3 * $worst}]

    set sweep 0.0
    foreach a $osp b $oso {
        set sweep [expr {max($sweep, abs($a), abs($b))}]
    }
    wave::figure offset_sweep [expr {1e3 * $sweep}]
}
