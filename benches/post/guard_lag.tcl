# Guard-speed probe (benches/guard/lag_*.spice): GUARD's lag behind PIN on full-scale pin edges,
# and the pin-side junctions' forward bias.
#
# Edges are the source's crossings of vdd/2 at full supply. Each edge's window runs from the
# edge to 10 ns before the next edge (the last to the record's end); in it the lag is the largest
# abs(GUARD - PIN), J2 is GL - PIN and J3 is PIN - GU (forward when positive). An edge counts as
# in track or in hold by TRACK at the edge. GUARD must have settled before each edge: over the
# 0.5 us before it, abs(GUARD - PIN) stays under settled_tol, else the record is not one of
# pin-like edges from a settled guard and no figure is given. (That span ends 10 ns before the
# source's crossing, where its 2 ns edge has begun.)
#
# Figures: lag_{track,hold}_{rise,fall}_mv (the worst edge of each kind), lag_max_mv,
# fwd_j2_mv and fwd_j3_mv (worst over the edges' windows, 0 if never forward).
source [file join [file dirname [info script]] wave.tcl]

set settled_tol 0.02
set settled_span 0.5e-6

wave::guard {
    set dir [wave::run_dir]
    wave::dc_only $dir
    set data [wave::read [file join $dir lag.dat]]
    set t [wave::column $data time]
    set pin [wave::column $data pin]
    set src [wave::column $data src]
    set guard [wave::column $data guard]
    set gl [wave::column $data gl]
    set gu [wave::column $data gu]
    set track [wave::column $data track]
    set supply [wave::column $data supply]
    set t_end [lindex $t end]

    set full [tcl::mathfunc::max {*}$supply]
    if {$full < 1.0} {
        error "the supply never rises above 1 V (at most $full V)"
    }
    set half [expr {$full / 2}]

    # EDGES at full supply
    set edges {}
    foreach dir_ {rise fall} {
        foreach te [wave::crossings $t $src $half $dir_] {
            if {[wave::at $t $supply $te] < 0.95 * $full} {
                continue
            }
            set mode [expr {[wave::at $t $track $te] > $half ? "track" : "hold"}]
            lappend edges [list $te $dir_ $mode]
        }
    }
    set edges [lsort -real -index 0 $edges]

    # per-sample differences, for the windows
    set diff {}
    set j2 {}
    set j3 {}
    foreach p $pin g $guard l $gl u $gu {
        lappend diff [expr {abs($g - $p)}]
        lappend j2 [expr {$l - $p}]
        lappend j3 [expr {$p - $u}]
    }

    foreach kind {track,rise track,fall hold,rise hold,fall} {
        set lag($kind) ""
    }
    set fwd2 0.0
    set fwd3 0.0
    set n [llength $edges]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $edges $k] te dir_ mode
        if {$te - $settled_span < [lindex $t 0]} {
            error [format "the edge at %.4g us has no %.2g us of record before it" \
                [expr {1e6 * $te}] [expr {1e6 * $settled_span}]]
        }
        set before [wave::max_in $t $diff [expr {$te - $settled_span}] [expr {$te - 10e-9}]]
        if {$before > $settled_tol} {
            error [format "GUARD is %.1f mV from PIN within %.2g us before the %s edge in %s at %.4g us: not settled (at most %.1f mV)" \
                [expr {1e3 * $before}] [expr {1e6 * $settled_span}] $dir_ $mode [expr {1e6 * $te}] [expr {1e3 * $settled_tol}]]
        }
        set t1 [expr {$k + 1 < $n ? [lindex $edges $k+1 0] - 10e-9 : $t_end}]
        set worst [wave::max_in $t $diff $te $t1]
        if {$lag($mode,$dir_) eq "" || $worst > $lag($mode,$dir_)} {
            set lag($mode,$dir_) $worst
        }
        set fwd2 [expr {max($fwd2, [wave::max_in $t $j2 $te $t1])}]
        set fwd3 [expr {max($fwd3, [wave::max_in $t $j3 $te $t1])}]
    }
    set worst_all 0.0
    foreach kind {track,rise track,fall hold,rise hold,fall} {
        if {$lag($kind) eq ""} {
            lassign [split $kind ,] mode dir_
            error "no full-scale $dir_ edge of the source in $mode (found [llength $edges] edges)"
        }
    }
    foreach kind {track,rise track,fall hold,rise hold,fall} {
        lassign [split $kind ,] mode dir_
        wave::figure lag_${mode}_${dir_}_mv [expr {1e3 * $lag($kind)}]
        set worst_all [expr {max($worst_all, $lag($kind))}]
    }
    wave::figure lag_max_mv [expr {1e3 * $worst_all}]
    wave::figure fwd_j2_mv [expr {1e3 * $fwd2}]
    wave::figure fwd_j3_mv [expr {1e3 * $fwd3}]

}
