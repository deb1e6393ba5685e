# The test runner (tests/run.tcl, tests/runner.tcl, tests/one.tcl) on small test files of known
# results in tests/cases/runner, and its reader of result files on known texts.

source [file join $test::root tests runner.tcl]

proc runner_case {name} {
    return [file join $test::root tests cases runner $name.tcl]
}

# Runs tests/run.tcl into a fresh folder with a misses file of its own; gives
# {exit_code output folder}.
proc runner_run {name misses args} {
    set dir [test::folder $name]
    test::write $dir misses $misses
    set cmd [list [info nameofexecutable] [file join $test::root tests run.tcl] \
        -out [file join $dir out] -misses [file join $dir misses] {*}$args]
    set code 0
    if {[catch {exec {*}$cmd 2>@1} output]} {
        set code -1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $::errorCode 2]
            # exec's own words on a non-zero exit, not the runner's
            regsub {\nchild process exited abnormally$} $output "" output
        }
    }
    return [list $code $output $dir]
}

proc last_line {text} {
    return [lindex [split [string trimright $text \n] \n] end]
}

# The headers of the files' outputs, in the order printed.
proc headers {text} {
    return [regexp -all -inline -line {^== [a-z_]+\.tcl} $text]
}

# ONE FILE EACH
lassign [runner_run runner_one_pass "" -j 1 [runner_case runner_pass]] code output dir
test::record runner_one_pass [expr {$code == 0 && [last_line $output] eq "2 passed, 0 failed"
    && [file isdirectory [file join $dir out runner_pass own]]}] "exit $code: $output"

lassign [runner_run runner_one_fail "" -j 1 [runner_case runner_fail]] code output
test::record runner_one_fail [expr {$code == 1 && [last_line $output] eq "1 passed, 1 failed"
    && [regexp -line {^FAIL  runner_fail_bad: a failure on purpose$} $output]}] "exit $code: $output"

lassign [runner_run runner_one_fail_listed "runner_fail_bad   known\n" -j 1 [runner_case runner_fail]] code output
test::record runner_one_fail_listed [expr {$code == 0 && [last_line $output] eq "1 passed, 1 failed"
    && [regexp -line {^listed miss: runner_fail_bad$} $output]}] "exit $code: $output"

lassign [runner_run runner_one_error "" -j 1 [runner_case runner_error]] code output
test::record runner_one_error [expr {$code == 1 && [last_line $output] eq "1 passed, 1 failed"
    && [regexp -line {^FAIL  runner_error: the test file stopped: stopped on purpose$} $output]
    && ![string match *runner_error_after* $output]}] "exit $code: $output"

# a file that exits before its end leaves no result: one failure, its pass not counted, even
# over a good result left in its folder by an earlier run
set dir [test::folder runner_one_exit_stale]
file mkdir [file join $dir out runner_exit]
test::write [file join $dir out runner_exit] result "passed 5\nend 5 0\n"
test::write $dir misses ""
set code [catch {exec [info nameofexecutable] [file join $test::root tests run.tcl] -out [file join $dir out] \
    -misses [file join $dir misses] -j 1 [runner_case runner_exit] 2>@1} output]
regsub {\nchild process exited abnormally$} $output "" output
test::record runner_one_exit_early [expr {$code && [last_line $output] eq "0 passed, 1 failed"
    && [regexp -line {^FAIL  runner_exit: no result$} $output]}] "exit $code: $output"

lassign [runner_run runner_one_killed "" -j 1 [runner_case runner_killed]] code output
test::record runner_one_killed [expr {$code == 1 && [last_line $output] eq "0 passed, 1 failed"
    && [regexp -line {^FAIL  runner_killed: the test file was killed by SIGKILL$} $output]
    && [regexp -line {^pass  runner_killed_before$} $output]}] "exit $code: $output"

lassign [runner_run runner_one_garbled "" -j 1 [runner_case runner_garbled]] code output
test::record runner_one_garbled [expr {$code == 1 && [last_line $output] eq "0 passed, 1 failed"
    && [regexp -line {^FAIL  runner_garbled: garbled result line: failed$} $output]}] "exit $code: $output"

# SUMS over several files, one at a time in both orders and all side by side
set files [lmap name {runner_pass runner_fail runner_error} {runner_case $name}]
lassign [runner_run runner_sum_in_order "" -j 1 {*}$files] code output
test::record runner_sum_in_order [expr {$code == 1 && [last_line $output] eq "4 passed, 2 failed"
    && [headers $output] eq {{== runner_pass.tcl} {== runner_fail.tcl} {== runner_error.tcl}}}] "exit $code: $output"
lassign [runner_run runner_sum_reversed "" -j 1 {*}[lreverse $files]] code output
test::record runner_sum_reversed [expr {$code == 1 && [last_line $output] eq "4 passed, 2 failed"
    && [headers $output] eq {{== runner_error.tcl} {== runner_fail.tcl} {== runner_pass.tcl}}}] "exit $code: $output"
set all [lmap name {runner_pass runner_fail runner_error runner_exit runner_killed runner_garbled} {runner_case $name}]
lassign [runner_run runner_sum_side_by_side "" -j 3 {*}$all] code output
test::record runner_sum_side_by_side [expr {$code == 1 && [last_line $output] eq "4 passed, 5 failed"
    && [llength [headers $output]] == 6}] "exit $code: $output"
lassign [runner_run runner_sum_listed "runner_fail_bad\n" -j 2 {*}$files] code output
test::record runner_sum_listed_miss_still_fails [expr {$code == 1 && [last_line $output] eq "4 passed, 2 failed"
    && [regexp -line {^listed miss: runner_fail_bad$} $output]}] "exit $code: $output"
lassign [runner_run runner_sum_all_listed "runner_fail_bad\nrunner_error\n" -j 2 {*}[lreverse $files]] code output
test::record runner_sum_all_listed [expr {$code == 0 && [last_line $output] eq "4 passed, 2 failed"}] "exit $code: $output"

# SLOTS: a file's count, no more than the jobs
lassign [runner_run runner_slots_capped "" -j 2 [runner_case runner_slots]] code output
test::record runner_slots_capped [expr {$code == 0 && [regexp -line {^pass  runner_slots_2$} $output]}] "exit $code: $output"
lassign [runner_run runner_slots_given "" -j 4 [runner_case runner_slots]] code output
test::record runner_slots_given [expr {$code == 0 && [regexp -line {^pass  runner_slots_3$} $output]}] "exit $code: $output"
test::record runner_slots_default [expr {[runner::slots [runner_case runner_pass]] == 1}] \
    "[runner::slots [runner_case runner_pass]] slots for a file with no count"

# BAD CALLS: no file found, no jobs
lassign [runner_run runner_no_file "" -j 1 no_such_test_name] code output
test::record runner_no_file [expr {$code == 1 && ![regexp -line {passed, } $output]}] "exit $code: $output"
lassign [runner_run runner_no_jobs "" -j 0 [runner_case runner_pass]] code output
test::record runner_no_jobs [expr {$code == 1 && ![regexp -line {passed, } $output]}] "exit $code: $output"

# RESULT FILES read by the runner
set dir [test::folder runner_results]
test::write $dir good "passed 3\nfailed one\nfailed two\nend 3 2\n"
set code [catch {runner::read_result [file join $dir good]} got]
test::record runner_result_known [expr {!$code && $got eq {passed 3 failed {one two}}}] $got
test::write $dir none_failed "passed 0\nend 0 0\n"
set code [catch {runner::read_result [file join $dir none_failed]} got]
test::record runner_result_no_failures [expr {!$code && $got eq {passed 0 failed {}}}] $got
foreach {name text} {
    runner_result_empty ""
    runner_result_no_end "passed 3\nfailed one\n"
    runner_result_cut "passed 3\nfailed one\nend 3"
    runner_result_count_of_passes "passed 3\nend 2 0\n"
    runner_result_count_of_failures "passed 3\nfailed one\nend 3 2\n"
    runner_result_not_a_number "passed three\nend 3 0\n"
    runner_result_two_names "passed 1\nfailed one two\nend 1 1\n"
    runner_result_other_line "passed 1\npass one\nend 1 0\n"
} {
    test::write $dir $name $text
    test::record $name [catch {runner::read_result [file join $dir $name]} got] "read $got"
}
test::record runner_result_missing [catch {runner::read_result [file join $dir none]} got] "read $got"

# A result left from an earlier run is not read when the file's tclsh writes none: the runner
# in this tclsh, with a stand-in for tests/one.tcl that exits at once
set dir [test::folder runner_stale]
file mkdir [file join $dir child] [file join $dir out runner_pass]
test::write [file join $dir child] one.tcl "exit 0\n"
test::write [file join $dir out runner_pass] result "passed 2\nend 2 0\n"
set here $runner::here
set runner::here [file join $dir child]
set log [open [file join $dir runner.log] w]
set code [catch {runner::run [list [runner_case runner_pass]] [file join $dir out] 1 $log} got]
close $log
set runner::here $here
test::record runner_stale_result [expr {!$code && $got eq {passed 0 failed runner_pass}}] $got

# SIMULATIONS SIDE BY SIDE in one file (test::signoff_side_by_side, test::known_pair), with a
# stand-in for signoff: it prints the bench's figure line with its out folder's name and its
# gknown, logs its start and end, and the run named both_a waits (at most 100 looks) for
# both_b to start. The bench "silent" prints nothing.
set dir [test::folder runner_sims]
file mkdir [file join $dir bin]
test::write [file join $dir bin] signoff {#!/bin/sh
# signoff sim CONFIG BENCH --corner tt --samples 0 --out OUT --at temp=125 [--at gknown=G]
log="$(dirname "$0")/../log"
name=$(basename "$9")
gknown=${13:-gknown=none}
echo "start $name" >> "$log"
touch "$9.started"
together=0
if [ "$name" = both_a ]; then
    i=0
    while [ $i -lt 100 ]; do
        if [ -e "$(dirname "$9")/both_b.started" ]; then together=1; break; fi
        sleep 0.05
        i=$((i + 1))
    done
fi
echo "end $name" >> "$log"
[ "$3" = silent ] && exit 1
echo "$3 tt (temp=125): out=$name, gknown=${gknown#gknown=}, together=$together"
exit 1
}
file attributes [file join $dir bin signoff] -permissions 0755
set path $::env(PATH)
set ::env(PATH) "[file join $dir bin]:$path"
set slots $test::slots

set test::slots 2
set code [catch {test::signoff_side_by_side [list [list c.toml pin [test::folder runner_sims/both_a]] \
    [list c.toml pin [test::folder runner_sims/both_b] --at gknown=2e-11]]} got]
set a [lindex $got 0 0]
set b [lindex $got 1 0]
test::record runner_sims_side_by_side [expr {!$code && [dict get $a out] eq "both_a" && [dict get $a together] == 1
    && [dict get $a gknown] eq "none" && [dict get $b out] eq "both_b" && [dict get $b gknown] eq "2e-11"}] $got

set code [catch {test::known_pair c.toml droop runner_sims/pair 1e-11} got]
test::record runner_sims_known_pair [expr {!$code && [dict get [lindex $got 0] out] eq "pair_0"
    && [dict get [lindex $got 0] gknown] eq "none" && [dict get [lindex $got 1] out] eq "pair_g"
    && [dict get [lindex $got 1] gknown] eq "1e-11"}] $got
set code [catch {test::known_pair c.toml silent runner_sims/quiet 1e-11} got]
test::record runner_sims_no_figures [expr {$code && [string match "signoff sim silent gave no figures*" $got]}] $got

set test::slots 1
file delete [file join $dir log]
set code [catch {test::signoff_side_by_side [list [list c.toml pin [test::folder runner_sims/one_a]] \
    [list c.toml pin [test::folder runner_sims/one_b]] [list c.toml silent [test::folder runner_sims/one_c]]]} got]
set f [open [file join $dir log] r]
set log [split [string trim [read $f]] \n]
close $f
test::record runner_sims_one_at_a_time [expr {!$code && $log eq {{start one_a} {end one_a} {start one_b} {end one_b} {start one_c} {end one_c}}
    && [dict get [lindex $got 1 0] out] eq "one_b" && [dict size [lindex $got 2 0]] == 0}] "$log: $got"

set test::slots $slots
set ::env(PATH) $path
