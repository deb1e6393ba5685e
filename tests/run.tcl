# Runs every tests/test_*.tcl and prints one closing line: "N passed, N failed".
# A case named in tests/known_misses fails without failing the run; it is listed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set misses {}
set path [file join $here known_misses]
if {[file exists $path]} {
    set f [open $path r]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $f
}

set only [lindex $argv 0]
foreach file [lsort [glob -directory $here test_*.tcl]] {
    if {$only ne "" && ![string match *$only* [file tail $file]]} {
        continue
    }
    if {[catch {source $file} message]} {
        test::record [file rootname [file tail $file]] 0 "the test file stopped: $message"
    }
}
exit [test::summary $misses]
