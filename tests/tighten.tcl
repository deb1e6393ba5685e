# Leakage benches with tolerances ten times tighter: copies of pin, droop and seq with
# gmin, abstol and reltol (and chgtol where set: droop) divided by 10, and the transient's step limit divided by 10 where it
# was raised (droop), run at tt and 125 C next to the plain decks, and the pin bench at 27 C
# too (its stretch row). Prints each figure both ways and the largest relative move.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests lib.tcl]
set out build/tighten
file mkdir $out/benches

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The step limit: the fourth value of the deck's one tran line, in seconds with an n or u suffix.
proc tighter_step {bench deck} {
    set lines [regexp -all -inline -line {^tran \S+ \S+ \S+ \S+$} $deck]
    if {[llength $lines] != 1} {
        error "tighten: benches/$bench.spice has [llength $lines] tran lines with a step limit, expected one"
    }
    set line [lindex $lines 0]
    lassign $line - tstep tstop tstart tmax
    if {![regexp {^([0-9.]+)([nu])$} $tmax -> value unit]} {
        error "tighten: step limit '$tmax' of benches/$bench.spice is not a number in n or u"
    }
    set tight "tran $tstep $tstop $tstart [expr {$value / 10.0}]$unit"
    return [string map [list $line $tight] $deck]
}

# The tolerance line: gmin, abstol and reltol, and chgtol where the bench sets it, each divided
# by 10.
proc tighter_options {bench deck} {
    set pattern {^\.option gmin=(\S+) abstol=(\S+) reltol=(\S+)(?: chgtol=(\S+))?$}
    set lines [regexp -all -inline -line $pattern $deck]
    if {[llength $lines] != 5} {
        error "tighten: benches/$bench.spice has no single tolerance line (.option gmin= abstol= reltol= \[chgtol=\])"
    }
    lassign $lines line gmin abstol reltol chgtol
    set names {gmin abstol reltol}
    set values [list $gmin $abstol $reltol]
    if {$chgtol ne ""} {
        lappend names chgtol
        lappend values $chgtol
    }
    set tight ".option"
    foreach name $names value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "tighten: $name '$value' in benches/$bench.spice is not a positive number"
        }
        append tight [format " %s=%g" $name [expr {$value / 10.0}]]
    }
    return [string map [list $line $tight] $deck]
}

set benches {pin droop seq}
set steps {droop}
# benches compared at 27 C as well as at 125 C
set cold {pin}
foreach bench $benches {
    set deck [slurp benches/$bench.spice]
    set tight [tighter_options $bench $deck]
    if {$bench in $steps} {
        set tight [tighter_step $bench $tight]
    }
    spit $out/benches/$bench.spice $tight
}
set config [slurp signoff/alano.toml]
foreach bench $benches {
    set config [string map [list "deck = \"benches/$bench.spice\"" "deck = \"$out/benches/$bench.spice\""] $config]
}
spit $out/alano.toml $config

proc figures {config bench folder args} {
    lassign [test::signoff_figures $config $bench $folder {*}$args] result output
    if {[dict size $result] == 0} {
        puts "tighten: $bench gave no figures: [lindex [split $output \n] 0]"
    }
    return $result
}

set worst 0.0
set failed {}
set cases {}
foreach bench $benches {
    lappend cases [list $bench $bench 125]
    if {$bench in $cold} {
        lappend cases [list $bench ${bench}@27 27]
    }
}
foreach item $cases {
    lassign $item bench label temp
    set plain [figures signoff/alano.toml $bench $out/plain_${bench}_$temp --at temp=$temp]
    set tight [figures $out/alano.toml $bench $out/tight_${bench}_$temp --at temp=$temp]
    if {[dict size $plain] == 0 || [dict size $tight] == 0} {
        lappend failed $label
        continue
    }
    dict for {name value} $plain {
        # a name printed several times in one run comes back as a range: not a figure
        if {![string is double -strict $value]} {
            continue
        }
        if {![dict exists $tight $name]} {
            puts stderr "tighten: $label.$name missing from the tight run"
            exit 1
        }
        set other [dict get $tight $name]
        # check figures near zero (a transient's deviation) are compared against 0.001
        set move [expr {abs($other - $value) / max(abs($value), abs($other), 1e-3)}]
        set worst [expr {max($worst, $move)}]
        puts [format "%-8s %-22s plain %-14s tight %-14s move %.2f%%" $label $name $value $other [expr {100 * $move}]]
    }
}
puts [format "largest move %.2f%%" [expr {100 * $worst}]]
if {[llength $failed] > 0} {
    puts "tighten: no comparison for $failed"
    exit 1
}
