# Runs the stock OpenROAD flow on the sequencer and prints its violations and worst slacks.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

set work [file join $root build flow]
file delete -force $work
file mkdir $work
set ::env(ALANO_ROOT) $root
set ::env(TMPDIR) /tmp

# STOCK FLOW through the final report; its lvs target fails as installed and is left out
set log [file join $work flow.log]
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]
if {[catch {exec {*}$make >& $log} message]} {
    puts stderr "the flow stopped: see $log"
    exit 1
}

set reports [file join $work reports sky130hd alano_seq base]
set route_log [file join $work logs sky130hd alano_seq base 5_2_route.log]
set sdc [file join $work results sky130hd alano_seq base 6_1_fill.sdc]
if {[catch {flow::figures $reports $route_log $sdc} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
