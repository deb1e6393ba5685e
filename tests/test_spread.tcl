# spread.tcl on sample folders with known figures
source [file join $test::root benches post spread.tcl]

# one sample folder of a bench: its post.log with the given lines
proc spread_sample {bench corner n lines} {
    set dir [file join $bench ${corner}_sample_$n]
    file mkdir $dir
    test::write $dir post.log "[join $lines \n]\n"
}

# three samples: a = 1, 2, 6 (mean 3, sigma sqrt(7)); b = -4, 0.5, 1 (largest magnitude -4, in
# the first sample); another corner beside them must not count
set bench [file join [test::folder spread] offset]
spread_sample $bench fast_hot 1 {"a = 1" "b = -4"}
spread_sample $bench fast_hot 2 {"a = 2" "b = 0.5"}
spread_sample $bench fast_hot 3 {"a = 6" "b = 1"}
spread_sample $bench slow_cold 1 {"a = 100" "b = 100"}
spread_sample $bench slow_cold 2 {"a = -100" "b = 100"}
if {[catch {spread::figures $bench fast_hot} rows]} {
    test::record spread_known 0 $rows
} else {
    lassign [dict get $rows a] n mean sigma sample v
    set ok [expr {$n == 3 && abs($mean - 3.0) < 1e-12 && abs($sigma - sqrt(7.0)) < 1e-12 &&
                  $sample eq "3" && $v == 6}]
    test::record spread_known $ok "a: got [dict get $rows a]"
    lassign [dict get $rows b] n mean sigma sample v
    test::record spread_worst_first_sample [expr {$sample eq "1" && $v == -4}] "b: got [dict get $rows b]"
}

# the largest magnitude in the other order, and a sigma that a factor of 2 in the values doubles
set bench2 [file join [test::folder spread_order] offset]
spread_sample $bench2 tt 1 {"b = 1"}
spread_sample $bench2 tt 2 {"b = 2"}
spread_sample $bench2 tt 3 {"b = -8"}
if {[catch {spread::figures $bench2 tt} rows]} {
    test::record spread_worst_last_sample 0 $rows
} else {
    lassign [dict get $rows b] n mean sigma sample v
    test::record spread_worst_last_sample [expr {$sample eq "3" && $v == -8}] "b: got [dict get $rows b]"
    # values 1, 2, -8: mean -5/3, sigma sqrt(((8/3)^2 + (11/3)^2 + (19/3)^2) / 2)
    set want [expr {sqrt((64.0 + 121.0 + 361.0) / 9.0 / 2.0)}]
    test::record spread_sigma_other_values [expr {abs($sigma - $want) < 1e-12}] "sigma $sigma, expected $want"
}

# the report's closing lines
if {[catch {spread::report $bench fast_hot} text]} {
    test::record spread_report 0 $text
} else {
    test::record spread_report [regexp {a_sigma = 2\.64575\s.*b_sigma = } $text] $text
}

# errors: a garbled line, a missing post.log, a figure one sample lacks, a single sample, no
# folder, and the script's exit code on a missing folder
set bad [file join [test::folder spread_garbled] offset]
spread_sample $bad tt 1 {"a = 1"}
spread_sample $bad tt 2 {"a = 1.2.3"}
test::record spread_garbled_line [catch {spread::figures $bad tt}] "a garbled value was read"
set bad [file join [test::folder spread_text] offset]
spread_sample $bad tt 1 {"a = 1"}
spread_sample $bad tt 2 {"a = 2" "warning: something else"}
test::record spread_unparsed_line [catch {spread::figures $bad tt}] "a line that is not a figure was passed over"
set bad [file join [test::folder spread_nolog] offset]
spread_sample $bad tt 1 {"a = 1"}
file mkdir [file join $bad tt_sample_2]
test::record spread_missing_log [catch {spread::figures $bad tt}] "a sample with no post.log was read"
set bad [file join [test::folder spread_lacks] offset]
spread_sample $bad tt 1 {"a = 1" "b = 2"}
spread_sample $bad tt 2 {"a = 1"}
test::record spread_missing_figure [catch {spread::figures $bad tt}] "a sample without figure b was read"
set bad [file join [test::folder spread_one] offset]
spread_sample $bad tt 1 {"a = 1"}
test::record spread_single_sample [catch {spread::figures $bad tt}] "a sigma from one sample"
test::record spread_missing_folder [catch {spread::figures [file join $bad none] tt}] "a missing folder was read"
set code [catch {exec tclsh [file join $test::root benches post spread.tcl] [file join $bad none] tt 2>@1} out]
test::record spread_script_fails_missing $code "the script accepted a missing folder: $out"
