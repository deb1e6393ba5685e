# Follower steps: excursion of the output past its final value after each input event.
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
}
