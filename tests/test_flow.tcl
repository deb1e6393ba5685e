# flow/reports.tcl on report excerpts of the stock flow

source [file join $test::root flow reports.tcl]

proc flow_case {file} {
    return [flow::text [file join $test::root tests cases $file]]
}

# worst slack over both corners, each worst in either corner
foreach {name file setup hold} {
    flow_slack_slow_setup_fast_hold flow_corners.rpt 60.61 0.19
    flow_slack_fast_setup_slow_hold flow_corners_swapped.rpt 60.61 0.19
    flow_slack_violated flow_corners_violated.rpt -1.25 -0.04
} {
    set code [catch {flow::corner_slacks [flow_case $file] {slow fast}} got]
    test::record $name [expr {!$code && [dict get $got setup] == $setup && [dict get $got hold] == $hold}] \
        "got $got, expected setup $setup hold $hold"
}
foreach {name file} {
    flow_slack_missing_section flow_corners_no_fast_hold.rpt
    flow_slack_no_paths flow_corners_no_paths.rpt
    flow_slack_garbled flow_corners_garbled.rpt
} {
    set code [catch {flow::corner_slacks [flow_case $file] {slow fast}} got]
    test::record $name $code "read $got"
}
set code [catch {flow::corner_slacks [flow_case flow_corners.rpt] {slow fast typical}} got]
test::record flow_slack_missing_corner $code "read $got"

# router and antenna counts: the last of each in the log
set code [catch {flow::route_counts [flow_case flow_route.log]} got]
test::record flow_route_counts [expr {!$code && $got eq {drc 2 antenna 1}}] $got
foreach {name file} {flow_route_no_count flow_route_no_count.log flow_route_no_antenna flow_route_no_antenna.log} {
    set code [catch {flow::route_counts [flow_case $file]} got]
    test::record $name $code "read $got"
}
test::record flow_drc_markers [expr {[flow::drc_markers [flow_case flow_route_drc.rpt]] == 2}] \
    [flow::drc_markers [flow_case flow_route_drc.rpt]]
test::record flow_drc_clean [expr {[flow::drc_markers [flow_case flow_route_drc_clean.rpt]] == 0}] ""

# the final SDC's derate: 5% each way, read exactly
set code [catch {flow::derate [flow_case flow_final.sdc]} got]
test::record flow_derate [expr {!$code && $got eq {0.9500 1.0500}}] $got
foreach {name file} {
    flow_derate_no_late flow_final_no_late.sdc
    flow_derate_small flow_final_small_derate.sdc
    flow_derate_garbled flow_final_garbled_derate.sdc
} {
    set code [catch {flow::derate [flow_case $file]} got]
    test::record $name $code "read $got"
}

# a whole reports folder, and one with a report missing
proc flow_folder {name drc corners} {
    set dir [test::folder $name]
    foreach {file to} [list $drc 5_route_drc.rpt $corners 6_corners.rpt] {
        if {$file ne ""} {
            file copy [file join $test::root tests cases $file] [file join $dir $to]
        }
    }
    return $dir
}
set log [file join $test::root tests cases flow_route.log]
set sdc [file join $test::root tests cases flow_final.sdc]
set dir [flow_folder flow_figures flow_route_drc.rpt flow_corners_swapped.rpt]
set code [catch {flow::figures $dir $log $sdc} got]
test::record flow_figures [expr {!$code && $got eq {violations 3 setup_slack_ns 60.61 hold_slack_ns 0.19}}] $got
foreach {name drc corners} {
    flow_figures_no_drc_report "" flow_corners.rpt
    flow_figures_no_corner_report flow_route_drc.rpt ""
} {
    set dir [flow_folder $name $drc $corners]
    set code [catch {flow::figures $dir $log $sdc} got]
    test::record $name $code "read $got"
}
set dir [flow_folder flow_figures_no_log flow_route_drc.rpt flow_corners.rpt]
set code [catch {flow::figures $dir [file join $dir 5_2_route.log] $sdc} got]
test::record flow_figures_no_log $code "read $got"
set dir [flow_folder flow_figures_small_derate flow_route_drc.rpt flow_corners.rpt]
set code [catch {flow::figures $dir $log [file join $test::root tests cases flow_final_small_derate.sdc]} got]
test::record flow_figures_small_derate $code "read $got"
