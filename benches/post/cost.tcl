# What each bench of a signoff run cost, from its run folders: SPEC/BENCH/RUN/.
# A run is one thread (one ngspice, or one command and its simulations in turn), so its
# wall time is its core-seconds: from its first command file (run.log.cmd, written as the
# run starts) to the newest file in its folder (the post script's log, written last).
#
#   tclsh benches/post/cost.tcl build/signoff/alano/spec
#
# prints a Markdown table, one line per bench (runs, core-seconds, longest run), then
# "total_core_s = N". A bench folder with no run, or a run folder with no command file or
# with files older than its start, is an error: the run's cost can't be read.

namespace eval cost {}

proc cost::run_seconds {dir} {
    set cmds [glob -nocomplain -types f -directory $dir *.cmd]
    if {[llength $cmds] == 0} {
        error "cost: $dir has no command file (*.cmd): not a finished run"
    }
    set start {}
    foreach c $cmds {
        set t [file mtime $c]
        if {$start eq "" || $t < $start} {
            set start $t
        }
    }
    set end $start
    foreach f [glob -nocomplain -types f -directory $dir *] {
        set end [expr {max($end, [file mtime $f])}]
    }
    return [expr {$end - $start}]
}

# dict: bench -> {runs seconds longest_run longest_seconds}
proc cost::benches {spec} {
    if {![file isdirectory $spec]} {
        error "cost: no folder $spec"
    }
    set result {}
    foreach bdir [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs [lsort [glob -nocomplain -types d -directory $bdir *]]
        if {[llength $runs] == 0} {
            error "cost: bench folder $bdir holds no run"
        }
        set total 0
        set longest ""
        set lsec -1
        foreach r $runs {
            set s [cost::run_seconds $r]
            incr total $s
            if {$s > $lsec} {
                set lsec $s
                set longest [file tail $r]
            }
        }
        dict set result [file tail $bdir] [list [llength $runs] $total $longest $lsec]
    }
    if {[dict size $result] == 0} {
        error "cost: $spec holds no bench folder"
    }
    return $result
}

proc cost::report {spec} {
    set rows [cost::benches $spec]
    set lines [list "| bench | runs | core-seconds | longest run | its seconds |" "|---|---|---|---|---|"]
    set sum 0
    dict for {bench row} $rows {
        lassign $row n s run rs
        incr sum $s
        lappend lines "| $bench | $n | $s | $run | $rs |"
    }
    lappend lines "total_core_s = $sum"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/post/cost.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {puts [cost::report [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
