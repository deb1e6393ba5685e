# Hold droop per held value: the hold node's net leakage over its capacitance.
# In each hold, leakage is read in two windows 10 to 12 us in, once the hold node has
# settled, before the capacitance ramp that starts 13.2 us in; the ramp is 1 mV/us.
source [file join [file dirname [info script]] wave.tcl]

wave::guard {
    set data [wave::read [file join [wave::run_dir] droop.dat]]
    set t [wave::column $data time]
    set src [wave::column $data v(src)]
    set hold [wave::column $data v(xdut.xcore.hold)]
    set isupply [wave::column $data isupply]
    set track [wave::column $data v(track)]
    set vdd [tcl::mathfunc::max {*}$track]

    set holds [wave::low_phases $t $track [expr {$vdd / 2}]]
    if {[llength $holds] != 5} {
        error "expected 5 holds (3 levels up then down), found [llength $holds]"
    }
    set slope 1000.0
    set worst ""
    set k 0
    foreach phase $holds {
        incr k
        lassign $phase t0 t1
        if {$t1 - $t0 < 14.5e-6} {
            error "hold $k lasts [expr {$t1 - $t0}] s, shorter than the reading windows"
        }
        set level [wave::at $t $src [expr {$t0 + 11.9e-6}]]
        set vhold [wave::at $t $hold [expr {$t0 + 11.9e-6}]]
        if {abs($vhold - $level) > 1e-3} {
            error "hold $k: hold node at $vhold V, not at the level $level V"
        }
        set early [wave::mean $t $isupply [expr {$t0 + 10.0e-6}] [expr {$t0 + 11.0e-6}]]
        set late [wave::mean $t $isupply [expr {$t0 + 11.0e-6}] [expr {$t0 + 12.0e-6}]]
        set ramp [wave::mean $t $isupply [expr {$t0 + 13.5e-6}] [expr {$t0 + 14.0e-6}]]
        set leak_supply [expr {($early + $late) / 2}]
        set chold [expr {($ramp - $leak_supply) / $slope}]
        if {$chold < 1e-13 || $chold > 1e-10} {
            error "hold $k: capacitance $chold F is not a hold capacitor"
        }
        # the forcing source supplies what the circuit draws: the node would fall by it
        set leak [expr {-$leak_supply}]
        set droop [expr {$leak / $chold}]
        wave::figure leak_pa_$k [expr {1e12 * $leak}]
        # a settled hold gives the same current in both windows
        wave::figure leak_drift_pa_$k [expr {1e12 * abs($late - $early)}]
        wave::figure droop_mvms_$k $droop
        # the output buffer's input capacitance moves with the level (both pairs on at mid-supply)
        wave::figure c_hold_pf_$k [expr {1e12 * $chold}]
        if {$worst eq "" || abs($droop) > $worst} {
            set worst [expr {abs($droop)}]
        }
    }
    wave::figure droop_max $worst
}
