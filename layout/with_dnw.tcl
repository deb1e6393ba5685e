lassign $argv extracted schematic out
if {$out eq ""} {
    puts stderr "usage: with_dnw.tcl EXTRACTED SCHEMATIC OUT"
    exit 1
}

proc lines_of {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return [split $text \n]
}

# Magic extracts no pw2dn or ps2dn, so the schematic's lines (with the drawn areas) are copied
set diodes {}
foreach line [lines_of $schematic] {
    if {[regexp -nocase {^x\S+\s.*sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn)\s} $line]} {
        lappend diodes $line
    }
}
if {[llength $diodes] == 0} {
    puts stderr "with_dnw: $schematic holds no deep n-well diode"
    exit 1
}

set result {}
set inserted 0
foreach line [lines_of $extracted] {
    if {[regexp -nocase {^\.ends} $line] && !$inserted} {
        lappend result "* deep n-well junctions, as drawn (areas in the schematic)" {*}$diodes
        set inserted 1
    }
    lappend result $line
}
if {!$inserted} {
    puts stderr "with_dnw: $extracted has no .ends"
    exit 1
}
set f [open $out w]
puts -nonewline $f [join $result \n]
close $f
