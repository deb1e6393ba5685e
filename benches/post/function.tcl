# Held value against the pin: one sample late in each hold phase.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] function.dat]]
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set track [wave::column $data v(track)]
    set pin [wave::column $data v(pin)]
    set out [wave::column $data v(out)]

    set holds [wave::low_phases $t $track [expr {$vdd / 2}]]
    # the power-up hold ahead of the first level is not a sample
    set holds [lrange $holds end-17 end]
    if {[llength $holds] != 18} {
        error "expected 18 hold phases, found [llength $holds]"
    }

    set worst 0.0
    foreach phase $holds {
        lassign $phase t0 t1
        set ts [expr {$t1 - 0.1e-6}]
        set err [expr {abs([wave::at $t $out $ts] - [wave::at $t $pin $ts])}]
        set worst [expr {max($worst, $err)}]
    }
    wave::figure held_err_mv [expr {1e3 * $worst}]
}
