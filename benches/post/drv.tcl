# Edge order of the drivers: the gap from each finished break to the start of its make.
# A switch is off below 10% of vdd on its n gate and above 90% on its p gate; it starts to
# turn on as a gate crosses the other way. A negative gap is an overlap.
source [file join [file dirname [info script]] wave.tcl]

namespace eval drv {}

# First crossing of level in direction dir inside t0 .. t1.
proc drv::first {t y level dir t0 t1 what} {
    foreach x [wave::crossings $t $y $level $dir] {
        if {$x > $t0 && $x < $t1} {
            return $x
        }
    }
    error "$what: no $dir crossing of [format %.3g $level] V between [format %.4g $t0] and [format %.4g $t1] s"
}

# A switch with an n gate X and a p gate XB (XB may be ""): when it is fully off, and when
# it starts to turn on.
proc drv::off_done {t0 t1 x {xb ""}} {
    variable col
    variable lo
    variable hi
    set done [drv::first $::t $col($x) $lo fall $t0 $t1 "$x off"]
    if {$xb ne ""} {
        set done [expr {max($done, [drv::first $::t $col($xb) $hi rise $t0 $t1 "$xb off"])}]
    }
    return $done
}

proc drv::on_start {t0 t1 x {xb ""}} {
    variable col
    variable lo
    variable hi
    set start [drv::first $::t $col($x) $lo rise $t0 $t1 "$x on"]
    if {$xb ne ""} {
        set start [expr {min($start, [drv::first $::t $col($xb) $hi fall $t0 $t1 "$xb on"])}]
    }
    return $start
}

proc drv::off_start {t0 t1 x xb} {
    variable col
    variable lo
    variable hi
    return [expr {min([drv::first $::t $col($x) $hi fall $t0 $t1 "$x leaving on"],
                      [drv::first $::t $col($xb) $lo rise $t0 $t1 "$xb leaving on"])}]
}

proc drv::on_done {t0 t1 x xb} {
    variable col
    variable lo
    variable hi
    return [expr {max([drv::first $::t $col($x) $hi rise $t0 $t1 "$x on"],
                      [drv::first $::t $col($xb) $lo fall $t0 $t1 "$xb on"])}]
}

# The switch that must stay off through a hold: its n gate never above 10% of vdd.
proc drv::stays_off {t0 t1 x xb what} {
    variable col
    variable lo
    variable hi
    if {[wave::max_in $::t $col($x) $t0 $t1] > $lo} {
        error "$x turned on in the $what hold"
    }
    if {$xb ne "" && [tcl::mathfunc::min {*}[wave::window $::t $col($xb) $t0 $t1]] < $hi} {
        error "$xb turned on in the $what hold"
    }
}

wave::guard {
    set data [wave::read [file join [wave::run_dir] drv.dat]]
    set ::t [wave::column $data time]
    foreach name {vdd track boot s1 s1b s2 s2b s3 s3b s4 bon bonb tie tieb won wonb} {
        set drv::col($name) [wave::column $data v($name)]
    }
    foreach name {wx wf} {
        set drv::col($name) [wave::column $data $name]
    }
    set vdd [lindex $drv::col(vdd) end]
    if {$vdd < 1.0} {
        error "supply at [format %.3g $vdd] V"
    }
    set drv::lo [expr {0.1 * $vdd}]
    set drv::hi [expr {0.9 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set end [lindex $::t end]

    set boot_rise [wave::crossings $::t $drv::col(boot) $half rise]
    set boot_fall [wave::crossings $::t $drv::col(boot) $half fall]
    set holds [wave::low_phases $::t $drv::col(track) $half]
    if {[llength $boot_rise] != 1 || [llength $boot_fall] != 1 || [llength $holds] != 2} {
        error "expected one BOOT rise, one BOOT fall and two holds, found\
               [llength $boot_rise], [llength $boot_fall] and [llength $holds]"
    }
    if {!($boot_rise < [lindex $holds 0 0] && [lindex $holds 0 1] < $boot_fall
          && $boot_fall < [lindex $holds 1 0])} {
        error "expected BOOT up, a hold, BOOT down, a hold, in that order"
    }
    set gaps {}

    # BOOT RISING: ties break, then the guard TGs start to make
    set t0 $boot_rise
    set t1 [lindex $holds 0 0]
    set gap [expr {1e9 * ([drv::on_start $t0 $t1 bon bonb] - [drv::off_done $t0 $t1 tie tieb])}]
    wave::figure gap_boot_rise_ns $gap
    lappend gaps $gap

    # BOOT FALLING: the guard TGs break, then the ties start to make
    set t0 $boot_fall
    set t1 [lindex $holds 1 0]
    set gap [expr {1e9 * ([drv::on_start $t0 $t1 tie tieb] - [drv::off_done $t0 $t1 bon bonb])}]
    wave::figure gap_boot_fall_ns $gap
    lappend gaps $gap

    # S2 WELL CONTROL: logic edges, not the guard ramp, at the drivers' outputs (WON, WONB)
    # and at the well switches' gates inside alano_tsw (WX falls and WF rises as WON rises)
    foreach {figure pairs} {won_edge_ns {won 1 wonb 0} well_edge_ns {wx 0 wf 1}} {
        set edges {}
        foreach {dir t0 t1} [list rise $boot_rise [lindex $holds 0 0] fall $boot_fall [lindex $holds 1 0]] {
            foreach {name same} $pairs {
                set way [expr {$same == ($dir eq "rise") ? "rise" : "fall"}]
                set a [drv::first $::t $drv::col($name) $drv::lo $way $t0 $t1 $name]
                set b [drv::first $::t $drv::col($name) $drv::hi $way $t0 $t1 $name]
                lappend edges [expr {1e9 * abs($b - $a)}]
            }
        }
        wave::figure $figure [tcl::mathfunc::max {*}$edges]
    }

    # INTO HOLD AND BACK: S2 off, S1 off, S3 (bootstrapped) or S4 (rails-tied) on;
    # then S3 or S4 off, S1 on, S2 on
    set k 0
    foreach hold $holds mode {boot ref} on {s3 s4} onb {s3b ""} other {s4 s3} otherb {"" s3b} {
        lassign $hold t0 t1
        set next [expr {$k == 0 ? $boot_fall : $end}]
        incr k
        set s2_off [drv::off_done $t0 $t1 s2 s2b]
        set s1_leaving [drv::off_start $t0 $t1 s1 s1b]
        set s1_off [drv::off_done $t0 $t1 s1 s1b]
        set sw_on [drv::on_start $t0 $t1 $on $onb]
        drv::stays_off $t0 $t1 $other $otherb $mode
        lappend gaps [expr {1e9 * ($s1_leaving - $s2_off)}] [expr {1e9 * ($sw_on - $s1_off)}]
        wave::figure gap_hold_${mode}_s2_s1_ns [lindex $gaps end-1]
        wave::figure gap_hold_${mode}_s1_${on}_ns [lindex $gaps end]

        set sw_off [drv::off_done $t1 $next $on $onb]
        set s1_on [drv::on_start $t1 $next s1 s1b]
        set s1_full [drv::on_done $t1 $next s1 s1b]
        set s2_on [drv::on_start $t1 $next s2 s2b]
        lappend gaps [expr {1e9 * ($s1_on - $sw_off)}] [expr {1e9 * ($s2_on - $s1_full)}]
        wave::figure gap_track_${mode}_${on}_s1_ns [lindex $gaps end-1]
        wave::figure gap_track_${mode}_s1_s2_ns [lindex $gaps end]
    }

    set gap_min [tcl::mathfunc::min {*}$gaps]
    wave::figure gap_min_ns $gap_min
    wave::figure overlap_max_ns [expr {-$gap_min}]
}
