# tb/logic.tcl and its log reader on known logs and benches

source [file join $test::root tb logic_log.tcl]

proc logic_case {file} {
    set f [open [file join $test::root tests cases $file] r]
    set text [read $f]
    close $f
    return $text
}

set logic_expected {reset_unknown_inputs lengths_0_0 boot_0_0 droop_ratio no_unknown_outputs}

# known logs: two failures, none
foreach {name file want} {logic_two_failures logic_known.log 2 logic_none logic_clean.log 0} {
    set code [catch {logic::failures [logic_case $file] $logic_expected} got]
    test::record $name [expr {!$code && $got == $want}] "got $got, expected $want"
}

# logs that must stop the count
foreach {name file} {
    logic_truncated logic_truncated.log
    logic_missing_case logic_missing_case.log
    logic_reported_twice logic_twice.log
    logic_unread_line logic_unread.log
    logic_garbled_fail logic_garbled.log
} {
    set code [catch {logic::failures [logic_case $file] $logic_expected} got]
    test::record $name $code "counted $got"
}
set code [catch {logic::failures "" $logic_expected} got]
test::record logic_empty_log $code "counted $got"

# the runner on whole benches: three failures; a compile error, a short log and an empty one
# print no count
proc logic_run {name bench} {
    set ::env(SIGNOFF_DIR) [test::folder $name]
    set code [catch {exec tclsh [file join $test::root tb logic.tcl] \
            [file join $test::root tests cases $bench] 2>@1} output]
    return [list $code $output]
}

lassign [logic_run logic_run_known logic_known_tb.sv] code output
test::record logic_run_known [expr {!$code && [regexp -line {^failures = 3$} $output]}] $output
foreach {name bench} {
    logic_run_compile_error logic_broken_tb.sv
    logic_run_short logic_short_tb.sv
    logic_run_silent logic_silent_tb.sv
} {
    lassign [logic_run $name $bench] code output
    test::record $name [expr {$code && ![string match "*failures =*" $output]}] $output
}
