# Small test helpers: run a post script on data written into a fresh folder.

namespace eval test {
    variable passed 0
    variable failed {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the run folder of the test file being run (tests/one.tcl gives each file its own)
    variable base [file join $root build tests]
    # how many simulations the file may run side by side (its "# test slots:" line)
    variable slots 1
}

proc test::record {name ok {detail ""}} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        lappend failed [list $name $detail]
        puts "FAIL  $name: $detail"
    }
}

# A fresh folder for one case in the test file's run folder.
proc test::folder {name} {
    variable base
    set dir [file join $base $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc test::write {dir file text} {
    set f [open [file join $dir $file] w]
    puts -nonewline $f $text
    close $f
}

# Runs a post script in dir; returns {exit_code figures_dict output}.
proc test::post {script dir} {
    variable root
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $root benches post $script] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list [expr {$code ? 1 : 0}] $figures $output]
}

# The case passes when the post script succeeds and each expected figure is within tol
# (relative, or absolute below 1e-9 of the expected value).
proc test::expect {name script dir expected {tol 0.01}} {
    lassign [test::post $script $dir] code figures output
    if {$code} {
        test::record $name 0 "post failed: $output"
        return
    }
    foreach {figure value} $expected {
        if {![dict exists $figures $figure]} {
            test::record $name 0 "no figure $figure in: $output"
            return
        }
        set got [dict get $figures $figure]
        if {abs($got - $value) > $tol * max(abs($value), 1e-9)} {
            test::record $name 0 "$figure = $got, expected $value"
            return
        }
    }
    test::record $name 1
}

# The case passes when the post script fails.
proc test::expect_fail {name script dir} {
    lassign [test::post $script $dir] code figures output
    test::record $name $code "post accepted bad input and printed: $output"
}

proc test::summary {misses} {
    variable passed
    variable failed
    set real 0
    foreach item $failed {
        lassign $item name detail
        if {$name in $misses} {
            puts "listed miss: $name"
        } else {
            incr real
        }
    }
    puts "[expr {$passed}] passed, [llength $failed] failed"
    return [expr {$real > 0}]
}

# Piecewise-linear record: times and a list of per-column value lists.
proc test::wrdata {dir file names columns} {
    set text "[join $names { }]\n"
    foreach row [test::transpose $columns] {
        append text "[join $row { }]\n"
    }
    test::write $dir $file $text
}

proc test::transpose {columns} {
    set rows {}
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach c $columns {
            lappend row [lindex $c $i]
        }
        lappend rows $row
    }
    return $rows
}

# Figures of one bench from `signoff sim` at tt, 125 C, without mismatch samples, as a dict.
# A run that prints no figure line gives an empty dict; the caller decides.
proc test::signoff_figures {config bench out args} {
    return [lindex [test::signoff_side_by_side [list [list $config $bench $out {*}$args]]] 0]
}

# Several such runs, each {config bench out args...}, at most test::slots at a time; gives
# {figures output} of each, in the order given. The exit code is not read (signoff sim exits
# non-zero on a missed row too): a run counts by the figures it printed.
proc test::signoff_side_by_side {runs} {
    variable root
    variable slots
    variable sim_running 0
    variable sim_output
    array unset sim_output
    set here [pwd]
    cd $root
    set next 0
    while {$next < [llength $runs] || $sim_running > 0} {
        if {$next < [llength $runs] && $sim_running < max($slots, 1)} {
            set extra [lassign [lindex $runs $next] config bench out]
            set cmd [list signoff sim $config $bench --corner tt --samples 0 --out $out --at temp=125 {*}$extra]
            if {[catch {open |[concat $cmd [list 2>@1]] r} chan]} {
                set sim_output($next) "could not start signoff: $chan"
            } else {
                set sim_output($next) ""
                fconfigure $chan -blocking 0
                fileevent $chan readable [list test::sim_read $chan $next]
                incr sim_running
            }
            incr next
        } else {
            vwait test::sim_running
        }
    }
    cd $here
    set results {}
    for {set k 0} {$k < [llength $runs]} {incr k} {
        set bench [lindex $runs $k 1]
        set figures {}
        foreach line [split $sim_output($k) \n] {
            if {[regexp "^$bench tt\[^:\]*: (.*)$" $line -> list]} {
                foreach item [split $list ,] {
                    if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value]} {
                        dict set figures $name $value
                    }
                }
            }
        }
        lappend results [list $figures $sim_output($k)]
    }
    return $results
}

proc test::sim_read {chan k} {
    variable sim_running
    variable sim_output
    append sim_output($k) [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        catch {close $chan}
        incr sim_running -1
    }
}

# The file's result for tests/run.tcl: "passed N", "failed NAME" for each failed case, "end N M".
proc test::write_result {path} {
    variable passed
    variable failed
    set text "passed $passed\n"
    foreach item $failed {
        append text "failed [lindex $item 0]\n"
    }
    append text "end $passed [llength $failed]\n"
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A known-answer pair of one bench side by side: the plain run in folder PREFIX_0 and the run
# with gknown = g in PREFIX_g; gives their figures, or an error when either printed none.
proc test::known_pair {config bench prefix g} {
    set runs [test::signoff_side_by_side [list \
        [list $config $bench [test::folder ${prefix}_0]] \
        [list $config $bench [test::folder ${prefix}_g] --at gknown=$g]]]
    set pair {}
    foreach run $runs {
        lassign $run figures output
        if {[dict size $figures] == 0} {
            error "signoff sim $bench gave no figures: [string range $output 0 2000]"
        }
        lappend pair $figures
    }
    return $pair
}

# An offset record as the offset bench writes it: one quasi-static transient whose level k is
# read at 40 + 30 k us, with its settling checked 5 us before (offset_read.dat). columns holds,
# for each level, {level vdd pin osp oso guard hold out} (level: the source, v(src)); each level
# is written flat from 10 us before its read. At the level numbered unsettled, osp starts 20 uV
# away and is still moving.
proc test::offset_record {dir columns {unsettled -1}} {
    set names {time v(src) v(vdd) v(pin) osp oso v(xdut.guard) v(xdut.xcore.hold) v(out)}
    set text "[join $names { }]\n"
    set reads ""
    set k 0
    foreach row [test::transpose $columns] {
        set t [expr {40e-6 + 30e-6 * $k}]
        set early $row
        if {$k == $unsettled} {
            lset early 3 [expr {[lindex $row 3] + 20e-6}]
        }
        if {$k == 0} {
            append text "0 [join $early { }]\n"
        }
        append text "[expr {$t - 10e-6}] [join $early { }]\n"
        append text "$t [join $row { }]\n"
        append reads "read $k $t 5e-6\n"
        incr k
    }
    test::write $dir offset.dat $text
    test::write $dir offset_read.dat $reads
}

# A file's whole text.
proc test::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The known loop of tests/cases/tian_known.spice: gain 1000 with poles at 1/(2 pi 1 MOhm 15.9 pF)
# and 1/(2 pi 1 kOhm cl). Returns {unity-gain frequency, phase margin in deg}, by bisection.
proc test::two_pole {cl} {
    set pi [expr {acos(-1)}]
    set p1 [expr {1 / (2 * $pi * 1e6 * 15.9e-12)}]
    set p2 [expr {1 / (2 * $pi * 1e3 * $cl)}]
    set lo 1e3
    set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {1000 / hypot(1, $f / $p1) / hypot(1, $f / $p2) > 1} {
            set lo $f
        } else {
            set hi $f
        }
    }
    return [list $f [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]]
}
