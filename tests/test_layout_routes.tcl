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

# the table as committed builds, within the 32,000 um^2 aimed at (revision 5 misses it: listed
# in tests/known_misses); and builds at all
lassign [build_buf routes_as_committed {}] wrote output
test::record routes_as_committed [expr {$wrote && [regexp -line {^size .* (\d+) um\^2$} $output -> area] && $area <= 32000}] \
    [string range $output end-400 end]
test::record routes_table_builds [expr {$wrote && [regexp -line {^size .* um\^2$} $output]}] \
    [string range $output end-400 end]

# two nets on one track that overlap: sm4 moved onto sm3's track
expect_stop routes_overlap_fails {"sm4   {1/12}" "sm4   {1/11}"} "track 1/11: sm3 and sm4 meet"
# a loud column across the quiet span
expect_stop routes_quiet_column_fails {"{1/15 3/13}               {133.42}" "{1/15 3/13}               {100.00}"} \
    "column of fl at x = 100.00 crosses the quiet span"
# two columns too close
expect_stop routes_column_space_fails {"{1/17 3/1}                {184.78}" "{1/17 3/1}                {182.00}"} \
    "column of bl at x = 182.00 within 0.80 um of ss1's"
# a net on two tracks with no column
expect_stop routes_no_column_fails {"{1/0 3/0}                 {181.34}" "{1/0 3/0}                 {}"} \
    "routes: ss1 has 2 tracks and no column"
# the inputs swapped in the quiet stack
expect_stop routes_quiet_order_fails {"INP   {2/6}" "INP   {2/8}" "INN   {2/8}" "INN   {2/6}"} \
    "quiet track 2/6 carries INN, not INP alone"
# a net left out of the table
expect_stop routes_missing_net_fails {"    sm3   {1/11}" "    #sm3  {1/11}"} "routes: no tracks for sm3"
# a track left empty in a channel: nswd, alone on 1/13, moved past the channel's top
expect_stop routes_empty_track_fails {"nswd  {1/13}" "nswd  {1/18}"} "channel 1: track 13 carries no net"
# a stub from below crossing one from above: ptail (met from below) swapped with VDD in channel 3
expect_stop routes_stubs_cross_fails [list "ptail \{3/12\}" "ptail \{3/14\}" "2/13 3/14 4/0\}" "2/13 3/12 4/0\}"] \
    "stubs of ptail/3/14 and VDD/3/12 cross"
