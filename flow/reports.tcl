# Readers of the stock flow's reports: routing and antenna violations, worst slack per corner.

namespace eval flow {}

proc flow::text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Markers in the detailed router's DRC report; the router leaves it empty when clean.
proc flow::drc_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    return $count
}

# The router's last violation count and the antenna checker's last net count in the route log.
proc flow::route_counts {text} {
    set drc ""
    set antenna ""
    foreach line [split $text \n] {
        regexp {Number of violations = (\d+)\.} $line -> drc
        regexp {ANT-0002\] Found (\d+) net violations} $line -> antenna
    }
    if {$drc eq ""} {
        error "no violation count of the detailed router in the route log"
    }
    if {$antenna eq ""} {
        error "no antenna check in the route log"
    }
    return [dict create drc $drc antenna $antenna]
}

# Worst slack of each check (setup, hold) over the corners' sections of 6_corners.rpt.
# Every corner needs both sections, each with at least one slack line.
proc flow::corner_slacks {text corners} {
    set section ""
    set slacks {}
    foreach line [split $text \n] {
        if {[regexp {^==== corner (\S+) (setup|hold)\s*$} $line -> corner check]} {
            set section [list $corner $check]
            dict set slacks $section {}
        } elseif {[string match "*slack (*" $line]} {
            if {$section eq "" || ![regexp {^\s*(-?\d+(\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]} {
                error "unread slack line: $line"
            }
            dict lappend slacks $section $value
        }
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            set key [list $corner $check]
            if {![dict exists $slacks $key] || [llength [dict get $slacks $key]] == 0} {
                error "no $check slack for corner $corner"
            }
            foreach value [dict get $slacks $key] {
                if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                    dict set worst $check $value
                }
            }
        }
    }
    return $worst
}

# The early and late derates of the SDC that the final report read: 5% at least.
proc flow::derate {text} {
    set early ""
    set late ""
    foreach line [split $text \n] {
        if {[regexp {^\s*set_timing_derate\M(.*)$} $line -> arguments]} {
            if {![regexp {^\s+-(early|late)\s+(\d+(\.\d+)?)\s*$} $arguments -> side value]} {
                error "unread derate: $line"
            }
            set $side $value
        }
    }
    if {$early eq "" || $late eq ""} {
        error "no early and late derate in the final SDC"
    }
    if {$early > 0.95 || $late < 1.05} {
        error "derate under 5%: early $early, late $late"
    }
    return [list $early $late]
}

# The bench's figures from a reports folder, the route log and the final SDC.
proc flow::figures {reports log sdc {corners {slow fast}}} {
    flow::derate [flow::text $sdc]
    set markers [flow::drc_markers [flow::text [file join $reports 5_route_drc.rpt]]]
    set counts [flow::route_counts [flow::text $log]]
    set drc [expr {max($markers, [dict get $counts drc])}]
    set slacks [flow::corner_slacks [flow::text [file join $reports 6_corners.rpt]] $corners]
    return [dict create \
        violations [expr {$drc + [dict get $counts antenna]}] \
        setup_slack_ns [dict get $slacks setup] \
        hold_slack_ns [dict get $slacks hold]]
}
