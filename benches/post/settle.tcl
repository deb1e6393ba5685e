# Held value after 2 us of track against the final held value, per step.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] settle.dat]]
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set out [wave::column $data v(out)]
    set holds [wave::low_phases $t [wave::column $data v(track)] [expr {$vdd / 2}]]
    if {[llength $holds] != 7} {
        error "expected 7 hold phases, found [llength $holds]"
    }

    set held {}
    foreach phase [lrange $holds 1 end] {
        lassign $phase t0 t1
        lappend held [wave::at $t $out [expr {$t1 - 0.1e-6}]]
    }
    lassign $held up_2us up_final down_2us down_final mid_2us mid_final

    set err_up [expr {abs($up_2us - $up_final)}]
    set err_down [expr {abs($down_2us - $down_final)}]
    wave::figure err_up_mv [expr {1e3 * $err_up}]
    wave::figure err_down_mv [expr {1e3 * $err_down}]
    wave::figure err_max [expr {1e3 * max($err_up, $err_down)}]
    wave::figure err_mid [expr {1e3 * abs($mid_2us - $mid_final)}]
}
