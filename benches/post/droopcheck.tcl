# Floating-hold droop: the slope of OUT in each hold after the warm-up, by least squares,
# in the droop bench's reading window (10 to 12 us in) and over a long window (100 to 950 us).
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] droopcheck.dat]]
    set t [wave::column $data time]
    set src [wave::column $data v(src)]
    set out [wave::column $data v(out)]
    set track [wave::column $data v(track)]
    set vdd [tcl::mathfunc::max {*}$track]

    set holds [wave::low_phases $t $track [expr {$vdd / 2}]]
    if {[llength $holds] != 3} {
        error "expected 3 holds (warm-up, vdd/2, 0.1 V), found [llength $holds]"
    }
    foreach phase [lrange $holds 1 end] name {mid low} {
        lassign $phase t0 t1
        if {$t1 - $t0 < 960e-6} {
            error "hold at $name lasts [expr {$t1 - $t0}] s, shorter than the long window"
        }
        set level [wave::at $t $src [expr {$t0 + 26e-6}]]
        set vout [wave::at $t $out [expr {$t0 + 26e-6}]]
        if {abs($vout - $level) > 20e-3} {
            error "hold at $name: OUT at $vout V, not near the level $level V"
        }
        # V/s is mV/ms
        wave::figure slope_early_${name}_mvms [wave::slope $t $out [expr {$t0 + 10e-6}] [expr {$t0 + 12e-6}]]
        wave::figure slope_long_${name}_mvms [wave::slope $t $out [expr {$t0 + 100e-6}] [expr {$t0 + 950e-6}]]
    }
}
