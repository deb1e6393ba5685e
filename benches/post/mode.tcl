# Worst forward bias of each watched junction over the whole record, and by kind of event:
# full-scale pin steps (in track and in hold), BOOT edges and power-up; the disturbance of
# GUARD and OUT on the BOOT edges taken at full supply.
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

    # WINDOWS BY EVENT, which together cover the record: each runs from its event to the next
    # event of any kind. Power: the record's start and each fall of the supply (down, then up
    # again). BOOT: each edge at full supply. Steps: each crossing of vdd/2 by the pin at full
    # supply; a step in hold starts its window where TRACK fell before it, so that the hold's
    # entry, the step and the return to track count as the step's.
    set supply [wave::column $data supply]
    set boot [wave::column $data boot]
    set pin [wave::column $data pin]
    set track [wave::column $data track]
    set full [tcl::mathfunc::max {*}$supply]
    set half [expr {$full / 2}]
    set events [list [list [lindex $t 0] power]]
    foreach te [wave::crossings $t $supply $half fall] {
        lappend events [list $te power]
    }
    foreach te [wave::crossings $t $boot $half any] {
        if {[wave::at $t $supply $te] > 0.95 * $full} {
            lappend events [list $te boot]
        }
    }
    set n_steps(track) 0
    set n_steps(hold) 0
    foreach dir {rise fall} {
        set n_dir($dir) 0
    }
    foreach dir {rise fall} {
        foreach te [wave::crossings $t $pin $half $dir] {
            if {[wave::at $t $supply $te] <= 0.95 * $full} {
                continue
            }
            incr n_dir($dir)
            if {[wave::at $t $track $te] > $half} {
                incr n_steps(track)
                lappend events [list $te steps]
                continue
            }
            # in hold: the window opens at the last fall of TRACK before the step
            set ts ""
            foreach tf [wave::crossings $t $track $half fall] {
                if {$tf < $te} {
                    set ts $tf
                }
            }
            if {$ts eq ""} {
                error "the pin step at [format %.4g [expr {1e6 * $te}]] us in hold has no TRACK fall before it"
            }
            incr n_steps(hold)
            lappend events [list $ts steps]
        }
    }
    if {$n_steps(track) < 2 || $n_steps(hold) < 2 || $n_dir(rise) < 2 || $n_dir(fall) < 2} {
        error "expected full-scale pin steps up and down in track and in hold, found $n_steps(track) in track and $n_steps(hold) in hold, $n_dir(rise) up and $n_dir(fall) down"
    }
    set events [lsort -real -index 0 $events]
    foreach kind {steps boot power} {
        set fwd($kind) ""
    }
    set k 0
    foreach event $events {
        incr k
        lassign $event t0 kind
        set t1 [expr {$k < [llength $events] ? [lindex $events $k 0] : [lindex $t end]}]
        if {$t1 <= $t0} {
            continue
        }
        foreach name $junctions {
            set peak [wave::max_in $t [wave::column $data $name] $t0 $t1]
            if {$fwd($kind) eq "" || $peak > $fwd($kind)} {
                set fwd($kind) $peak
            }
        }
    }
    foreach kind {steps boot power} {
        if {$fwd($kind) eq ""} {
            error "no window of the record follows a $kind event"
        }
        # never forward-biased counts as zero, as for fwd_max_mv
        wave::figure fwd_${kind}_mv [expr {1e3 * max(0.0, $fwd($kind))}]
    }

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
