# buf_op bench: the buffer alone as a follower at seven levels (benches/buf_op.spice). From
# ngspice's "show all" tables (buf_op_K.txt) and the levels (buf_op_levels.dat):
# - stack_K: the eight devices with the least headroom (|Vds| - |Vdsat|, mV) among those that
#   carry over 0.2 uA, a text line for the stack table; margin_min_mv_K, the least of them;
# - copy_tail_pct_K and copy_feed_pct_K: MNT's and MNF's currents against MNSW's, scaled by
#   their widths and multipliers, in percent off a perfect copy;
# - idd_buf_ua_K: the buffer's own supply current (its VDD pin, the bias block apart);
# - copy_worst_pct: the largest magnitude of both, over the levels where MNSW carries at least
#   90% of its largest current: the hand-over done, MSW steers the whole tail into the NMOS
#   pair. Inside the hand-over (at 1.62 V, -40 C, from about 0.5 to 0.75 V) ntail has too
#   little room for MNT's cascode, and copy_tail_pct_K says by how much it falls short there.
# Needs the schematic's device names (signoff sim ... --schematic). A level whose OUT is more
# than 10 mV off, a run that fell back to the transient operating point, a table that is not
# ngspice's, or a device missing from it fails the run.
source [file join [file dirname [info script]] wave.tcl]

namespace eval bufop {}

# dict: device (the schematic's name, lower case) -> dict parameter -> value, for the devices
# inside xdut, from one "show all" listing: blocks of a "device" line of names, then one line
# per parameter with a value for each name
proc bufop::read_show {path} {
    set text [wave::text $path "operating-point table"]
    set names {}
    set result {}
    set rows 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq "device"} {
            set names {}
            foreach w [lrange $words 1 end] {
                if {[regexp {^m\.xdut\.([^.]+)\.} $w -> dev]} {
                    lappend names $dev
                } else {
                    lappend names ""
                }
            }
            continue
        }
        if {$names eq "" || [llength $words] != [llength $names] + 1} {
            continue
        }
        set param [lindex $words 0]
        foreach dev $names value [lrange $words 1 end] {
            if {$dev ne "" && [wave::number $value]} {
                dict set result $dev $param $value
                incr rows
            }
        }
    }
    if {$rows == 0} {
        error "$path holds no device of xdut with a numeric operating point"
    }
    return $result
}

proc bufop::get {ops dev param path} {
    if {![dict exists $ops $dev $param]} {
        error "$path: no $param for $dev"
    }
    return [dict get $ops $dev $param]
}

# {margin_mv device} pairs, least first, of the devices that carry over 0.2 uA (no dummies)
proc bufop::margins {ops path} {
    set list {}
    dict for {dev p} $ops {
        if {[string match xmd_* $dev] || ![dict exists $p id]} {
            continue
        }
        if {abs([dict get $p id]) <= 0.2e-6} {
            continue
        }
        set m [expr {1e3 * (abs([bufop::get $ops $dev vds $path]) - abs([bufop::get $ops $dev vdsat $path]))}]
        lappend list [list $m $dev]
    }
    if {[llength $list] == 0} {
        error "$path: no device carries current"
    }
    return [lsort -real -index 0 $list]
}

# percent off a perfect copy of MNSW by device dev
proc bufop::copy {ops dev path} {
    set isw [expr {abs([bufop::get $ops xmnsw id $path])}]
    set scale [expr {[bufop::get $ops $dev w $path] * [bufop::get $ops $dev m $path] /
                     ([bufop::get $ops xmnsw w $path] * [bufop::get $ops xmnsw m $path])}]
    if {$isw <= 0} {
        error "$path: MNSW carries no current"
    }
    return [expr {100.0 * (abs([bufop::get $ops $dev id $path]) / ($isw * $scale) - 1.0)}]
}

# the levels file: a list of {k level out idd}, seven of them, k = 0..6 in order
proc bufop::levels {path} {
    set text [wave::text $path "levels file"]
    set list {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^level\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> k l o i] ||
            ![wave::number $k] || ![wave::number $l] || ![wave::number $o] || ![wave::number $i]} {
            error "$path: not a level line: $line"
        }
        if {$i <= 0} {
            error "$path: the buffer's supply current at level $k is $i A, not a current into it"
        }
        lappend list [list [expr {int($k)}] $l $o $i]
    }
    if {[llength $list] != 7} {
        error "$path has [llength $list] levels, expected 7"
    }
    set n 0
    foreach row $list {
        if {[lindex $row 0] != $n} {
            error "$path: level [lindex $row 0] where $n was expected"
        }
        incr n
    }
    return $list
}

proc bufop::report {dir} {
    wave::dc_only $dir
    set levels [bufop::levels [file join $dir buf_op_levels.dat]]
    set isw_max 0.0
    set rows {}
    foreach row $levels {
        lassign $row k level out idd
        wave::at_level "OUT at the level $level V" $out $level 0.01
        set path [file join $dir buf_op_$k.txt]
        set ops [bufop::read_show $path]
        set m [bufop::margins $ops $path]
        set text {}
        foreach pair [lrange $m 0 7] {
            lassign $pair mv dev
            lappend text [format "%s %+.0f" [string toupper [string range $dev 1 end]] $mv]
        }
        puts [format "stack_%d (%.3f V): %s" $k $level [join $text " | "]]
        wave::figure margin_min_mv_$k [lindex $m 0 0]
        wave::figure idd_buf_ua_$k [expr {1e6 * $idd}]
        set isw [expr {abs([bufop::get $ops xmnsw id $path])}]
        set isw_max [expr {max($isw_max, $isw)}]
        set ct [bufop::copy $ops xmnt $path]
        set cf [bufop::copy $ops xmnf $path]
        wave::figure copy_tail_pct_$k $ct
        wave::figure copy_feed_pct_$k $cf
        lappend rows [list $isw $ct $cf]
    }
    set worst 0.0
    foreach r $rows {
        lassign $r isw ct cf
        if {$isw >= 0.9 * $isw_max} {
            set worst [expr {max($worst, abs($ct), abs($cf))}]
        }
    }
    wave::figure copy_worst_pct $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::guard {
        bufop::report [wave::run_dir]
    }
}
