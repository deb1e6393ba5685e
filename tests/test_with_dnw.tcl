# with_dnw.tcl: the schematic's deep n-well diodes go into the extracted netlist

proc with_dnw {dir} {
    set script [file join $test::root layout with_dnw.tcl]
    set code [catch {exec tclsh $script [file join $dir ext.spice] [file join $dir sch.spice] [file join $dir out.spice] 2>@1} output]
    set text ""
    if {!$code} {
        set f [open [file join $dir out.spice] r]
        set text [read $f]
        close $f
    }
    return [list $code $text $output]
}

set extracted ".subckt cell A B VDD VSS\nX0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0 A VSS 1e-15\n.ends cell\n"
set schematic ".subckt cell A B VDD VSS\nXM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\nXD1 PW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=18.6 perim=17.3\nXD2 VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=40.6 perim=25.5\n.ends\n"

set dir [test::folder with_dnw_known]
test::write $dir ext.spice $extracted
test::write $dir sch.spice $schematic
lassign [with_dnw $dir] code text output
set lines [split $text \n]
set ends [lsearch -regexp $lines {^\.ends}]
set d1 [lsearch -regexp $lines {^XD1 PW VDD \S+pw2dn area=18.6 perim=17.3$}]
set d2 [lsearch -regexp $lines {^XD2 VSS VDD \S+ps2dn area=40.6 perim=25.5$}]
test::record with_dnw_diodes_before_ends [expr {!$code && $d1 > 0 && $d2 > $d1 && $ends > $d2 && [lsearch $lines {Cw0 A VSS 1e-15}] > 0}] "$output $text"

set dir [test::folder with_dnw_no_diode]
test::write $dir ext.spice $extracted
test::write $dir sch.spice ".subckt cell A B VDD VSS\nXM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n"
test::record with_dnw_no_diode_fails [lindex [with_dnw $dir] 0] "accepted a schematic with no diode"

set dir [test::folder with_dnw_no_ends]
test::write $dir ext.spice [string map {".ends cell" ""} $extracted]
test::write $dir sch.spice $schematic
test::record with_dnw_no_ends_fails [lindex [with_dnw $dir] 0] "accepted a netlist with no .ends"

set dir [test::folder with_dnw_missing]
test::write $dir sch.spice $schematic
test::record with_dnw_missing_file_fails [lindex [with_dnw $dir] 0] "accepted a missing extracted netlist"
