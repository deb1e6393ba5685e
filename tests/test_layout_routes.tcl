# layout/alano_buf.tcl: the routes table is checked against the placement, and a table that does
# not fit stops the build with its message. Each case edits one line of the table in a copy of
# the script and runs it under Magic in a folder of its own.

proc build_buf {name edits} {
    set dir [test::folder $name]
    set f [open [file join $test::root layout alano_buf.tcl] r]
    set text [read $f]
    close $f
    foreach {from to} $edits {
        if {[string first $from $text] < 0} { return [list 1 "" "the edit's line '$from' is not in the script"] }
        set text [string map [list $from $to] $text]
    }
    test::write $dir alano_buf.tcl $text
    file copy [file join $test::root layout paint.tcl] $dir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {exec sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '$rc' alano_buf.tcl </dev/null 2>&1"} output]
    set wrote [expr {[regexp -line {^wrote } $output] && [file exists [file join $dir build gds alano_buf.gds]]}]
    return [list $wrote $output]
}

# a case that must fail: no GDS, and the message named
proc expect_stop {name edits message} {
    lassign [build_buf $name $edits] wrote output
    test::record $name [expr {!$wrote && [string first $message $output] >= 0}] \
        "wrote [expr {$wrote ? "a GDS" : "nothing"}]; no '$message' in: [string range $output end-400 end]"
}

# the table as committed builds, within the 32,000 um^2 aimed at; and builds at all
lassign [build_buf routes_as_committed {}] wrote output
test::record routes_as_committed [expr {$wrote && [regexp -line {^size .* (\d+) um\^2$} $output -> area] && $area <= 32000}] \
    [string range $output end-400 end]
test::record routes_table_builds [expr {$wrote && [regexp -line {^size .* um\^2$} $output]}] \
    [string range $output end-400 end]

# two nets on one track that overlap: sm4 moved onto sm3's track
expect_stop routes_overlap_fails {"sm4   {1/12}" "sm4   {1/10}"} "track 1/10: sm3 and sm4 meet"
# a loud column across the quiet span
expect_stop routes_quiet_column_fails {"{1/16 3/2 3/8}            {136.47}" "{1/16 3/2 3/8}            {60.00}"} \
    "column of fl at x = 60.00 crosses the quiet span"
# two columns too close
expect_stop routes_column_space_fails {"{1/17 3/1}                {135.33}" "{1/17 3/1}                {136.00}"} \
    "column of bl at x = 136.00 within 0.80 um of fl's"
# a net on two tracks with no column
expect_stop routes_no_column_fails {"{1/0 3/3}                 {128.28}" "{1/0 3/3}                 {}"} \
    "routes: ss1 has 2 tracks and no column"
# the inputs swapped in the quiet stack
expect_stop routes_quiet_order_fails {"INP   {2/5}" "INP   {2/7}" "INN   {2/7}" "INN   {2/5}"} \
    "quiet track 2/5 carries INN, not INP alone"
# a net left out of the table
expect_stop routes_missing_net_fails {"    sm3   {1/10}" "    #sm3  {1/10}"} "routes: no tracks for sm3"
# a track left empty in a channel: sm4, alone on 1/12, moved past the channel's top
expect_stop routes_empty_track_fails {"sm4   {1/12}" "sm4   {1/18}"} "channel 1: track 12 carries no net"
# a stub from below crossing one from above: ptail and VDD swapped in channel 3, so that ptail's
# stubs from below pass VDD's from above
expect_stop routes_stubs_cross_fails [list "ptail \{3/5\}" "ptail \{3/6\}" "2/12 3/6 4/0\}" "2/12 3/5 4/0\}"] \
    "stubs of ptail/3/6 and VDD/3/5 cross"
