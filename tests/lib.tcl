# Small test helpers: run a post script on data written into a fresh folder.

namespace eval test {
    variable passed 0
    variable failed {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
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

# A fresh folder under build/tests for one case.
proc test::folder {name} {
    variable root
    set dir [file join $root build tests $name]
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
    variable root
    set cmd [list signoff sim $config $bench --corner tt --samples 0 --out $out --at temp=125 {*}$args]
    set here [pwd]
    cd $root
    set code [catch {exec {*}$cmd 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp "^$bench tt\[^:\]*: (.*)$" $line -> list]} {
            foreach item [split $list ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value]} {
                    dict set figures $name $value
                }
            }
        }
    }
    return [list $figures $output]
}
