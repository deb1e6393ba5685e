# Buffer offsets: worst of both buffers at 0.1 V, vdd/2 and vdd-0.1 V, and over the levels.
# The levels are the flats of one quasi-static transient that starts from a DC operating point;
# offset_read.dat gives each read time and how long before it the settling check looks. Each read
# must have settled (an offset that moved by more than 5 uV in that time fails), and GUARD, HOLD
# and OUT must sit at the read's level.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] table.tcl]

# GUARD and HOLD lie one buffer's offset from the level, OUT two: twice the offset row (5 mV a
# buffer) still holds a sample at the row on both buffers; a node further off is not at the
# level, whatever the offsets.
set level_tol 10e-3
# how far an offset may move over the settling check's time: 0.1% of the 5 mV row
set settle_tol 5e-6

wave::guard {
    set dir [wave::run_dir]
    wave::dc_only $dir
    set data [wave::read [file join $dir offset.dat]]
    set time [wave::column $data time]
    set reads [table::read [file join $dir offset_read.dat] read 4]
    set vdd [lindex [wave::column $data v(vdd)] 0]
    set columns {}
    foreach name {v(src) osp oso v(xdut.guard) v(xdut.xcore.hold) v(out)} {
        dict set columns $name [wave::column $data $name]
    }
    # levels are set on the source; the pin lies a few nV from it
    set pin {}
    set osp {}
    set oso {}
    set guards {}
    set holds {}
    set outs {}
    foreach row $reads {
        lassign $row tag k t dt
        if {$dt <= 0 || $t - $dt < [lindex $time 0]} {
            error "read $k at $t s: no settling window of $dt s inside the record"
        }
        foreach name {osp oso} {
            set now [wave::at $time [dict get $columns $name] $t]
            set before [wave::at $time [dict get $columns $name] [expr {$t - $dt}]]
            if {abs($now - $before) > $settle_tol} {
                error [format "read %s at %.6g s: %s moved by %.3g uV in the last %.3g us, not settled" \
                    $k $t $name [expr {1e6 * ($now - $before)}] [expr {1e6 * $dt}]]
            }
        }
        lappend pin [wave::at $time [dict get $columns v(src)] $t]
        lappend osp [wave::at $time [dict get $columns osp] $t]
        lappend oso [wave::at $time [dict get $columns oso] $t]
        lappend guards [wave::at $time [dict get $columns v(xdut.guard)] $t]
        lappend holds [wave::at $time [dict get $columns v(xdut.xcore.hold)] $t]
        lappend outs [wave::at $time [dict get $columns v(out)] $t]
    }
    if {[llength $pin] < 17} {
        error "the record has [llength $pin] levels, expected at least 17"
    }
    foreach p [lrange $pin 1 end] q [lrange $pin 0 end-1] {
        if {$p <= $q} {
            error "the levels do not rise monotonically"
        }
    }

    # every level's nodes at the level
    foreach level $pin guard $guards hold $holds out $outs {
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
