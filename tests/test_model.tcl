# benches/model/figures.tcl on block records and held values with known answers
source [file join $test::root benches model figures.tcl]

proc near {got want tol} {
    return [expr {abs($got - $want) <= $tol * max(abs($want), 1e-15)}]
}

# OFFSETS AND ON-RESISTANCE at vdd = 1.8 V, on the grid of seven levels
proc offset_text {levels} {
    set text ""
    set j 0
    foreach level $levels {
        append text "offset $level [expr {-0.0015 + 0.0001 * $j}] [expr {0.0007 - 0.0002 * $j}] [expr {1300 + 50 * $j}] [expr {8e-12 + 1e-13 * $j}]\n"
        incr j
    }
    return $text
}
set grid {0.1 0.3666666667 0.6333333333 0.9 1.1666666667 1.4333333333 1.7}
set dir [test::folder model_offsets]
test::write $dir good.dat [offset_text $grid]
set f [model::offsets [file join $dir good.dat] 1.8]
test::record model_offsets_known [expr {[near [dict get $f VOS_PIN_0] -0.0015 1e-9] &&
    [near [dict get $f VOS_OUT_0] 0.0007 1e-9] && [near [dict get $f VOS_PIN_6] -0.0009 1e-9] &&
    [near [dict get $f VOS_OUT_6] -0.0005 1e-9] && [near [dict get $f R_ON_3] 1450 1e-9] &&
    [near [dict get $f C_PIN_5] 8.5e-12 1e-9] && [dict size $f] == 28}] $f
test::write $dir swapped.dat [offset_text [lreverse $grid]]
test::record model_offsets_out_of_order [catch {model::offsets [file join $dir swapped.dat] 1.8}] "levels out of order accepted"
test::write $dir short.dat [offset_text [lrange $grid 0 5]]
test::record model_offsets_missing_level [catch {model::offsets [file join $dir short.dat] 1.8}] "six levels accepted"
test::write $dir garbled.dat [string map {"offset 0.9 " "offset 0.9 nan "} [offset_text $grid]]
test::record model_offsets_garbled [catch {model::offsets [file join $dir garbled.dat] 1.8}] "nan accepted"
test::write $dir volts.dat [string map {"offset 0.9 " "offset 0.9 -0.3 1 "} [offset_text $grid]]
test::write $dir farads.dat [string map {"e-12\n" "\n"} [offset_text $grid]]
test::record model_offsets_cpin_unit [catch {model::offsets [file join $dir farads.dat] 1.8}] "8 F of pin capacitance accepted"
test::record model_offsets_not_an_offset [catch {model::offsets [file join $dir volts.dat] 1.8}] "0.3 V offset accepted"
test::record model_offsets_no_file [catch {model::offsets [file join $dir none.dat] 1.8}] "missing file accepted"

# CAPACITANCE
set dir [test::folder model_caps]
test::write $dir good.dat "cap 6.2e-12\n"
set f [model::caps [file join $dir good.dat]]
test::record model_caps_known [near [dict get $f C_HOLD] 6.2e-12 1e-9] $f
test::write $dir farads.dat "cap 6.2\n"
test::record model_caps_unit [catch {model::caps [file join $dir farads.dat]}] "6.2 F accepted"
test::write $dir empty.dat "\n"
test::record model_caps_empty [catch {model::caps [file join $dir empty.dat]}] "empty file accepted"

# BANDWIDTH: first-order followers at 10 MHz (pin buffer) and 25 MHz (output buffer)
proc response {dir f3_pin f3_out {columns {gain_pin gain_out}}} {
    set f {}
    set gp {}
    set go {}
    for {set k 0} {$k <= 80} {incr k} {
        set freq [expr {1e5 * 10 ** ($k / 20.0)}]
        lappend f $freq
        lappend gp [expr {1.0 / sqrt(1 + ($freq / $f3_pin) ** 2)}]
        lappend go [expr {1.0 / sqrt(1 + ($freq / $f3_out) ** 2)}]
    }
    test::wrdata $dir ac.dat [concat frequency $columns] [list $f $gp $go]
    return [wave::read [file join $dir ac.dat]]
}
set dir [test::folder model_bandwidth]
set f [model::bandwidth [response $dir 10e6 25e6]]
set pi [expr {acos(-1)}]
test::record model_bandwidth_known [expr {[near [dict get $f TAU_PIN] [expr {1 / (2 * $pi * 10e6)}] 0.01] &&
    [near [dict get $f TAU_OUT] [expr {1 / (2 * $pi * 25e6)}] 0.01]}] $f
set f [model::bandwidth [response $dir 25e6 10e6]]
test::record model_bandwidth_other_order [expr {[near [dict get $f TAU_PIN] [expr {1 / (2 * $pi * 25e6)}] 0.01] &&
    [near [dict get $f TAU_OUT] [expr {1 / (2 * $pi * 10e6)}] 0.01]}] $f
test::record model_bandwidth_never_falls [catch {model::bandwidth [response $dir 10e6 1e12]}] "no 3 dB point accepted"
test::record model_bandwidth_no_column [catch {model::bandwidth [response $dir 10e6 25e6 {gain_pin gain_x}]}] "missing column accepted"

# LEAKAGE: 2 temperatures, 2 modes, 3 levels at vdd = 1.8 V, each value distinct and signed
set dir [test::folder model_leaks]
set text ""
set n 0
foreach temp {27 125} {
    foreach level {0.1 0.9 1.7} {
        foreach mode {1 0} {
            incr n
            append text "leak $temp $mode $level [expr {$n * 1e-12}] [expr {-$n * 1e-13}]\n"
        }
    }
}
test::write $dir good.dat $text
set f [model::leaks [file join $dir good.dat] 1.8]
test::record model_leaks_known [expr {[near [dict get $f IPIN_BOOT_A_LO] 1e-12 1e-9] &&
    [near [dict get $f IPIN_REF_A_LO] 2e-12 1e-9] && [near [dict get $f LEAK_BOOT_B_HI] -11e-13 1e-9] &&
    [near [dict get $f LEAK_REF_B_HI] -12e-13 1e-9] && [near [dict get $f IPIN_BOOT_B_MID] 9e-12 1e-9] &&
    [dict size $f] == 24}] $f
test::write $dir twice.dat [string map {"leak 125 0 1.7" "leak 125 1 1.7"} $text]
test::record model_leaks_twice [catch {model::leaks [file join $dir twice.dat] 1.8}] "a point given twice accepted"
test::write $dir hot.dat [string map {"leak 125 " "leak 150 "} $text]
test::record model_leaks_temperature [catch {model::leaks [file join $dir hot.dat] 1.8}] "150 C accepted"
test::write $dir level.dat [string map {"leak 27 1 0.9 " "leak 27 1 0.8 "} $text]
test::record model_leaks_level [catch {model::leaks [file join $dir level.dat] 1.8}] "0.8 V accepted"

# HOLD BLOCK TRANSIENT at vdd = 1.8 V: holds of the plan with known pedestals, well delays and
# a known output step (1.6 V down in 0.2 us, 8 V/us from 80% to 20% left)
proc tran_record {dir peds wells {short_len 0.25e-6}} {
    set vdd 1.8
    set grid {0.1 0.3666666667 0.6333333333 0.9 1.1666666667 1.4333333333 1.7}
    set steps {0 6 6 0 0 3 3 1 2 4 5 3 6 0}
    set shorts {0 0 1 0 1 0 1 0 0 0 0 0 0 0}
    set rows {}
    set now 1e-6
    set hold 0.1
    set out 0.1
    # power-up hold, then the track and hold cycles of the plan
    lappend rows [list 0 0 0.1 0.1 0.1 0]
    set k 0
    foreach j $steps short $shorts {
        set level [lindex $grid $j]
        set len [expr {$short ? $short_len : 2e-6}]
        set from $hold
        lappend rows [list $now 0 $level $hold $out 0]
        lappend rows [list [expr {$now + 2e-9}] $vdd $level $hold $out $vdd]
        if {$k == 3} {
            # the output buffer slews from hi to lo over 0.2 us
            foreach x {0.0 0.25 0.5 0.75 1.0} {
                lappend rows [list [expr {$now + 0.01e-6 + $x * 0.2e-6}] $vdd $level $level \
                    [expr {$from + ($level - $from) * $x}] $vdd]
            }
        }
        set well [lindex $wells $k]
        if {$well ne ""} {
            lappend rows [list [expr {$now + $well}] $vdd $level $level $level $vdd]
            lappend rows [list [expr {$now + $well + 2e-9}] $vdd $level $level $level 0]
        }
        set t1 [expr {$now + $len}]
        lappend rows [list $t1 $vdd $level $level $level [expr {$well ne "" ? 0 : $vdd}]]
        lappend rows [list [expr {$t1 + 2e-9}] 0 $level $level $level 0]
        set hold [expr {$level + [lindex $peds $k]}]
        set out $hold
        lappend rows [list [expr {$t1 + 10e-9}] 0 $level $hold $hold 0]
        set now [expr {$t1 + 1e-6}]
        incr k
    }
    lappend rows [list $now 0 0.1 $hold $hold 0]
    lappend rows [list [expr {$now + 2e-9}] $vdd 0.1 $hold $hold 0]
    lappend rows [list [expr {$now + 0.5e-6}] $vdd 0.1 $hold $hold 0]
    set cols {}
    for {set c 0} {$c < 6} {incr c} {
        lappend cols [lmap r $rows {lindex $r $c}]
    }
    test::wrdata $dir tran.dat {time v(track) v(in) v(hold) v(out) wx} $cols
    return [wave::read [file join $dir tran.dat]]
}
set peds {0 0.0066 0.0067 -0.0006 -0.0018 0.0015 0.0002 -0.0003 0.0001 0.0025 0.0041 0.0001 0.0052 -0.0007}
set wells {"" 0.63e-6 "" 0.61e-6 "" 0.65e-6 "" 0.62e-6 0.62e-6 0.62e-6 0.62e-6 "" "" ""}
set dir [test::folder model_transient]
set f [model::transient [tran_record $dir $peds $wells] 1.8]
set ok 1
foreach {name k} {PED_BOOT_6 1 PED_SHORT_HI 2 PED_BOOT_0 3 PED_SHORT_LO 4 PED_BOOT_3 5 PED_SHORT_MID 6
                  PED_BOOT_1 7 PED_BOOT_2 8 PED_BOOT_4 9 PED_BOOT_5 10 PED_REF_MID 11 PED_REF_HI 12
                  PED_REF_LO 13} {
    if {![near [dict get $f $name] [lindex $peds $k] 1e-6]} {
        set ok 0
    }
}
test::record model_transient_pedestals $ok $f
test::record model_transient_well_worst [near [dict get $f T_WELL] 0.65e-6 1e-3] "T_WELL [dict get $f T_WELL]"
# the step starts from the short hold at hi: 1.6067 V in 0.2 us
test::record model_transient_slew [near [dict get $f SLEW_OUT] [expr {1.6067 / 0.2e-6}] 1e-3] "SLEW_OUT [dict get $f SLEW_OUT]"
set f [model::transient [tran_record $dir $peds [lreplace $wells 1 1 0.66e-6]] 1.8]
test::record model_transient_well_first [near [dict get $f T_WELL] 0.66e-6 1e-3] "T_WELL [dict get $f T_WELL]"
test::record model_transient_no_well \
    [catch {model::transient [tran_record $dir $peds [lreplace $wells 3 3 ""]] 1.8}] \
    "a track whose wells never reach FB accepted"
test::record model_transient_short_length \
    [catch {model::transient [tran_record $dir $peds $wells 0.5e-6] 1.8}] "a 0.5 us short track accepted"
test::record model_transient_wrong_vdd [catch {model::transient [tran_record $dir $peds $wells] 1.98}] \
    "levels of 1.8 V read at 1.98 V"

# HELD VALUES: function-like records, three warm-up cycles, then 18 holds
proc held_record {dir file outs {shift 0}} {
    set t {}
    set vdd {}
    set track {}
    set pin {}
    set out {}
    set now 1e-6
    lappend t 0 ; lappend vdd 1.8 ; lappend track 0 ; lappend pin 0.1 ; lappend out 0.1
    set k -3
    foreach o [concat {0.1 0.1 0.1} $outs] {
        set p [expr {$k < 0 ? 0.1 : 0.1 + 0.2 * ($k < 9 ? $k : 17 - $k)}]
        foreach {dt tr vo} [list 0 0 $p 2e-9 1.8 $p 2e-6 1.8 $p [expr {2e-6 + 2e-9}] 0 $o [expr {3e-6 - 2e-9}] 0 $o] {
            lappend t [expr {$now + $dt + $shift}]
            lappend vdd 1.8
            lappend track $tr
            lappend pin $p
            lappend out $vo
        }
        set now [expr {$now + 3e-6}]
        incr k
    }
    lappend t [expr {$now + $shift}] [expr {$now + 1e-6}]
    lappend vdd 1.8 1.8
    lappend track 1.8 1.8
    lappend pin 0.1 0.1
    lappend out 0.1 0.1
    test::wrdata $dir $file {time v(vdd) v(track) v(pin) v(out)} [list $t $vdd $track $pin $out]
    return [wave::read [file join $dir $file]]
}
set dir [test::folder model_held]
set base {}
for {set k 0} {$k < 18} {incr k} {
    lappend base [expr {0.1 + 0.2 * ($k < 9 ? $k : 17 - $k) + 0.002}]
}
set other [lreplace $base 3 3 [expr {[lindex $base 3] + 0.0003}]]
set other [lreplace $other 12 12 [expr {[lindex $other 12] - 0.0007}]]
set a [model::held [held_record $dir a.dat $base]]
set b [model::held [held_record $dir b.dat $other]]
test::record model_held_error_known [near [model::held_error $a $b] 0.0007 1e-6] [model::held_error $a $b]
test::record model_held_error_other_order [near [model::held_error $b $a] 0.0007 1e-6] [model::held_error $b $a]
test::record model_function_error [near [model::function_error $a] 0.002 1e-6] [model::function_error $a]
set late [model::held [held_record $dir late.dat $other 0.1e-6]]
test::record model_held_out_of_step [catch {model::held_error $a $late}] "holds 0.1 us apart compared"
test::record model_held_too_few [catch {model::held [held_record $dir few.dat [lrange $base 0 10]]}] \
    "fewer than 18 holds accepted"

# PARAMETER SET and LOGS
set text [model::svh_set ALANO_PARAMS_TT {C_HOLD 5e-12 VOS_PIN_LO -0.0015}]
set want "`define ALANO_PARAMS_TT #( \\\n    .C_HOLD(5e-12), \\\n    .VOS_PIN_LO(-0.0015))\n"
test::record model_svh_set [expr {$text eq $want}] $text
test::record model_svh_not_a_number [catch {model::svh_set ALANO_PARAMS_TT {C_HOLD nan}}] "nan accepted"
test::record model_log_clean [expr {![catch {model::check_log "Warning: IKR too small\nDoing analysis at TEMP = 27\n" log}]}] \
    "a clean log failed"
test::record model_log_error [catch {model::check_log "Reference value :  1.0e+05Error: bad type given for option temp --\n" log}] \
    "an error accepted"
test::record model_log_timestep [catch {model::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-5\n" log}] \
    "a stopped transient accepted"

# RECORDS: a sweep with a known bow and one missing code step, and long holds
source [file join $test::root benches model records.tcl]
set dir [test::folder model_records]
set text ""
for {set k 0} {$k < 64} {incr k} {
    set x [expr {0.1 + $k * 1.6 / 63}]
    # held = 1.001 pin + 2 mV, plus a 0.5 mV step from level 40 on
    set y [expr {1.001 * $x + 0.002 + ($k >= 40 ? 0.0005 : 0.0)}]
    append text "sweep $x $y\n"
}
test::write $dir sweep.dat $text
set lin [model::linearity [file join $dir sweep.dat]]
test::record model_sweep_gain [near [dict get $lin gain] 1.001 1e-3] $lin
test::record model_sweep_dnl [near [dict get $lin dnl] [expr {0.0005 + 0.001 * 1.6 / 63}] 1e-3] $lin
test::record model_sweep_inl [expr {[dict get $lin inl] > 0.0002 && [dict get $lin inl] < 0.0004}] $lin
test::record model_sweep_error [near [dict get $lin error] [expr {0.001 * 1.7 + 0.0025}] 1e-6] $lin
set falling [join [lreverse [split [string trim $text] \n]] \n]
test::write $dir falling.dat $falling
test::record model_sweep_falling [catch {model::linearity [file join $dir falling.dat]}] "a falling sweep accepted"
set holds_text "hold 1 0.1 0.1 0.0999 0.099 0.09\nhold 1 0.9 0.9 0.9 0.9 0.9\nhold 1 1.7 1.7 1.7 1.7 1.7\nhold 0 0.1 0.1 0.05 0.0 0.0\nhold 0 0.9 0.9 0.8 0.5 0.0\nhold 0 1.7 1.7 1.6 1.0 0.0\n"
test::write $dir holds.dat $holds_text
set holds [model::long_holds [file join $dir holds.dat]]
lassign [lindex $holds 0] mode level droop fall10 fallend
test::record model_long_hold_boot [expr {$mode == 1 && [near $droop 0.1 1e-6] && [near $fall10 0.001 1e-6] && [near $fallend 0.01 1e-6]}] [lindex $holds 0]
lassign [lindex $holds 4] mode level droop
test::record model_long_hold_ref [expr {$mode == 0 && [near $droop 100 1e-6]}] [lindex $holds 4]
test::write $dir five.dat [join [lrange [split [string trim $holds_text] \n] 0 4] \n]
test::record model_long_hold_missing [catch {model::long_holds [file join $dir five.dat]}] "five holds accepted"

# DECKS: title line first, then the corner's files; an edit found other than its count fails
set dir [test::folder model_deck]
test::write $dir t.spice "title of a deck\n.include \$ROOT/x.spice\nV1 a 0 PWL(0 0 {t0+1.5u} 1 {t0+1.5u+2n} 0)\n.end\n"
model::deck [file join $dir t.spice] [file join $dir out.sp] H.spice N.spice /root {{t0+1.5u t0+0.3u 2}}
set f [open [file join $dir out.sp] r]
set text [read $f]
close $f
test::record model_deck_edit [expr {$text eq "title of a deck\n.include H.spice\n.include N.spice\n.include /root/x.spice\nV1 a 0 PWL(0 0 {t0+0.3u} 1 {t0+0.3u+2n} 0)\n.end\n"}] $text
test::record model_deck_edit_missing \
    [catch {model::deck [file join $dir t.spice] [file join $dir out.sp] H.spice N.spice /root {{t0+2.5u t0+0.3u 2}}}] \
    "an edit that is not in the deck accepted"
test::record model_deck_edit_count \
    [catch {model::deck [file join $dir t.spice] [file join $dir out.sp] H.spice N.spice /root {{t0+1.5u t0+0.3u 1}}}] \
    "an edit found twice for once accepted"
