# Runs the tests/test_*.tcl files side by side and prints one closing line: "N passed, N failed".
# A case named in tests/known_misses fails without failing the run; it is listed.
#
#   tclsh tests/run.tcl ?-j JOBS? ?-out FOLDER? ?-misses FILE? ?FILE or PART OF A NAME ...?
#
# JOBS (default: $TEST_JOBS, else the machine's cores) is how many slots are in use at a time:
# a file takes one, or the count on its "# test slots: N" line when it runs N simulations side
# by side. Each file runs in its own tclsh, in FOLDER/NAME (default build/tests/NAME), and its
# output is printed whole when it ends. Files with more slots start first.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here runner.tcl]

proc usage {message} {
    puts "run.tcl: $message"
    puts "usage: tclsh tests/run.tcl ?-j JOBS? ?-out FOLDER? ?-misses FILE? ?FILE or PART OF A NAME ...?"
    exit 1
}

set jobs ""
if {[info exists env(TEST_JOBS)] && $env(TEST_JOBS) ne ""} {
    set jobs $env(TEST_JOBS)
}
set out [file join $root build tests]
set misses_file [file join $here known_misses]
set only {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set arg [lindex $argv $k]
    switch -- $arg {
        -j - -out - -misses {
            if {$k + 1 >= [llength $argv]} {
                usage "$arg needs a value"
            }
            set value [lindex $argv [incr k]]
            switch -- $arg {
                -j { set jobs $value }
                -out { set out [file normalize $value] }
                -misses { set misses_file $value }
            }
        }
        default { lappend only $arg }
    }
}
if {$jobs eq ""} {
    if {[catch {exec nproc} jobs]} {
        set jobs 1
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "JOBS must be a whole number of at least 1, not '$jobs'"
}

# the files: those named, then those of tests/ whose names hold a part given (all without any)
set files {}
set parts {}
foreach arg $only {
    if {[file isfile $arg]} {
        lappend files [file normalize $arg]
    } else {
        lappend parts $arg
    }
}
if {[llength $parts] > 0 || [llength $only] == 0} {
    foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
        set tail [file tail $path]
        set take [expr {[llength $only] == 0}]
        foreach part $parts {
            if {[string match *$part* $tail]} {
                set take 1
            }
        }
        if {$take && $path ni $files} {
            lappend files $path
        }
    }
}
if {[llength $files] == 0} {
    usage "no test file matches $only"
}

# more slots first, else in the order found (lsort is a stable merge sort)
set order {}
foreach path $files {
    lappend order [list [runner::slots $path] $path]
}
set files {}
foreach item [lsort -integer -decreasing -index 0 $order] {
    lappend files [lindex $item 1]
}

if {[catch {runner::run $files $out $jobs} sum]} {
    puts "run.tcl: $sum"
    exit 1
}
exit [runner::summary $sum [runner::misses $misses_file]]
