# The channel model in Icarus with round figures (tests/cases/model_check.sv): held value,
# droop of either sign, the latched mode, the pin current and the short-track kick

set dir [test::folder model_sv]
set root $test::root
set code [catch {
    exec iverilog -g2012 -o [file join $dir check.vvp] [file join $root tests cases model_check.sv] \
        [file join $root model alano_channel.sv] 2>@1
    exec vvp -n [file join $dir check.vvp] 2>@1
} output]
set got {}
foreach line [split $output \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        dict set got $name $value
    }
}
if {$code} {
    test::record model_sv_runs 0 $output
} else {
    test::record model_sv_runs 1
}

# expected figures and absolute tolerances
# held: offsets 1 + 2 mV and the pedestal between grid levels 1 and 2 (1.5 mV); rails-tied: the
# pin node sits 10 uV high from 1 nA through 10 kOhm and HOLD rises 9 uV in 0.9 us
set expected {
    ipin_boot_pa 3 0.01
    guard_mv 1.0 0.001
    held_boot_mv 4.5 0.01
    droop_boot_mv 0.999 0.005
    latched_in_hold 1 0
    ipin_ref_pa -1000 1
    held_ref_mv 1.019 0.005
    droop_ref_mv -1.0 0.01
    latched_ref 0 0
    held_short_mv 13.0 0.01
}
foreach {name want tol} $expected {
    if {![dict exists $got $name]} {
        test::record model_sv_$name 0 "no figure in: $output"
    } else {
        set value [dict get $got $name]
        test::record model_sv_$name [expr {abs($value - $want) <= $tol}] "$name = $value, expected $want"
    }
}
