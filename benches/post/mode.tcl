# Worst forward bias of each watched junction over the whole record, and the disturbance
# of GUARD and OUT on the BOOT edges taken at full supply.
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

    # BOOT EDGES at full supply (those that follow a supply ramp are power-ups): each signal's
    # largest excursion over 3 us from its value 0.1 us before the edge
    set supply [wave::column $data supply]
    set boot [wave::column $data boot]
    set full [tcl::mathfunc::max {*}$supply]
    set edges {}
    foreach dir {rise fall} {
        foreach te [wave::crossings $t $boot [expr {$full / 2}] $dir] {
            if {[wave::at $t $supply $te] > 0.95 * $full} {
                lappend edges [list $te $dir]
            }
        }
    }
    set rises [llength [lsearch -all -index 1 $edges rise]]
    set falls [llength [lsearch -all -index 1 $edges fall]]
    if {$rises != 2 || $falls != 2} {
        error "expected two BOOT rises and two falls at full supply, found $rises and $falls"
    }
    foreach name {guard out} {
        set ys [wave::column $data $name]
        foreach dir {rise fall} {
            set dist($name,$dir) 0.0
        }
        foreach edge $edges {
            lassign $edge te dir
            set before [wave::at $t $ys [expr {$te - 0.1e-6}]]
            foreach y [wave::window $t $ys $te [expr {$te + 3e-6}]] {
                set dist($name,$dir) [expr {max($dist($name,$dir), abs($y - $before))}]
            }
        }
        wave::figure ${name}_dist_on_mv [expr {1e3 * $dist($name,rise)}]
        wave::figure ${name}_dist_off_mv [expr {1e3 * $dist($name,fall)}]
        wave::figure ${name}_dist_mv [expr {1e3 * max($dist($name,rise), $dist($name,fall))}]
    }
}
