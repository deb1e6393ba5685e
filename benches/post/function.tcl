# Held value against the pin: one sample late in each hold phase.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] function.dat]]
    set worst 0.0
    foreach sample [wave::held_samples $data] {
        lassign $sample ts out pin
        set worst [expr {max($worst, abs($out - $pin))}]
    }
    wave::figure held_err_mv [expr {1e3 * $worst}]
}
