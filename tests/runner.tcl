# The test runner's parts, for tests/run.tcl: test files side by side, each in its own tclsh
# (tests/one.tcl) and run folder, and the sum of their results.

namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable output
    variable status
    variable finished {}
}

# Case names listed in a known-misses file: the first word of each line, # for comments.
proc runner::misses {path} {
    set misses {}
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
    return $misses
}

# How many simulations a test file runs side by side: its "# test slots: N" line, else 1.
proc runner::slots {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    if {[regexp -line {^# test slots: ([0-9]+)\s*$} $text -> n] && $n >= 1} {
        return [scan $n %d]
    }
    return 1
}

# A result file written by test::write_result, as {passed N failed {NAME ...}}. Anything else
# is an error: no file, an empty one, a line of another form, no end line, or counts that
# disagree with the lines.
proc runner::read_result {path} {
    if {![file exists $path]} {
        error "no result"
    }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {![regexp {^passed ([0-9]+)$} [lindex $lines 0] -> passed]} {
        error "result does not start with a count of passes: [lindex $lines 0]"
    }
    if {![regexp {^end ([0-9]+) ([0-9]+)$} [lindex $lines end] -> end_passed end_failed]} {
        error "result has no end line: [lindex $lines end]"
    }
    set failed {}
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^failed (\S+)$} $line -> name]} {
            error "garbled result line: $line"
        }
        lappend failed $name
    }
    if {$end_passed != $passed || $end_failed != [llength $failed]} {
        error "result counts disagree: passed $passed and [llength $failed] failed, end line $end_passed $end_failed"
    }
    return [list passed [scan $passed %d] failed $failed]
}

# Runs the files, at most jobs slots in use at a time (a file takes its slots, at most jobs),
# each in folder out/NAME; prints each file's output whole to channel "to" as it ends, and
# gives the sum {passed N failed {NAME ...}}. A file that exits non-zero, is killed, or leaves a missing or
# garbled result counts one failure under its own name and no passes. Files start in the order
# given, a later one first when an earlier one's slots are not free.
proc runner::run {files out jobs {to stdout}} {
    variable here
    variable output
    variable status
    variable finished
    array unset output
    array unset status
    set finished {}
    set queue {}
    foreach path $files {
        lappend queue [list $path [expr {min([runner::slots $path], $jobs)}]]
    }
    set names {}
    foreach path $files {
        set name [file rootname [file tail $path]]
        if {$name in $names} {
            error "two test files named $name"
        }
        lappend names $name
    }
    set used 0
    set running {}
    set passed 0
    set failed {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        # start every file whose slots are free, in the order given
        set k 0
        while {$k < [llength $queue]} {
            lassign [lindex $queue $k] path slots
            if {$used + $slots > $jobs} {
                incr k
                continue
            }
            set queue [lreplace $queue $k $k]
            set name [file rootname [file tail $path]]
            set folder [file join $out $name]
            # a result left from an earlier run must not stand for this one
            file delete -force [file join $folder result]
            set cmd [list [info nameofexecutable] [file join $here one.tcl] $path $folder $slots]
            set output($name) ""
            dict set running $name [list $slots [clock seconds] $folder]
            incr used $slots
            if {[catch {open |[concat $cmd [list 2>@1]] r} chan]} {
                set status($name) "the test file could not start: $chan"
                lappend finished $name
            } else {
                fconfigure $chan -blocking 0
                fileevent $chan readable [list runner::output $chan $name]
            }
        }
        if {[llength $finished] == 0} {
            vwait runner::finished
        }
        foreach name $finished {
            lassign [dict get $running $name] slots begun folder
            dict unset running $name
            incr used -$slots
            set why ""
            if {$status($name) ne ""} {
                set why $status($name)
            } elseif {[catch {runner::read_result [file join $folder result]} result]} {
                set why $result
            }
            if {$why eq ""} {
                incr passed [dict get $result passed]
                lappend failed {*}[dict get $result failed]
                set line "[dict get $result passed] passed, [llength [dict get $result failed]] failed"
            } else {
                lappend failed $name
                set line "FAIL  $name: $why"
            }
            puts $to "== $name.tcl: $line ([expr {[clock seconds] - $begun}] s)"
            puts -nonewline $to $output($name)
            if {$why ne ""} {
                puts $to $line
            }
            flush $to
        }
        set finished {}
    }
    return [list passed $passed failed $failed]
}

proc runner::output {chan name} {
    variable output
    variable status
    variable finished
    append output($name) [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set status($name) ""
        if {[catch {close $chan} message]} {
            set code $::errorCode
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status($name) "the test file exited with code [lindex $code 2]" }
                CHILDKILLED { set status($name) "the test file was killed by [lindex $code 2]" }
                default { set status($name) "the test file ended badly: $message" }
            }
        }
        lappend finished $name
    }
}

# The closing lines: each listed miss, then "N passed, N failed"; gives the exit code, 1 when a
# failure is not listed.
proc runner::summary {sum misses} {
    set real 0
    foreach name [dict get $sum failed] {
        if {$name in $misses} {
            puts "listed miss: $name"
        } else {
            incr real
        }
    }
    puts "[dict get $sum passed] passed, [llength [dict get $sum failed]] failed"
    return [expr {$real > 0}]
}
