# The spread of a bench's figures over the mismatch samples of one corner, from a signoff
# run's folders: SPEC/BENCH/CORNER_sample_N/post.log, each line "name = number".
#
#   tclsh benches/post/spread.tcl build/signoff/alano/spec/offset fast_hot
#
# prints a Markdown table, one line per figure: samples, mean, sigma (the sample standard
# deviation, n - 1), and the sample of the largest magnitude with its value; then
# "NAME_sigma = N" for each figure. Every sample must print the same figures: a sample folder
# with no post.log, a line that is not "name = number", a figure missing from one sample, or
# fewer than two samples is an error, never a figure.

namespace eval spread {}

# dict: figure -> value, from one post.log
proc spread::read_log {file} {
    if {![file isfile $file]} {
        error "spread: no $file"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] ||
            ![string is double -strict $value]} {
            error "spread: $file: not a figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "spread: $file prints $name twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "spread: $file prints no figure"
    }
    return $figures
}

# dict: figure -> {n mean sigma worst_sample worst_value}
proc spread::figures {bench corner} {
    set runs [lsort -dictionary [glob -nocomplain -types d -directory $bench ${corner}_sample_*]]
    if {[llength $runs] < 2} {
        error "spread: $bench has [llength $runs] sample folders of $corner, at least 2 needed"
    }
    set names {}
    set values {}
    foreach r $runs {
        set f [spread::read_log [file join $r post.log]]
        set sample [string range [file tail $r] [string length ${corner}_sample_] end]
        if {$names eq ""} {
            set names [lsort [dict keys $f]]
        } elseif {[lsort [dict keys $f]] ne $names} {
            error "spread: sample $sample prints [lsort [dict keys $f]], others $names"
        }
        dict for {name v} $f {
            dict lappend values $name [list $sample $v]
        }
    }
    set result {}
    foreach name $names {
        set pairs [dict get $values $name]
        set n [llength $pairs]
        set sum 0.0
        foreach p $pairs {
            set sum [expr {$sum + [lindex $p 1]}]
        }
        set mean [expr {$sum / $n}]
        set ss 0.0
        set worst {}
        foreach p $pairs {
            lassign $p sample v
            set ss [expr {$ss + ($v - $mean) ** 2}]
            if {$worst eq "" || abs($v) > abs([lindex $worst 1])} {
                set worst $p
            }
        }
        dict set result $name [list $n $mean [expr {sqrt($ss / ($n - 1))}] {*}$worst]
    }
    return $result
}

proc spread::report {bench corner} {
    set rows [spread::figures $bench $corner]
    set lines [list "| figure | samples | mean | sigma | largest magnitude (sample) |" "|---|---|---|---|---|"]
    set tail {}
    dict for {name row} $rows {
        lassign $row n mean sigma sample v
        lappend lines [format "| %s | %d | %.4g | %.4g | %.4g (%s) |" $name $n $mean $sigma $v $sample]
        lappend tail [format "%s_sigma = %.6g" $name $sigma]
    }
    return [join [concat $lines $tail] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/post/spread.tcl BENCH_FOLDER CORNER"
        exit 2
    }
    if {[catch {puts [spread::report {*}$argv]} err]} {
        puts stderr $err
        exit 1
    }
}
