# Reader of the sequencer bench's log: the number of failed cases.

namespace eval logic {}

# Every expected case reports once as PASS or FAIL, the log ends with END, and every
# other line is a note or Icarus's closing line. Anything else stops the count.
proc logic::failures {text expected} {
    set seen {}
    set failed 0
    set ended 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended && ![string match {*$finish called at*} $line]} {
            error "line after END: $line"
        }
        if {[regexp {^(PASS|FAIL) ([A-Za-z0-9_]+)(: .*)?$} $line -> verdict name detail]} {
            if {($verdict eq "PASS") != ($detail eq "")} {
                error "garbled case line: $line"
            }
            if {$name ni $expected} {
                error "unexpected case $name"
            }
            if {[dict exists $seen $name]} {
                error "case $name reported twice"
            }
            dict set seen $name $verdict
            if {$verdict eq "FAIL"} {
                incr failed
            }
        } elseif {$line eq "END"} {
            set ended 1
        } elseif {![string match "note *" $line] && ![string match {*$finish called at*} $line]} {
            error "unread line: $line"
        }
    }
    if {!$ended} {
        error "the log has no END line"
    }
    foreach name $expected {
        if {![dict exists $seen $name]} {
            error "case $name did not report"
        }
    }
    return $failed
}
