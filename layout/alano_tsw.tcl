source [file join [file dirname [file normalize [info script]]] paint.tcl]
set gds_out [file normalize build/gds/alano_tsw.gds]
file mkdir build/gds build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]
drc off
snap internal


# a via onto a net's track; each track later runs only between its outermost vias
proc tap {side net x} {
    global track_low track_up reach
    set y [expr {$side eq "low" ? $track_low($net) : $track_up($net)}]
    via23 $x $y
    lappend reach($side,$net) $x
}

# DEVICE TABLE
# name  kit device              W     L     nf  D    G    S    B
set devices {
    M1  nfet_01v8_lvt  12    0.35  4   IN   S1   MID  VSS
    M2  pfet_01v8_lvt  24    0.35  4   IN   S1B  MID  VDD
    M5  nfet_01v8_lvt  6     0.35  2   MID  S3   FB   VSS
    M6  pfet_01v8_lvt  12    0.35  2   MID  S3B  FB   VDD
    M7  nfet_01v8      2     0.15  1   MID  S4   VSS  VSS
    M3  nfet_01v8_lvt  2     0.5   2   HOLD S2   MID  PW
    M4  pfet_01v8      16    0.5   2   HOLD S2B  MID  NW
    M8  nfet_01v8      2     0.15  1   PW   WX   VSS  VSS
    M9  nfet_01v8_lvt  1     0.35  1   PW   WF   FB   VSS
    M10 pfet_01v8_lvt  2     0.35  1   PW   WX   FB   VDD
    M11 pfet_01v8      4     0.15  1   NW   WF   VDD  VDD
    M12 nfet_01v8_lvt  1     0.35  1   NW   WF   FB   VSS
    M13 pfet_01v8_lvt  2     0.35  1   NW   WX   FB   VDD
    M14 pfet_01v8      0.42  4     1   DY   S1   VDD  VDD
    M15 nfet_01v8      0.42  16    1   DY   S1   DS1  VSS
    M27 nfet_01v8      0.42  16    1   DS1  S1   VSS  VSS
    M16 nfet_01v8      10    10    1   VSS  DY   VSS  VSS
    M17 pfet_01v8      0.42  1     1   S1D  DY   VDD  VDD
    M18 nfet_01v8      0.42  1     1   S1D  DY   VSS  VSS
    M19 nfet_01v8      0.42  0.15  1   WX   S3   WN1  VSS
    M20 nfet_01v8      0.42  0.15  1   WX   S1D  WN1  VSS
    M21 nfet_01v8      0.42  0.15  1   WN1  BON  VSS  VSS
    M22 pfet_01v8      0.84  0.15  1   WX   BON  VDD  VDD
    M23 pfet_01v8      0.84  0.15  1   WP1  S3   VDD  VDD
    M24 pfet_01v8      0.84  0.15  1   WX   S1D  WP1  VDD
    M25 pfet_01v8      0.84  0.15  1   WF   WX   VDD  VDD
    M26 nfet_01v8      0.42  0.15  1   WF   WX   VSS  VSS
}

# CHANNEL TRACKS, top of each channel first
# HOLD lies between the supplies, away from MID and FB
set lower {VSS HOLD VDD IN MID FB PW NW DS1 WN1 WP1 DY S1D WX WF}
set upper {S1 S1B S3 S3B S4 S2 S2B BON WX WF DY S1D}
set pitch_track 1.0

# DEVICE CELLS, each drawn by the kit with its own guard ring
set scale [cif scale out]
foreach {name kind w l nf d g s b} $devices {
    load tsw_$name -quiet
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 0 guard 1]]
    sky130::sky130_fd_pr__${kind}_draw $params
    save tsw_$name
    select top cell
    set bbox($name) [lmap v [box values] {expr {$v * $scale}}]
}

# PLACEMENT: one row at y = 0, 1.4 um between cells; S2's NMOS gets room for its deep n-well.
# Sources, drains and bodies go down to the lower metal3 channel, gates up to the upper one.
load alano_tsw -quiet
set gap 1.4
set dnw_room 6.2
set x 0.0
set tallest 0.0
foreach {name kind w l nf d g s b} $devices {
    lassign $bbox($name) bx1 by1 bx2 by2
    set hx [expr {($bx2 - $bx1) / 2.0}]
    if {$name eq "M3"} { set x [expr {$x + $dnw_room - $gap}] }
    set xc [expr {$x + $hx}]
    set center($name) $xc
    box position 0 0
    getcell tsw_$name child 0 0 parent [grid $xc]um 0um
    set x [expr {$xc + $hx + ($name eq "M3" ? $dnw_room : $gap)}]
    set tallest [expr {max($tallest, $by2, -$by1)}]
}

set lower_top [expr {-$tallest - 1.5}]
set upper_bottom [expr {$tallest + 1.5}]
set i 0
foreach net $lower { set track_low($net) [expr {$lower_top - $i * $pitch_track}]; incr i }
set i 0
foreach net $upper { set track_up($net) [expr {$upper_bottom + $i * $pitch_track}]; incr i }
set lower_bottom [expr {$lower_top - ([llength $lower] - 1) * $pitch_track}]
set upper_top [expr {$upper_bottom + ([llength $upper] - 1) * $pitch_track}]

# WIRING: S/D stripes and the guard ring down, gates up
foreach {name kind w l nf d g s b} $devices {
    set xc $center($name)
    lassign $bbox($name) bx1 by1 bx2 by2
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set pmos [string match p* $kind]

    # with gate contacts on top only, the kit's cell puts the diffusion's centre at y0
    set y0 [expr {$pmos ? -0.18 : -0.155}]

    # source on the even stripes (outer), drain on the odd ones, as the schematic's junction areas
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $d : $s}]
        via12 $sx $y0
        m2v $sx $y0 $track_low($net)
        tap low $net $sx
    }

    # gate fingers joined on their upper contacts, one via up
    set yg [expr {$y0 + $finger / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set hw [expr {max(($l - 0.04) / 2.0, 0.145)}]
    set gx0 [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
    set gx1 [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    rect metal1 [expr {$gx0 - $hw}] [expr {$yg - 0.115}] [expr {$gx1 + $hw}] [expr {$yg + 0.115}]
    set gvx [expr {$xc + ($nf / 2 + 0.5 - $nf / 2.0) * $pitch}]
    via12 $gvx [expr {$yg + 0.1}]
    m2v $gvx [expr {$yg + 0.1}] $track_up($g)
    tap up $g $gvx

    # body: the guard ring's lower left corner
    set rx [expr {$xc + $bx1 + 0.265}]
    set ry [expr {$by1 + 0.265}]
    square mcon $rx $ry 0.085
    via12 $rx $ry
    m2v $rx $ry $track_low($b)
    tap low $b $rx
}

# S2 NMOS WELLS: its p-well PW in a deep n-well on VDD, ringed by n-well with an n-tap
set xc $center(M3)
lassign $bbox(M3) bx1 by1 bx2 by2
set dx1 [expr {$xc + $bx1 - 1.6}]
set dx2 [expr {$xc + $bx2 + 1.6}]
set dy1 [expr {$by1 - 1.6}]
set dy2 [expr {$by2 + 1.6}]
rect dnwell $dx1 $dy1 $dx2 $dy2
rect pwell [expr {$xc + $bx1 - 0.3}] [expr {$by1 - 0.3}] [expr {$xc + $bx2 + 0.3}] [expr {$by2 + 0.3}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
set ty [expr {$dy1 + 0.315}]
set tx1 [expr {$dx1 + 0.2}]
set tx2 [expr {$dx2 - 0.2}]
rect nsubdiff $tx1 [expr {$ty - 0.25}] $tx2 [expr {$ty + 0.25}]
rect nsubdiffcont [expr {$tx1 + 0.12}] [expr {$ty - 0.085}] [expr {$tx2 - 0.12}] [expr {$ty + 0.085}]
rect li $tx1 [expr {$ty - 0.17}] $tx2 [expr {$ty + 0.17}]
rect mcon [expr {$tx1 + 0.15}] [expr {$ty - 0.085}] [expr {$tx2 - 0.15}] [expr {$ty + 0.085}]
rect metal1 $tx1 [expr {$ty - 0.16}] $tx2 [expr {$ty + 0.16}]
set vx [expr {$tx1 + 0.3}]
via12 $vx $ty
m2v $vx $ty $track_low(VDD)
tap low VDD $vx

# NETS IN BOTH CHANNELS: joined by m2 columns left of the row
set x0 -1.0
set column 0
foreach net $upper {
    if {[lsearch $lower $net] < 0} continue
    set cx [expr {$x0 - $column * 0.8}]
    tap up $net $cx
    m2v $cx $track_up($net) $track_low($net)
    tap low $net $cx
    incr column
}
set left [expr {$x0 - $column * 0.8 - 0.5}]

# HOLD CAPACITOR: four 25 x 25 um cap_mim_m3_1 units, top plates on HOLD, bottom plates on VSS.
# Top plates are contacted over 10% of their width: m4 over a whole plate adds 0.24 pF of m4 to
# m3 overlap on HOLD that Magic extracts, although in silicon the top plate shields it.
set cover 10
load tsw_CH -quiet
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w 25 l 25 nx 4 ny 1 ccov $cover]]
save tsw_CH
load alano_tsw
set mx [expr {$left + 56.0}]
set my [expr {$lower_bottom - 2.0 - 13.5}]
box position 0 0
getcell tsw_CH child 0 0 parent [grid $mx]um [grid $my]um

# The kit's array puts each unit on a 28.06 um pitch: its top plate's m4 is centred 12.7 um into
# the unit, 24.61 um tall and ccov percent of 24.61 um wide; its bottom plate's m4 strip lies at
# 26.36 to 26.84 um into the unit and is 25.28 um tall.

# top plates: each column's m4 up into one bar above the array, then up to the HOLD track
set half [expr {24.61 * $cover / 200.0}]
for {set c 0} {$c < 4} {incr c} {
    set px [expr {$mx - 42.82 + $c * 28.06}]
    rect metal4 [expr {$px - $half}] [expr {$my + 12.3}] [expr {$px + $half}] [expr {$my + 13.5}]
}
rect metal4 [expr {$mx - 42.82 - $half}] [expr {$my + 13.0}] [expr {$mx - 42.82 + 3 * 28.06 + $half}] [expr {$my + 13.5}]
set hx $center(M3)
rect metal4 [expr {$hx - 0.25}] [expr {$my + 13.0}] [expr {$hx + 0.25}] $track_low(HOLD)
via34 $hx $track_low(HOLD)
lappend reach(low,HOLD) $hx

# bottom plates: each column's m4 strip down into one bar below the array, then round to the VSS track
for {set c 0} {$c < 4} {incr c} {
    set px [expr {$mx - 29.16 + $c * 28.06}]
    rect metal4 $px [expr {$my - 13.5}] [expr {$px + 0.48}] [expr {$my - 12.6}]
}
rect metal4 [expr {$mx - 29.16}] [expr {$my - 13.5}] [expr {$mx + 57.0}] [expr {$my - 13.0}]
set vx [expr {$mx + 56.5}]
rect metal4 [expr {$vx - 0.5}] [expr {$my - 13.5}] [expr {$vx + 0.5}] $track_low(VSS)
via34 $vx $track_low(VSS)
lappend reach(low,VSS) $vx

# TRACKS: 0.4 um wide, as the via pads, to leave no notches between neighbouring vias.
# Each runs only as far as its vias, which keeps HOLD's coupling to MID and FB small.
foreach side {low up} {
    foreach net [expr {$side eq "low" ? $lower : $upper}] {
        set y [expr {$side eq "low" ? $track_low($net) : $track_up($net)}]
        set x1 [expr {[tcl::mathfunc::min {*}$reach($side,$net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($side,$net)] + 0.3}]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set start($side,$net) $x1
    }
}

# PORTS on the tracks' left ends; BONB is unused inside and gets a stub of its own
foreach net {IN MID HOLD FB VDD VSS} { port_label $net [expr {$start(low,$net) + 0.3}] $track_low($net) metal3 }
foreach net {S1 S1B S2 S2B S3 S3B S4 BON} { port_label $net [expr {$start(up,$net) + 0.3}] $track_up($net) metal3 }
set by [expr {$upper_top + $pitch_track}]
rect metal3 $left [expr {$by - 0.2}] [expr {$left + 2.0}] [expr {$by + 0.2}]
port_label BONB [expr {$left + 0.3}] $by metal3
save alano_tsw
gds write $gds_out
puts "wrote $gds_out"
quit -noprompt
