source [file join [file dirname [file normalize [info script]]] paint.tcl]
set gds_out [file normalize build/gds/alano_buf.gds]
file mkdir build/gds build/layout/alano_buf
cd build/layout/alano_buf
file delete {*}[glob -nocomplain *.mag]
drc off
snap internal

# DEVICE TABLE: the sizes of xschem/alano_buf.sch, each in this one place
# name  kit device       W     L    nf  D      G      S      B
set devices {
    MB0  pfet_01v8       40    4    4   IBIAS  IBIAS  VDD    VDD
    MB1  pfet_01v8       10    4    1   vbn    IBIAS  VDD    VDD
    MPT  pfet_01v8       100   4    10  ptail  IBIAS  VDD    VDD
    MPF1 pfet_01v8       120   8    15  fl     IBIAS  VDD    VDD
    MPF2 pfet_01v8       120   8    15  fr     IBIAS  VDD    VDD
    MPAB pfet_01v8       10    4    1   vabn   IBIAS  VDD    VDD
    MPBC pfet_01v8       10    4    1   vbnc   IBIAS  VDD    VDD
    MPBL pfet_01v8       2.5   4    1   nsw    IBIAS  VDD    VDD
    MPFD pfet_01v8       12    2    1   fd     fd     sfd    VDD
    MPS1 pfet_01v8       36    2    3   fl     fd     ss1    VDD
    MPS2 pfet_01v8       36    2    3   fr     fd     ss2    VDD
    MR1  pfet_01v8_lvt   8     5    1   rp     rp     VDD    VDD
    MBP1 pfet_01v8_lvt   1.5   1    1   ap     ap     VDD    VDD
    MBPC pfet_01v8_lvt   6     0.5  1   vbpc   vbpc   sbpc   VDD
    MPO  pfet_01v8_lvt   18    1    2   OUT    gp     VDD    VDD
    MP1  pfet_01v8_lvt   96    5    8   br     INP    ptail  ptail
    MP2  pfet_01v8_lvt   96    5    8   bl     INN    ptail  ptail
    MSW  pfet_01v8_lvt   40    1    4   nsw    vref   ptail  ptail
    MP5  pfet_01v8_lvt   28    0.5  2   xl     vbpc   fl     VDD
    MP6  pfet_01v8_lvt   28    0.5  2   gp     vbpc   fr     VDD
    MBP2 pfet_01v8_lvt   6     0.5  1   vabp   vabp   ap     ap
    MFP  pfet_01v8_lvt   22    0.5  2   yl     vabp   xl     xl
    MAP  pfet_01v8_lvt   22    0.5  2   gn     vabp   gp     gp
    MN1  nfet_01v8_lvt   16    9    2   fr     INP    ntail  VSS
    MN2  nfet_01v8_lvt   16    9    2   fl     INN    ntail  VSS
    MFN  nfet_01v8_lvt   4     0.5  1   xl     vabn   yl     VSS
    MAN  nfet_01v8_lvt   4     0.5  1   gp     vabn   gn     VSS
    MN5  nfet_01v8_lvt   7     0.5  1   yl     vbnc   bl     VSS
    MN6  nfet_01v8_lvt   7     0.5  1   gn     vbnc   br     VSS
    MBN2 nfet_01v8_lvt   1     0.5  1   vabn   vabn   an     VSS
    MBN1 nfet_01v8_lvt   3     0.5  1   an     an     VSS    VSS
    MBNC nfet_01v8_lvt   2     0.5  1   vbnc   vbnc   sbnc   VSS
    MNO  nfet_01v8_lvt   30    0.5  6   OUT    gn     VSS    VSS
    MB2  nfet_01v8       2     4    1   vbn    vbn    VSS    VSS
    MNSW nfet_01v8       12    1    2   nsw    nsw    VSS    VSS
    MNT  nfet_01v8       12    1    2   ntail  nsw    VSS    VSS
    MNF  nfet_01v8       2     1    1   fd     nsw    VSS    VSS
    MNR  nfet_01v8       2     4    1   vref   vbn    VSS    VSS
    MN3  nfet_01v8       40    3    2   bl     yl     sm3    VSS
    MN4  nfet_01v8       40    3    2   br     yl     sm4    VSS
    MNAB nfet_01v8       2     4    1   vabp   vbn    VSS    VSS
    MNBC nfet_01v8       2     4    1   vbpc   vbn    VSS    VSS
}

# RESISTORS (res_high_po, body on VSS), as the schematic's W and L: each in an even number of
# segments in series, joined by m1 at their heads, both ends at the bottom. The kit draws
# widths 0.35, 0.69, 1.41, 2.85 and 5.73 um only.
# name  A     B     W     L      segments
set resistors {
    RR   vref  rp    0.35  120    6
    RBPC sbpc  VDD   0.35  90     4
    RBNC VSS   sbnc  0.35  95     4
    RM3  VSS   sm3   5.73  45.78  2
    RM4  VSS   sm4   5.73  45.78  2
    RFD  sfd   VDD   1.41  68.14  4
    RS1  ss1   VDD   5.73  92.22  4
    RS2  ss2   VDD   5.73  92.22  4
}

# MILLER CAPACITORS (cap_mim_m3_1): top plate on the fold node, bottom plate on OUT
# name  top  bottom  W   L
set capacitors {
    CC1  fr   OUT     30  30
    CC2  br   OUT     30  30
}

# MATCHED GROUPS, common-centroid in one row: each device is split into units of the same
# number of fingers; A and B are the two devices' units, D a dummy unit and d a one-finger
# dummy, with gate, source, drain and body on the rail (VDD for PMOS, VSS for NMOS).
# An odd count of units a device (the fold sources) takes a dummy unit in the middle.
# name   A     B     fingers a unit  order
set groups {
    pair_p  MP1   MP2   2   {d A B B A A B B A d}
    pair_n  MN1   MN2   1   {d A B B A d}
    mirror  MN3   MN4   1   {d A B B A d}
    fold    MPF1  MPF2  5   {d A B B D A A B d}
    spill   MPS1  MPS2  1   {d A B B D A A B d}
}

# ROWS, bottom first, each from the left: the NMOS row with the bottom mirror's resistors beside
# it and the bias mirrors, over CC1 and CC2; the PMOS row with the input pair and the spill
# sources beside RS1 and RS2; the fold sources alone on top, the widest group. Matched
# resistors lie side by side next to their transistors.
set rows {
    {mirror RM3 RM4 MN5 MN6 MAN MFN MNO pair_n RBNC MBNC MNT MNSW MNF MB2 MNR MNAB MNBC MBN1 MBN2 RR RFD MB0 MB1 MPAB MPBC MPBL MPT}
    {pair_p MSW MP5 MP6 MFP MAP MPO MBP2 MBP1 MR1 MBPC RBPC spill RS1 RS2 MPFD}
    {fold}
}

# TRACK ORDER in every channel, nearest the row first. The buffer's inputs are gate nets:
# INP nearest its gates, then the rails (the dummies' gates), then INN, and the output
# stage's gates gp and gn, the high-gain nodes, farthest away. In hold the output buffer's
# INP is the hold node, whose only drive is its leakage: coupling from gp, gn or OUT into it
# closes a slow loop round the buffer.
set order {INP VSS VDD INN IBIAS vbn vbnc vbpc vabn vabp an ap rp vref sbpc sbnc sfd ss1 ss2
    sm3 sm4 fd nsw ntail ptail fl bl xl yl fr br gp gn OUT}

# the inputs' m4 columns keep this far (um) from every other column
set quiet {INP INN}
set quiet_space 2.5


# UNITS: every cell of a row, with its kit device, finger width, L, fingers and nets
set dummies {}
proc rail {kind} { return [expr {[string match p* $kind] ? "VDD" : "VSS"}] }

foreach {name kind w l nf d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $d $g $s $b]
}
foreach {gname a bname per pattern} $groups {
    lassign $dev($a) kind w l nf
    lassign $dev($bname) kind_b w_b l_b nf_b
    if {$kind ne $kind_b || $w != $w_b || $l != $l_b || $nf != $nf_b} {
        error "group $gname: $a and $bname differ in size"
    }
    set finger [expr {double($w) / $nf}]
    set units {}
    set count(A) 0
    set count(B) 0
    set k 0
    foreach slot $pattern {
        incr k
        switch $slot {
            A - B {
                set devname [expr {$slot eq "A" ? $a : $bname}]
                lassign $dev($devname) kind w l nf dn gn sn bn
                lappend units [list ${devname}_$k $kind $finger $l $per $dn $gn $sn $bn]
                incr count($slot)
            }
            D - d {
                set n [expr {$slot eq "D" ? $per : 1}]
                set r [rail $kind]
                lappend units [list ${gname}_dummy$k $kind $finger $l $n $r $r $r $r]
                lappend dummies [list ${gname}_dummy$k $kind [expr {$finger * $n}] $l $n $r]
            }
        }
    }
    if {$count(A) * $per != $nf || $count(B) * $per != $nf} {
        error "group $gname: $count(A) and $count(B) units of $per fingers do not make nf = $nf"
    }
    set group($gname) $units
}
foreach {name a bnet w l n} $resistors {
    if {[lsearch -exact {0.35 0.69 1.41 2.85 5.73} $w] < 0} { error "$name: the kit draws no res_high_po $w um wide" }
    if {$n % 2} { error "$name: an odd number of segments leaves its ends apart" }
    set res($name) [list $a $bnet $w [format %.3f [expr {double($l) / $n}]] $n]
}

# DEVICE CELLS, each drawn by the kit with its own guard ring
set scale [cif scale out]
proc kit_cell {kind params} {
    global cells bbox scale
    set key "$kind $params"
    if {[info exists cells($key)]} { return $cells($key) }
    set cname buf_c[array size cells]
    load $cname -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    save $cname
    select top cell
    set bbox($cname) [lmap v [box values] {expr {$v * $scale}}]
    set cells($key) $cname
    return $cname
}

# every row becomes a list of placed items: fet NAME KIND W L NF D G S B, or res NAME
set placed {}
set r 0
foreach row $rows {
    set items {}
    foreach item $row {
        if {[info exists group($item)]} {
            foreach u $group($item) { lappend items [concat fet $u] }
        } elseif {[info exists dev($item)]} {
            lassign $dev($item) kind w l nf dn gn sn bn
            lappend items [list fet $item $kind [expr {double($w) / $nf}] $l $nf $dn $gn $sn $bn]
        } elseif {[info exists res($item)]} {
            lappend items [list res $item]
        } else {
            error "row item $item is no device, group or resistor"
        }
    }
    set row_items($r) $items
    incr r
}
set nrows $r
foreach {name kind w l nf d g s b} $devices {
    set seen 0
    for {set r 0} {$r < $nrows} {incr r} {
        foreach it $row_items($r) {
            if {[lindex $it 1] eq $name || [string match ${name}_* [lindex $it 1]]} { set seen 1 }
        }
    }
    if {!$seen} { error "device $name is in no row" }
}

proc in_order {nets} {
    global order
    set result {}
    foreach n $order { if {[lsearch -exact $nets $n] >= 0} { lappend result $n } }
    return $result
}

# CELLS FOR EVERY ITEM, and the nets each row's lower (sources, drains, bodies, resistor ends)
# and upper (gates) channels carry
for {set r 0} {$r < $nrows} {incr r} {
    set low_nets {}
    set up_nets {}
    set cellof {}
    foreach it $row_items($r) {
        if {[lindex $it 0] eq "fet"} {
            lassign $it type name kind w l nf d g s b
            set c [kit_cell $kind [list w $w l $l nf $nf topc 1 botc 0 guard 1]]
            lappend low_nets $d $s $b
            lappend up_nets $g
        } else {
            set name [lindex $it 1]
            lassign $res($name) a bnet wd ls n
            set kind res_high_po_[string map {. p} [format %.2f $wd]]
            set c [kit_cell $kind [list l $ls nx $n guard 1 snake 0]]
            lappend low_nets $a $bnet VSS
        }
        lappend cellof $c
    }
    if {$r == 0} {
        foreach {n t bt w l} $capacitors {
            lappend low_nets $t $bt
            set cap_cell($n) [kit_cell cap_mim_m3_1 [list w $w l $l nx 1 ny 1 ccov 10]]
        }
    }
    set row_cells($r) $cellof
    set chan_nets(low,$r) [in_order $low_nets]
    set chan_nets(up,$r) [in_order $up_nets]
    foreach n [concat $low_nets $up_nets] {
        if {[lsearch $order $n] < 0} { error "net $n is missing from the track order" }
    }
}

# PLACEMENT: rows stacked upwards, 1.4 um between cells, each row between its two channels
load alano_buf -quiet
set gap 1.4
set pitch_track 1.0
set y_floor 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set down 0.0
    set up 0.0
    foreach c $row_cells($r) {
        lassign $bbox($c) bx1 by1 bx2 by2
        set down [expr {max($down, -$by1)}]
        set up [expr {max($up, $by2)}]
    }
    set nlow [llength $chan_nets(low,$r)]
    set nup [llength $chan_nets(up,$r)]
    set low_bottom [expr {$y_floor + 0.5}]
    set low_top [expr {$low_bottom + ($nlow - 1) * $pitch_track}]
    set yrow($r) [expr {$low_top + 1.5 + $down}]
    set up_bottom [expr {$yrow($r) + $up + 1.5}]
    set i 0
    foreach n $chan_nets(low,$r) { set track(low,$r,$n) [expr {$low_top - $i * $pitch_track}]; incr i }
    set i 0
    foreach n $chan_nets(up,$r) { set track(up,$r,$n) [expr {$up_bottom + $i * $pitch_track}]; incr i }
    set y_floor [expr {$up_bottom + ($nup - 1) * $pitch_track + 0.5}]
}
set y_top $y_floor

# attachments: a via onto a net's track in a channel; each track runs only between its outermost
proc attach {side r net x} {
    global track reach
    via23 $x $track($side,$r,$net)
    lappend reach($side,$r,$net) $x
}

set x_right 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    set y $yrow($r)
    foreach it $row_items($r) c $row_cells($r) {
        lassign $bbox($c) bx1 by1 bx2 by2
        set xc [expr {$x - $bx1}]
        box position 0 0
        getcell $c child 0 0 parent [grid $xc]um [grid $y]um
        set x [expr {$xc + $bx2 + $gap}]
        set name [lindex $it 1]

        # body or substrate: the guard ring's lower left corner
        set rx [expr {$xc + $bx1 + 0.265}]
        set ry [expr {$y + $by1 + 0.265}]
        square mcon $rx $ry 0.085
        via12 $rx $ry
        m2v $rx $ry $track(low,$r,[expr {[lindex $it 0] eq "fet" ? [lindex $it 9] : "VSS"}])
        attach low $r [expr {[lindex $it 0] eq "fet" ? [lindex $it 9] : "VSS"}] $rx

        if {[lindex $it 0] eq "fet"} {
            lassign $it type name kind finger l nf d g s b
            set pitch [expr {$l + 0.29}]
            set pmos [string match p* $kind]
            # with gate contacts on top only, the kit's cell puts the diffusion's centre at y0
            set y0 [expr {$y + ($pmos ? -0.18 : -0.155)}]
            # source on the even stripes (outer), drain on the odd ones, as the schematic's junction areas
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$xc + ($k - $nf / 2.0) * $pitch}]
                set net [expr {$k % 2 ? $d : $s}]
                via12 $sx $y0
                m2v $sx $y0 $track(low,$r,$net)
                attach low $r $net $sx
            }
            # gate fingers joined on their upper contacts, one via up
            set yg [expr {$y0 + $finger / 2.0 + ($pmos ? 0.32 : 0.275)}]
            set hw [expr {max(($l - 0.04) / 2.0, 0.145)}]
            set gx0 [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
            set gx1 [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$gx0 - $hw}] [expr {$yg - 0.115}] [expr {$gx1 + $hw}] [expr {$yg + 0.115}]
            set gvx [expr {$xc + ($nf / 2 + 0.5 - $nf / 2.0) * $pitch}]
            via12 $gvx [expr {$yg + 0.1}]
            m2v $gvx [expr {$yg + 0.1}] $track(up,$r,$g)
            attach up $r $g $gvx
        } else {
            # segments in series by m1 straps, top (0-1, 2-3, ...) and bottom (1-2, ...);
            # the ends are the first and last segments' lower heads
            lassign $res($name) a bnet wd ls n
            set sp [expr {$wd + 0.48}]
            set hy [expr {$ls / 2.0 + 1.0}]
            set hh [expr {min($wd, 0.5) / 2.0}]
            for {set k 0} {$k < $n - 1} {incr k} {
                set xa [expr {$xc + ($k - ($n - 1) / 2.0) * $sp}]
                set xb [expr {$xa + $sp}]
                set ys [expr {$k % 2 ? $y - $hy : $y + $hy}]
                rect metal1 [expr {$xa - $hh}] [expr {$ys - 0.15}] [expr {$xb + $hh}] [expr {$ys + 0.15}]
            }
            foreach k [list 0 [expr {$n - 1}]] net [list $a $bnet] {
                set tx [expr {$xc + ($k - ($n - 1) / 2.0) * $sp}]
                via12 $tx [expr {$y - $hy}]
                m2v $tx [expr {$y - $hy}] $track(low,$r,$net)
                attach low $r $net $tx
            }
        }
    }
    set x_right [expr {max($x_right, $x)}]
}

# MILLER CAPACITORS under the first row: each plate rises in m4 to its net's track in the
# first row's lower channel. The kit's unit has its top plate's m4 over 10% of its width,
# centred 0.73 um left of the unit's centre, and its bottom plate's m4 strip 15.43 to 15.91 um
# right of it.
set risers {}
set cap_x [expr {[lindex [lsort -real $reach(low,0,fr)] 0] - 20.0}]
set cap_top [expr {[tcl::mathfunc::min {*}[lmap n $chan_nets(low,0) {set track(low,0,$n)}]] - 2.5}]
foreach {name top bottom w l} $capacitors {
    set c $cap_cell($name)
    lassign $bbox($c) bx1 by1 bx2 by2
    set cx [expr {$cap_x - $bx1}]
    set cy [expr {$cap_top - $by2}]
    box position 0 0
    getcell $c child 0 0 parent [grid $cx]um [grid $cy]um
    set tx [expr {$cx - 0.73}]
    rect metal4 [expr {$tx - 0.5}] [expr {$cy + $by2 - 1.0}] [expr {$tx + 0.5}] $track(low,0,$top)
    via34 $tx $track(low,0,$top)
    lappend reach(low,0,$top) $tx
    lappend risers [list $tx 0.5 [expr {$cy + $by1}] $track(low,0,$top) $top]
    set bx [expr {$cx + 15.67}]
    rect metal4 [expr {$bx - 0.24}] [expr {$cy + $by2 - 1.0}] [expr {$bx + 0.24}] $track(low,0,$bottom)
    via34 $bx $track(low,0,$bottom)
    lappend reach(low,0,$bottom) $bx
    lappend risers [list $bx 0.24 [expr {$cy + $by1}] $track(low,0,$bottom) $bottom]
    set cap_x [expr {$cx + $bx2 + 2.0}]
    set y_bottom [expr {$cy + $by1}]
}

# JOINS: a net on tracks in more than one channel gets one m4 column at the median of its
# vias, moved sideways clear of the risers and of the columns already drawn
set columns $risers
foreach net $order {
    set chans {}
    set xs {}
    foreach side {low up} {
        for {set r 0} {$r < $nrows} {incr r} {
            if {[info exists reach($side,$r,$net)]} {
                lappend chans [list $side $r]
                lappend xs {*}$reach($side,$r,$net)
            }
        }
    }
    if {[llength $chans] < 2} continue
    set ys [lmap ch $chans {set track([lindex $ch 0],[lindex $ch 1],$net)}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs [lsort -real $xs]
    set x0 [lindex $xs [expr {[llength $xs] / 2}]]
    for {set k 0} {$k < 400} {incr k} {
        set cx [expr {$x0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
        set clear 1
        foreach col $columns {
            lassign $col ox ohw oy1 oy2
            set space [expr {[lsearch $quiet $net] >= 0 || [lsearch $quiet [lindex $col 4]] >= 0 ? $quiet_space : 0.3}]
            if {abs($cx - $ox) < $ohw + 0.25 + $space && $oy1 < $y2 + 0.3 && $oy2 > $y1 - 0.3} { set clear 0; break }
        }
        if {$clear} break
    }
    if {!$clear} { error "no room for the column of $net" }
    rect metal4 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
    foreach ch $chans y $ys {
        via34 $cx $y
        lappend reach([lindex $ch 0],[lindex $ch 1],$net) $cx
    }
    lappend columns [list $cx 0.25 $y1 $y2 $net]
}

# TRACKS: 0.4 um wide, as the via pads; each runs only as far as its vias
foreach key [array names reach] {
    lassign [split $key ,] side r net
    set y $track($side,$r,$net)
    set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    set start($net) [list $x1 $y]
}

# PORTS on a track's left end
foreach net {INP INN OUT IBIAS VDD VSS} {
    lassign $start($net) x1 y
    port_label $net [expr {$x1 + 0.3}] $y metal3
}

save alano_buf
gds write $gds_out
puts [format "size %.2f x %.2f um" $x_right [expr {$y_top - $y_bottom}]]
foreach dm $dummies { puts "dummy $dm" }
puts "wrote $gds_out"
quit -noprompt
