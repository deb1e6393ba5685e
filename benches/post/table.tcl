# Tagged rows written by a bench's control section: "tag value value ...".

namespace eval table {}

# Rows whose first word is one of tags, each with exactly width words; anything
# else in the file is an error.
proc table::read {path tags width} {
    if {![file readable $path]} {
        error "table: no data file $path"
    }
    set f [open $path r]
    set lines [split [string trim [::read $f]] \n]
    close $f
    set rows {}
    set n 0
    foreach line $lines {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] ni $tags} {
            error "table: $path line $n: unknown row '[lindex $words 0]'"
        }
        if {[llength $words] != $width} {
            error "table: $path line $n has [llength $words] words, expected $width"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || $word != $word || abs($word) > 1e300} {
                error "table: $path line $n: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "table: $path holds no rows"
    }
    return $rows
}

proc table::select {rows tag} {
    set result {}
    foreach row $rows {
        if {[lindex $row 0] eq $tag} {
            lappend result $row
        }
    }
    return $result
}
