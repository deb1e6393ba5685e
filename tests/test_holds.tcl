# function.tcl and settle.tcl: held values sampled late in each hold phase

# A record of cycles: track high for th, low for tl; pin and out per cycle (out in hold).
proc hold_record {dir file t_first th tl pins outs} {
    set t {}
    set vdd {}
    set track {}
    set pin {}
    set out {}
    set now $t_first
    lappend t 0 ; lappend vdd 1.8 ; lappend track 0 ; lappend pin [lindex $pins 0] ; lappend out 0
    foreach p $pins o $outs {
        foreach {dt tr vp vo} [list 0 0 $p $p 2e-9 1.8 $p $p $th 1.8 $p $p [expr {$th + 2e-9}] 0 $p $o \
                                   [expr {$th + $tl - 2e-9}] 0 $p $o] {
            lappend t [expr {$now + $dt}]
            lappend vdd 1.8
            lappend track $tr
            lappend pin $vp
            lappend out $vo
        }
        set now [expr {$now + $th + $tl}]
    }
    lappend t $now [expr {$now + 1e-6}]
    lappend vdd 1.8 1.8
    lappend track 0 1.8
    lappend pin [lindex $pins end] [lindex $pins end]
    lappend out [lindex $outs end] [lindex $outs end]
    test::wrdata $dir $file {time v(vdd) v(track) v(pin) v(out)} [list $t $vdd $track $pin $out]
}

# FUNCTION: 3 warm-up cycles, then 18 levels; errors of 3 mV and 1 mV, in both orders
set pins {}
set outs {}
foreach k {0 1 2} {
    lappend pins 0.1
    lappend outs 0.5
}
for {set k 0} {$k < 18} {incr k} {
    set p [expr {0.1 + 0.2 * ($k < 9 ? $k : 17 - $k)}]
    lappend pins $p
    lappend outs [expr {$p + ($k == 4 ? 0.003 : ($k == 15 ? -0.001 : 0.0))}]
}
set dir [test::folder function_known]
hold_record $dir function.dat 1e-6 2e-6 1e-6 $pins $outs
test::expect function_worst_first function.tcl $dir {held_err_mv 3.0}

set outs2 [lreplace $outs 7 7 [expr {[lindex $pins 7] - 0.0005}]]
set outs2 [lreplace $outs2 18 18 [expr {[lindex $pins 18] - 0.004}]]
set dir [test::folder function_known_late]
hold_record $dir function.dat 1e-6 2e-6 1e-6 $pins $outs2
test::expect function_worst_last function.tcl $dir {held_err_mv 4.0}

set dir [test::folder function_short]
hold_record $dir function.dat 1e-6 2e-6 1e-6 [lrange $pins 0 16] [lrange $outs 0 16]
test::expect_fail function_too_few_levels function.tcl $dir

set dir [test::folder function_missing]
test::expect_fail function_missing_file function.tcl $dir

# SETTLE: a warm-up hold, then up 2 us / final, down 2 us / final, mid 2 us / final
set dir [test::folder settle_known]
hold_record $dir settle.dat 1e-6 2e-6 1e-6 {0.1 1.7 1.7 0.1 0.1 0.9 0.9} \
    {0.1 1.6995 1.7 0.1020 0.1 0.9001 0.9}
set f [open [file join $dir settle.dat]]
set text [read $f]
close $f
test::write $dir settle.dat [string map {v(pin) v(unused)} $text]
test::expect settle_down_worse settle.tcl $dir {err_max 2.0 err_up_mv 0.5 err_down_mv 2.0 err_mid 0.1}

set dir [test::folder settle_known_swapped]
hold_record $dir settle.dat 1e-6 2e-6 1e-6 {0.1 1.7 1.7 0.1 0.1 0.9 0.9} \
    {0.1 1.6970 1.7 0.1005 0.1 0.9 0.9}
test::expect settle_up_worse settle.tcl $dir {err_max 3.0 err_up_mv 3.0 err_down_mv 0.5}

set dir [test::folder settle_short]
hold_record $dir settle.dat 1e-6 2e-6 1e-6 {0.1 1.7 1.7 0.1 0.1} {0.1 1.7 1.7 0.1 0.1}
test::expect_fail settle_too_few_holds settle.tcl $dir
