# cost.tcl on run folders with known times: each file's mtime is set by hand
source [file join $test::root benches post cost.tcl]

set base 1700000000
# one run: files at the given offsets (seconds) after base; the first is the command file
proc cost_run {dir files} {
    file mkdir $dir
    foreach {name offset} $files {
        test::write $dir $name "x\n"
        file mtime [file join $dir $name] [expr {$::base + $offset}]
    }
}

set spec [file join [test::folder cost] spec]
# pin: runs of 40 s and 70 s, the longer one listed first and then second
cost_run $spec/pin/b_long {run.log.cmd 0 run.log 65 post.log 70}
cost_run $spec/pin/a_short {run.log.cmd 100 run.log 138 post.log 140}
# droop: one run of 25 s, whose command file is not the first name in the folder
cost_run $spec/droop/tt {a.dat 20 run.log.cmd 5 post.log.cmd 29 post.log 30}

if {[catch {cost::benches $spec} rows]} {
    test::record cost_known 0 $rows
} else {
    test::record cost_known [expr {[dict get $rows pin] eq {2 110 b_long 70} &&
                                   [dict get $rows droop] eq {1 25 tt 25}}] "got $rows"
}

# the longest run in the other order
set spec2 [file join [test::folder cost_order] spec]
cost_run $spec2/pin/a_long {run.log.cmd 0 post.log 70}
cost_run $spec2/pin/b_short {run.log.cmd 100 post.log 140}
if {[catch {cost::benches $spec2} rows]} {
    test::record cost_longest_other_order 0 $rows
} else {
    test::record cost_longest_other_order [expr {[dict get $rows pin] eq {2 110 a_long 70}}] "got $rows"
}

if {[catch {cost::report $spec} text]} {
    test::record cost_total 0 $text
} else {
    test::record cost_total [regexp {total_core_s = 135\s*$} $text] $text
}

# a run folder with no command file, a bench with no run, no folder at all: errors
set bad [file join [test::folder cost_nocmd] spec]
cost_run $bad/pin/tt {run.log 10 post.log 12}
test::record cost_no_command_file [catch {cost::benches $bad}] "a run with no command file was read"
set empty [file join [test::folder cost_norun] spec]
file mkdir $empty/pin
test::record cost_bench_without_run [catch {cost::benches $empty}] "a bench with no run was read"
test::record cost_missing_folder [catch {cost::benches [file join $empty none]}] "a missing folder was read"
set nobench [file join [test::folder cost_nobench] spec]
file mkdir $nobench
test::record cost_no_bench [catch {cost::benches $nobench}] "an empty spec folder was read"

# the script itself fails on a missing folder
set code [catch {exec tclsh [file join $test::root benches post cost.tcl] [file join $empty none] 2>@1} out]
test::record cost_script_fails_missing $code "the script accepted a missing folder: $out"
