# buf_op.tcl on operating-point tables with known answers, in ngspice's "show all" layout
source [file join $test::root benches post buf_op.tcl]

# a "show all" table: devices is a list of {name {param value ...}}, three to a block as ngspice
# prints them; every name is given its instance path inside xdut, except those starting "top:"
proc bufop_table {dir file devices} {
    set text " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
    set params {l w m id vds vdsat}
    for {set i 0} {$i < [llength $devices]} {incr i 3} {
        set block [lrange $devices $i [expr {$i + 2}]]
        set line "     device"
        foreach d $block {
            set name [lindex $d 0]
            if {[string match top:* $name]} {
                append line " m.[string range $name 4 end].msky130_fd"
            } else {
                append line " m.xdut.$name.msky130_f"
            }
        }
        append text "$line\n"
        foreach p $params {
            set line [format "%11s" $p]
            foreach d $block {
                append line [format " %20s" [dict get [lindex $d 1] $p]]
            }
            append text "$line\n"
        }
    }
    test::write $dir $file $text
}

# a device: id (A), vds and vdsat (V), width and multiplier
proc bufop_dev {name id vds vdsat {w 6e-06} {m 1}} {
    return [list $name [dict create l 1e-06 w $w m $m id $id vds $vds vdsat $vdsat]]
}

# one level: MNSW at isw (six fingers), MNT at isw (1 + t/100), MNF at isw/6 (1 + f/100), and
# two more devices with 30 mV and 5 mV of headroom; a device outside xdut with none
proc bufop_level {dir k isw t f} {
    bufop_table $dir buf_op_$k.txt [list \
        [bufop_dev xmnsw $isw 0.05 0.04 6e-06 6] \
        [bufop_dev xmnt [expr {$isw * (1 + $t / 100.0)}] 0.05 0.04 6e-06 6] \
        [bufop_dev xmnf [expr {-$isw / 6.0 * (1 + $f / 100.0)}] 0.05 0.04 6e-06 1] \
        [bufop_dev xmn3 2e-05 0.130 0.100] \
        [bufop_dev xmp1 -1e-05 -0.205 -0.200] \
        [bufop_dev top:xmload 1e-05 0.0 0.5]]
}

proc bufop_case {name levels copies {logline "Note: gmin stepping"}} {
    set dir [test::folder $name]
    test::write $dir run.log "$logline\n"
    set text ""
    set k 0
    foreach l $levels {
        append text "level $k $l [expr {$l - 0.0002}]\n"
        incr k
    }
    test::write $dir buf_op_levels.dat $text
    set k 0
    foreach c $copies {
        bufop_level $dir $k {*}$c
        incr k
    }
    return $dir
}

set levels {0.1 0.3 0.65 0.9 1.15 1.5 1.7}
# MNSW: off at the low levels, half-way in the hand-over, full above. The hand-over level has
# the largest error (-40%) and must not count; of the rest the worst is MNF's +3% at level 6
set copies {{1e-7 -99 0} {1e-7 -99 0} {9e-6 -40 0} {1.8e-5 -1 0.5} {1.8e-5 0.5 -2} {1.8e-5 0 1} {1.8e-5 -1.5 3}}
set dir [bufop_case bufop_known $levels $copies]
set r [test::post buf_op.tcl $dir]
lassign $r code figures out
test::record bufop_known_runs [expr {$code == 0}] $out
if {$code == 0} {
    test::record bufop_copy_tail [expr {abs([dict get $figures copy_tail_pct_3] + 1.0) < 1e-6}] \
        "copy_tail_pct_3 [dict get $figures copy_tail_pct_3], expected -1"
    test::record bufop_copy_feed [expr {abs([dict get $figures copy_feed_pct_6] - 3.0) < 1e-6}] \
        "copy_feed_pct_6 [dict get $figures copy_feed_pct_6], expected 3 (MNF at a sixth of MNSW)"
    test::record bufop_worst_last [expr {abs([dict get $figures copy_worst_pct] - 3.0) < 1e-6}] \
        "copy_worst_pct [dict get $figures copy_worst_pct], expected 3: the hand-over level must not count"
    test::record bufop_margin_min [expr {abs([dict get $figures margin_min_mv_0] - 5.0) < 1e-6}] \
        "margin_min_mv_0 [dict get $figures margin_min_mv_0], expected 5 (MP1)"
    test::record bufop_stack_order [regexp {stack_3 \(0\.900 V\): MP1 \+5 \| MNSW \+10 \| MNT \+10 \| MNF \+10 \| MN3 \+30\n} $out] \
        "stack line out of order or missing: $out"
    # at level 0 the tail devices carry 0.1 uA, under the 0.2 uA that the stack table counts
    test::record bufop_stack_small_current [regexp {stack_0 \(0\.100 V\): MP1 \+5 \| MN3 \+30\n} $out] \
        "a device carrying 0.1 uA was listed: $out"
}
# the worst first instead of last
set copies2 {{1e-7 -99 0} {1e-7 -99 0} {9e-6 -40 0} {1.8e-5 -4 0.5} {1.8e-5 0.5 -2} {1.8e-5 0 1} {1.8e-5 -1.5 3}}
set dir [bufop_case bufop_order $levels $copies2]
lassign [test::post buf_op.tcl $dir] code figures out
test::record bufop_worst_first [expr {$code == 0 && abs([dict get $figures copy_worst_pct] - 4.0) < 1e-6}] \
    "expected copy_worst_pct 4 (MNT at level 3): $out"

# failures: OUT off its level, a transient fallback, six levels, a table without MNF, no table
set dir [bufop_case bufop_off $levels $copies]
test::write $dir buf_op_levels.dat [string map {"level 4 1.15 1.1498" "level 4 1.15 1.17"} \
    [join [lmap k {0 1 2 3 4 5 6} {format "level %d %s %s" $k [lindex $levels $k] [expr {[lindex $levels $k] - 0.0002}]}] \n]]
test::expect_fail bufop_out_off_level buf_op.tcl $dir
set dir [bufop_case bufop_fallback $levels $copies "Transient op started"]
test::expect_fail bufop_transient_fallback buf_op.tcl $dir
set dir [bufop_case bufop_six [lrange $levels 0 5] [lrange $copies 0 5]]
test::expect_fail bufop_six_levels buf_op.tcl $dir
set dir [bufop_case bufop_nomnf $levels $copies]
bufop_table $dir buf_op_5.txt [list [bufop_dev xmnsw 1.8e-5 0.05 0.04 6e-06 6] [bufop_dev xmnt 1.8e-5 0.05 0.04 6e-06 6]]
test::expect_fail bufop_missing_device buf_op.tcl $dir
set dir [bufop_case bufop_notable $levels $copies]
file delete [file join $dir buf_op_6.txt]
test::expect_fail bufop_missing_table buf_op.tcl $dir
set dir [bufop_case bufop_garbled $levels $copies]
test::write $dir buf_op_2.txt "this is not an operating point\n"
test::expect_fail bufop_garbled_table buf_op.tcl $dir
