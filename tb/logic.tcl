# Compiles the sequencer bench with the channel model in Icarus, runs it and prints the
# number of failed cases. An optional argument names another bench source.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb logic_log.tcl]

set bench [file normalize [lindex [concat $argv [file join $root tb alano_seq_tb.sv]] 0]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

set counts {}
foreach tag {0_0 1_1 0_1 1_0 2_3 65535_65535 0_65535 65535_0 1_10000} {
    foreach check {passes lengths boot mode} {
        lappend counts ${check}_$tag
    }
}
set expected [concat reset_unknown_inputs reset_holds_start reset_mid_run $counts droop_ratio \
    no_unknown_outputs]

set image [file join $work alano_seq_tb.vvp]
set log [file join $work logic.log]
file delete $image $log
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $image $bench \
        [file join $root rtl alano_seq.sv] [file join $root model alano_channel.sv] 2>@1} message]} {
    puts stderr "the bench did not compile:\n$message"
    exit 1
}
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    puts stderr "the bench stopped: $message"
    exit 1
}

set f [open $log r]
set text [read $f]
close $f
if {[catch {logic::failures $text $expected} failures]} {
    puts stderr "$failures (in $log)"
    exit 1
}
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
puts "failures = $failures"
