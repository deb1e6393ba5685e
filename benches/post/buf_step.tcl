# Follower steps: excursion of the output past its final value after each input event, and
# the slew of each full-scale edge.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] buf_step.dat]]
    set t [wave::column $data time]
    set vdd [lindex [wave::column $data v(vdd)] end]
    set src [wave::column $data v(src)]
    set out [wave::column $data v(out)]

    # EVENTS: the input leaves 0.1 V upwards (step, then ramp) or leaves vdd-0.1 V downwards;
    # each is timed 20 mV into its edge, so that the window before it ends ahead of the edge
    set ups [wave::crossings $t $src 0.12 rise]
    set downs [wave::crossings $t $src [expr {$vdd - 0.12}] fall]
    if {[llength $ups] != 2 || [llength $downs] != 1} {
        error "expected two rising and one falling input event, found [llength $ups] and [llength $downs]"
    }
    lassign $ups t_up t_ramp
    set t_down [lindex $downs 0]
    if {!($t_up < $t_down && $t_down < $t_ramp)} {
        error "input events out of order: up $t_up, down $t_down, ramp $t_ramp"
    }

    # Each window runs to 10 ns before the next event; the final value is read there.
    set t_end [lindex $t end]
    set cases [list up $t_up $t_down 1 down $t_down $t_ramp -1 ramp $t_ramp $t_end 1]
    set worst 0.0
    foreach {name t0 t1 sign} $cases {
        set t1 [expr {$t1 - 10e-9}]
        if {$t1 - $t0 < 2e-6} {
            error "case $name has a window of [expr {1e6 * ($t1 - $t0)}] us, under 2 us"
        }
        set final [wave::at $t $out $t1]
        set values [wave::window $t $out $t0 $t1]
        if {$sign > 0} {
            set excursion [expr {[tcl::mathfunc::max {*}$values] - $final}]
        } else {
            set excursion [expr {$final - [tcl::mathfunc::min {*}$values]}]
        }
        # An output that never reaches its input would show no excursion past its own final
        # value: a shortfall of more than 10 mV (twice the offset row) counts as excursion.
        set error [expr {$final - [wave::at $t $src $t1]}]
        if {abs($error) > 10e-3} {
            set excursion [expr {max($excursion, abs($error))}]
        }
        wave::figure excursion_${name}_mv [expr {1e3 * $excursion}]
        wave::figure final_${name}_v $final
        wave::figure error_${name}_mv [expr {1e3 * $error}]
        set worst [expr {max($worst, $excursion)}]
    }
    wave::figure excursion_mv [expr {1e3 * $worst}]

    # SLEW of each full-scale edge: the mean slope of OUT between 20% and 80% of the step
    # (0.1 V to vdd-0.1 V), from its first crossing of the near level after the edge to its
    # first crossing of the far level after that. The mean over the middle 60% is the rate the
    # guard's lag follows on a pin step; a peak slope would read a single fast instant.
    set low 0.1
    set high [expr {$vdd - 0.1}]
    set near_up [expr {$low + 0.2 * ($high - $low)}]
    set far_up [expr {$low + 0.8 * ($high - $low)}]
    foreach {name t0 t1 dir a b} [list up $t_up $t_down rise $near_up $far_up \
                                       down $t_down $t_ramp fall $far_up $near_up] {
        set ta ""
        foreach x [wave::crossings $t $out $a $dir] {
            if {$x > $t0 && $x < $t1} {
                set ta $x
                break
            }
        }
        set tb ""
        if {$ta ne ""} {
            foreach x [wave::crossings $t $out $b $dir] {
                if {$x > $ta && $x < $t1} {
                    set tb $x
                    break
                }
            }
        }
        if {$ta eq "" || $tb eq ""} {
            error "the step $name: OUT does not pass 20% and 80% of the step before the next event"
        }
        wave::figure slew_${name}_vus [expr {abs($b - $a) / ($tb - $ta) / 1e6}]
    }
}
