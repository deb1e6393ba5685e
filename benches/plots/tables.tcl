# Tables for the datasheet's plots from the runs under build/plots (see `make plots`).
# Usage: tclsh benches/plots/tables.tcl PLOTS_DIR SAMPLES
source [file join [file dirname [file normalize [info script]]] curves.tcl]

lassign $argv dir samples
if {$dir eq "" || ![string is integer -strict $samples]} {
    puts stderr "usage: tclsh tables.tcl PLOTS_DIR SAMPLES"
    exit 2
}

if {[catch {
    curves::pin [file join $dir pin spec pin_curve fast_hot pin_curve.dat] [file join $dir pin.tab]
    curves::droop [file join $dir droop spec droop_curve fast_hot droop_curve.dat] [file join $dir droop.tab]
    foreach corner {tt slow_cold} {
        curves::settle [file join $dir settle spec settle_wave $corner settle_wave.dat] \
            [file join $dir settle_$corner.tab]
    }
    curves::loop [file join $dir stab spec stab tt] [file join $dir loop.tab]
    curves::offset [file join $dir offset spec offset] [file join $dir offset.tab] $samples
} message]} {
    puts stderr "tables: $message"
    exit 1
}
puts "tables written to $dir"
