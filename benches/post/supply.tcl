# Supply current: mean over the last 2 us of the track phase and of the hold phase.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] supply.dat]]
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set track [wave::column $data v(track)]
    set idd [wave::column $data idd]

    set tracks [wave::high_phases $t $track [expr {$vdd / 2}]]
    if {[llength $tracks] != 1} {
        error "expected one track phase, found [llength $tracks]"
    }
    lassign [lindex $tracks 0] - track_end
    set t_end [lindex $t end]
    if {$t_end - $track_end < 4e-6} {
        error "hold phase shorter than 4 us"
    }
    set i_track [wave::mean $t $idd [expr {$track_end - 2e-6}] $track_end]
    set i_hold [wave::mean $t $idd [expr {$t_end - 2e-6}] $t_end]
    wave::figure idd_track_ua [expr {1e6 * $i_track}]
    wave::figure idd_hold_ua [expr {1e6 * $i_hold}]
    wave::figure idd_ua [expr {1e6 * max($i_track, $i_hold)}]
}
