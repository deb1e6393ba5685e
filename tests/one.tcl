# Runs one test file in a run folder of its own, for tests/run.tcl:
#   tclsh tests/one.tcl FILE FOLDER SLOTS
# The folder is emptied first; its file "result" is written last (test::write_result), only
# when the test file has run to its end. A test file that stops with an error fails a case
# named after it. SLOTS is how many simulations the file may run side by side.

namespace eval one {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $one::here lib.tcl]
if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
    puts "usage: tclsh tests/one.tcl FILE FOLDER SLOTS"
    exit 2
}
lassign $argv one::file one::folder test::slots
# line by line, so that what a file printed before a crash reaches the runner
fconfigure stdout -buffering line
file delete -force $one::folder
file mkdir $one::folder
set test::base [file normalize $one::folder]
if {[catch {source $one::file} one::message]} {
    test::record [file rootname [file tail $one::file]] 0 "the test file stopped: $one::message"
}
test::write_result [file join $one::folder result]
exit 0
