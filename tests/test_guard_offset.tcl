# guard_offset.tcl (guard-speed probe) on level records with known offsets

proc go_record {dir lines {log ""}} {
    test::write $dir offset.txt "[join $lines \n]\n"
    if {$log eq ""} {
        set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    }
    if {$log ne "none"} {
        test::write $dir run.log $log
    }
}

set lo "level 0.1 0.1000002 0.1012 0.5 1.98"
set hi "level 1.88 1.8799996 1.8791 1.7 1.98"

# KNOWN ANSWERS, signed, in either order of the lines
set dir [test::folder guard_offset_known]
go_record $dir [list $lo $hi]
test::expect guard_offset_known guard_offset.tcl $dir {vos_lo_mv 1.1998 vos_hi_mv -0.8996 b_lo_v 0.5 b_hi_v 1.7} 0.001
set dir [test::folder guard_offset_swapped]
go_record $dir [list $hi $lo]
test::expect guard_offset_swapped guard_offset.tcl $dir {vos_lo_mv 1.1998 vos_hi_mv -0.8996 b_lo_v 0.5 b_hi_v 1.7} 0.001

# FAILURES: a level missing or twice, a level off the range ends, PIN off its level, a fallback
# log, no log, garbled, no record
foreach {name lines} [list \
        guard_offset_no_high [list $lo] \
        guard_offset_twice [list $lo $hi $lo] \
        guard_offset_mid_level [list $lo "level 0.99 0.99 0.9901 1.0 1.98"] \
        guard_offset_pin_off [list $lo "level 1.88 1.8775 1.8791 1.7 1.98"] \
        guard_offset_garbled [list $lo "level 1.88 1.88 nan 1.7 1.98"] \
        guard_offset_short_line [list $lo "level 1.88 1.88 1.8791 1.7"]] {
    set dir [test::folder $name]
    go_record $dir $lines
    test::expect_fail $name guard_offset.tcl $dir
}
set dir [test::folder guard_offset_transient_op]
go_record $dir [list $lo $hi] "Note: Transient op started\n"
test::expect_fail guard_offset_transient_op guard_offset.tcl $dir
set dir [test::folder guard_offset_no_log]
go_record $dir [list $lo $hi] none
test::expect_fail guard_offset_no_log guard_offset.tcl $dir
set dir [test::folder guard_offset_missing]
test::write $dir run.log "Note: Dynamic gmin stepping completed\n"
test::expect_fail guard_offset_missing guard_offset.tcl $dir
