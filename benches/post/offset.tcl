# Buffer offsets: worst of both buffers at 0.1 V, vdd/2 and vdd-0.1 V, and over the sweep.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] offset.dat]]
    set vdd [lindex [wave::column $data v(vdd)] 0]
    # levels are set on the source, the sweep's scale; the pin lies a few nV from it
    set pin [wave::column $data [lindex [dict keys $data] 0]]
    set osp [wave::column $data osp]
    set oso [wave::column $data oso]
    if {[llength $pin] < 33} {
        error "the sweep has [llength $pin] points, expected at least 33"
    }
    foreach p [lrange $pin 1 end] q [lrange $pin 0 end-1] {
        if {$p <= $q} {
            error "the sweep does not rise monotonically"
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
