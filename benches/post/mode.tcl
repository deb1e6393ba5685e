# Worst forward bias of each watched junction over the whole record.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] mode.dat]]
    set t [wave::column $data time]
    if {[lindex $t end] < 60e-6} {
        error "record ends at [lindex $t end] s, before the last power-up"
    }
    set junctions {j2 j3 s2n_mid s2n_hold s2n_dnw s2p_mid s2p_hold}
    set worst 0.0
    foreach name $junctions {
        set peak [tcl::mathfunc::max {*}[wave::column $data $name]]
        wave::figure fwd_${name}_mv [expr {1e3 * $peak}]
        set worst [expr {max($worst, $peak)}]
    }
    # a junction that is never forward-biased counts as zero forward bias
    wave::figure fwd_max_mv [expr {1e3 * $worst}]
}
