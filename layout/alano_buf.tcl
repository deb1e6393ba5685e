source [file join [file dirname [file normalize [info script]]] paint.tcl]
set gds_out [file normalize build/gds/alano_buf.gds]
file mkdir build/gds build/layout/alano_buf
cd build/layout/alano_buf
file delete {*}[glob -nocomplain *.mag]
drc off
snap internal

# alano_buf, the buffer's core: every device drawn by the kit's procedures, in four rows that
# face each other across shared metal3 channels; stubs in metal2 from each stripe, gate run,
# ring and resistor end to its net's track; metal4 columns join a net's tracks across channels.
# Everything follows the tables below, the wiring too: each net's channels, its track in each and
# its columns are written by hand in the routes table, and the checks after the placement stop
# the build where the table does not fit the placement. To add a device: give it a line in the
# device table and put its name in a row (a matched pair: both devices in the table, and a line
# in the groups with its finger order), then give its new nets their tracks and columns in the
# routes (the run prints each item's and each track's x). A dummy added to a group is listed at
# the end of the run ("dummy ...") and goes into the schematic's dummy block.
#
# AREA (revision 5): 31,397 um^2 (265.9 x 118.1 um), against 28,557 um^2 at revision 4: 2,840
# um^2 (10%) more. Revision 5's pairs, mirror and spill sources have about twice revision 4's
# gate area, the tail mirror adds six-finger devices and cascodes, and the Miller capacitors are
# stacked pairs of 80 x 20 um. Three choices hold the growth: the capacitors lie over the
# resistor row, which needs no metal 3 to 5, instead of beside it; the long devices take fewer,
# wider fingers (the PMOS pair eight of 20 um a side, the NMOS pair four of 12 um, the mirror six
# of 20 um, the spill sources six of 18 um, the fold sources twelve of 10 um), which brings the
# rows to about 266 um; and the bias mirrors MB0, MB1 and MPAB end the NMOS row. The cost is
# taller rows (the PMOS pair and the mirror 21.8 um) and 18 tracks in the channel over the
# resistor row.

# DEVICE TABLE: the sizes of xschem/alano_buf.sch, each in this one place. W is a device's whole
# width and nf the fingers drawn: LVS joins a device's parallel fingers, so the schematic may
# write the same W as other fingers or as one finger with a multiplier (MPS1 and MPS2 twelve of
# 9 um, MNSW and MNT six of 6 um).
# name  kit device       W     L    nf  D      G      S      B
set devices {
    MB0  pfet_01v8       40    4    4   IBIAS  IBIAS  VDD    VDD
    MB1  pfet_01v8       10    4    1   vbn    IBIAS  VDD    VDD
    MPT  pfet_01v8       105   4    10  ptail  IBIAS  VDD    VDD
    MPF1 pfet_01v8       120   8    12  fl     IBIAS  VDD    VDD
    MPF2 pfet_01v8       120   8    12  fr     IBIAS  VDD    VDD
    MPAB pfet_01v8       10    4    1   vabn   IBIAS  VDD    VDD
    MPBC pfet_01v8       10    4    1   vbnc   IBIAS  VDD    VDD
    MPBL pfet_01v8       1.25  4    1   nsw    IBIAS  VDD    VDD
    MPFD pfet_01v8       36    2.5  2   fd     fd     sfd    VDD
    MPS1 pfet_01v8       108   2.5  6   fl     fd     ss1    VDD
    MPS2 pfet_01v8       108   2.5  6   fr     fd     ss2    VDD
    MR1  pfet_01v8_lvt   8     5    1   rp     rp     VDD    VDD
    MBP1 pfet_01v8_lvt   1.8   1    1   ap     ap     VDD    VDD
    MBPC pfet_01v8_lvt   12    1    1   vbpc   vbpc   sbpc   VDD
    MPO  pfet_01v8_lvt   18    1    2   OUT    gp     VDD    VDD
    MPO2 pfet_01v8       144   0.5  12  OUT    gp     VDD    VDD
    MP1  pfet_01v8_lvt   160   6    8   br     INP    ptail  ptail
    MP2  pfet_01v8_lvt   160   6    8   bl     INN    ptail  ptail
    MSW  pfet_01v8_lvt   40    1    4   nsw    vref   ptail  ptail
    MP5  pfet_01v8_lvt   56    1    4   xl     vbpc   fl     VDD
    MP6  pfet_01v8_lvt   56    1    4   gp     vbpc   fr     VDD
    MBP2 pfet_01v8_lvt   6     0.5  1   vabp   vabp   ap     ap
    MFP  pfet_01v8_lvt   22    0.5  2   yl     vabp   xl     xl
    MAP  pfet_01v8_lvt   22    0.5  2   gn     vabp   gp     gp
    MN1  nfet_01v8_lvt   48    8    4   fr     INP    ntail  VSS
    MN2  nfet_01v8_lvt   48    8    4   fl     INN    ntail  VSS
    MFN  nfet_01v8_lvt   4     0.5  1   xl     vabn   yl     VSS
    MAN  nfet_01v8_lvt   4     0.5  1   gp     vabn   gn     VSS
    MN5  nfet_01v8_lvt   14    1    1   yl     vbnc   bl     VSS
    MN6  nfet_01v8_lvt   14    1    1   gn     vbnc   br     VSS
    MBN2 nfet_01v8_lvt   1     0.5  1   vabn   vabn   an     VSS
    MBN1 nfet_01v8_lvt   3.6   0.5  1   an     an     VSS    VSS
    MBNC nfet_01v8_lvt   4     1    1   vbnc   vbnc   sbnc   VSS
    MNO  nfet_01v8_lvt   30    0.5  6   OUT    gn     VSS    VSS
    MNO2 nfet_01v8       120   0.5  24  OUT    gn     VSS    VSS
    MB2  nfet_01v8       2     4    1   vbn    vbn    VSS    VSS
    MNSW nfet_01v8       36    1    6   nswd   nsw    VSS    VSS
    MNT  nfet_01v8       36    1    6   nt0    nsw    VSS    VSS
    MNF  nfet_01v8       6     1    1   fd0    nsw    VSS    VSS
    MNSWC nfet_01v8      36    1    6   nsw    vbn    nswd   VSS
    MNTC nfet_01v8       36    1    6   ntail  vbn    nt0    VSS
    MNFC nfet_01v8       6     1    1   fd     vbn    fd0    VSS
    MNR  nfet_01v8       2     4    1   vref   vbn    VSS    VSS
    MN3  nfet_01v8       120   4    6   bl     yl     sm3    VSS
    MN4  nfet_01v8       120   4    6   br     yl     sm4    VSS
    MNAB nfet_01v8       2     4    1   vabp   vbn    VSS    VSS
    MNBC nfet_01v8       2     4    1   vbpc   vbn    VSS    VSS
}

# RESISTORS (res_high_po, body on VSS), as the schematic's W and L, each one kit snake of an
# even number of segments (both ends on one side). The kit draws widths 0.35, 0.69, 1.41, 2.85
# and 5.73 um only.
# name  A     B     W     L      segments
set resistors {
    RS1  ss1   VDD   5.73  92.22  8
    RS2  ss2   VDD   5.73  92.22  8
    RM3  VSS   sm3   5.73  45.78  4
    RM4  VSS   sm4   5.73  45.78  4
    RFD  sfd   VDD   1.41  68.14  6
    RR   vref  rp    0.35  120    8
    RBPC sbpc  VDD   0.35  90     6
    RBNC VSS   sbnc  0.35  84     6
}

# MILLER CAPACITORS, each a cap_mim_m3_1 with a cap_mim_m3_2 of its size stacked over it: metal 3
# (OUT) - capm - metal 4 (the fold node) - cap2m - metal 5 (OUT). The lower one's top plate and
# the upper one's bottom plate are one metal 4 plate. The upper one is flipped, its contact strip
# on the left, and sits 1 um left of the lower one, so that its plate keeps 1 um from the lower
# one's metal 4 strip to OUT on the right; a metal 5 strap joins its top plate to that strip.
# Each pair lies over a row of resistors, centred on the row, from x (um): a resistor needs no
# metal 3 to 5 above it, and its ends' metal 2 stubs pass under the capacitor to the channel.
# The plates rise in m4 to the channel above the row. CC2 starts 1.8 um past CC1, so that CC1's
# metal 5 strap keeps 1.6 um from CC2's contact strip.
# name  fold  OUT  W   L   stacked  over row  x
set capacitors {
    CC1  fr    OUT  80  20  CC1B     0         1.0
    CC2  br    OUT  80  20  CC2B     0         89.1
}

# MATCHED GROUPS, each one kit device: one diffusion row of fingers in one guard ring, a letter
# a finger, A and B the two devices' fingers and d a dummy with its gate on the rail (VDD for
# PMOS, VSS for NMOS) and its source and drain on the stripes beside it. Both devices' fingers
# have one centroid (checked below). The end dummies continue the row's poly and diffusion; a
# dummy inside the row parts two stripes that the devices do not share (the mirror's and the
# spill sources' sources). With runs of three fingers at the ends, the mirror's end dummies sit
# on its drain bl and the spill sources' on fl; the PMOS pair's and the fold's on their sources.
# name   A     B     fingers
set groups {
    pair_n MN1   MN2   {d A B B A A B B A d}
    mirror MN3   MN4   {d A A A d B B B B B B d A A A d}
    pair_p MP1   MP2   {d A A B B B B A A B B A A A A B B d}
    spill  MPS1  MPS2  {d A A A d B B B B B B d A A A d}
    fold   MPF1  MPF2  {d A A B B A A B B A A B B B B A A B B A A B B A A d}
}

# ROWS, bottom first. "up": sources, drains, bodies, resistor ends and capacitor plates go up to
# the channel above the row, gates down (the kit's gate contacts at the bottom); "down": the other
# way. Neighbouring rows face each other, so the rows share channels: the resistors' ends and the
# NMOS row's drains in one, both input pairs' gates in the next, the PMOS row's and the fold
# sources' drains in the third. The input pairs sit at the left, one above the other, so INP and
# INN stay short and away from the output stage (right) and the Miller capacitors (bottom right).
# The output devices MPO2, MPO, MNO and MNO2 sit side by side in the PMOS row, their drains on one
# OUT track; the NMOS bias devices and the feed's MNF and MNFC end the resistor row, RM3 and RM4
# under the mirror; the bias mirrors MB0, MB1 and MPAB end the NMOS row, MPT the fold row. The
# Miller capacitors lie over RS1 to RM4. A number in a row is a gap in um: 1 um before the NMOS
# pair keeps its gate stubs clear of the PMOS pair's.
set rows {
    up   {RS1 RS2 RBNC RR RBPC RFD RM3 RM4 MPBC MPBL MB2 MNR MNAB MNBC MR1 MNF MNFC}
    down {1 pair_n MNT MNSW MNSWC MNTC mirror MN5 MN6 MFN MAN MBNC MBN2 MBN1 MB0 MB1 MPAB}
    up   {pair_p spill MPFD MP5 MP6 MFP MAP MPO2 MPO MNO MNO2 MBPC MBP2 MBP1 MSW}
    down {fold MPT}
}

# QUIET TRACKS: in the channel between the input pairs the inputs run on their own tracks, each
# between two rail tracks, over the pairs' width (the quiet span: the inputs' stubs and
# quiet_space either side); no other net's m4 column crosses the span, and none comes within
# quiet_space of an input's. In hold the output buffer's INP is the hold node, driven only by
# leakage, and INN is OUT: coupling into INP closes a slow loop.
# channel  first track  nets from the bottom (each alone on its track, as in the routes)
set quiet {2 4 {VSS INP VDD INN VSS}}
set quiet_space 2.5

# ROUTES, by hand: each net's tracks as channel/track, and the x (um) of its m4 columns, each
# column joining all the net's tracks. Channel c runs under row c (channel 4 over the top row),
# its tracks counted from 0 at the bottom. A stub from below lands on its net's lowest track in
# the channel, one from above on its highest; a rail's stub inside the quiet span takes the
# rail's quiet tracks, outside it the rail's others. A track runs from its net's leftmost stub or
# column to its rightmost (a rail's quiet track over the quiet span too), so nets share a track
# where they keep 0.5 um apart. In a channel the nets met only from below lie lowest, those met
# only from above highest, and a net whose stub from below stands beside another's from above
# lies under it. A column stands where its net's tracks overlap, clear of the other columns, the
# capacitors' risers and the quiet span, and no column crosses a row under a capacitor. Channel 0
# holds the resistor row's gates; 1 the resistors' ends and the capacitors' risers (below) and
# the NMOS row's sources and drains (above); 2 the NMOS row's gates (below) and the PMOS row's
# (above); 3 the PMOS row's sources and drains (below) and the fold row's (above); 4 the fold
# row's gates. Every rule here is checked after the placement, and a miss stops the build.
# net   tracks                    columns
set routes {
    VSS   {1/6 2/0 2/4 2/8 3/3}     {206.54}  # bodies, sources, dummy gates; 2/4 and 2/8 quiet
    VDD   {1/8 2/6 2/12 3/6 4/0}    {100.83}  # 2/6 quiet, between the inputs
    INP   {2/5}                     {}        # both pairs' gates on one track each
    INN   {2/7}                     {}
    OUT   {1/2 3/2}                 {226.04}  # the capacitors' risers (1/2), the output drains (3/2)
    IBIAS {0/1 1/17 2/0 4/1}        {237.71}  # the mirror gates of every row, MB0's drain (1/17)
    ptail {3/5}                     {}        # the PMOS pair's sources and wells, MSW, MPT
    ntail {1/17}                    {}        # the NMOS pair's sources, MNTC
    nt0   {1/15}                    {}        # MNT under MNTC
    nswd  {1/14}                    {}        # MNSW under MNSWC
    nsw   {0/2 1/9 2/1 3/1}         {176.50}  # the tail mirror's gates, MNSWC, MPBL, MSW
    fd    {1/0 2/11 3/1}            {166.23}  # MNFC's drain, the spill gates, MPFD
    fd0   {1/1}                     {}        # MNF under MNFC
    fl    {1/16 3/2 3/8}            {136.47}  # MN2's drains; MPS1 and MP5 (3/2), MPF1 (3/8)
    fr    {1/7 3/7}                 {101.93}  # MN1's drains, CC1's riser (1/7), MPF2, MPS2, MP6
    bl    {1/17 3/1}                {135.33}  # the mirror's and MP2's drains, MN5
    br    {1/11 3/0}                {129.90}  # the mirror's and MP1's drains, MN6, CC2's riser
    xl    {1/16 3/0}                {189.94}
    yl    {1/15 2/3 3/3}            {191.13}  # the mirror's gates, MN5, MFN, MFP
    gn    {1/13 2/10 3/0}           {215.33}  # the output gates, MN6, MAN, MAP
    gp    {1/14 2/10 3/2}           {196.17}
    sfd   {1/0 3/0}                 {164.83}  # resistor ends, met only from below in channel 1
    ss1   {1/0 3/3}                 {128.28}
    ss2   {1/1 3/4}                 {137.65}
    sbpc  {1/5 3/2}                 {247.28}
    sm3   {1/10}                    {}        # RM3 and RM4 straight up to the mirror's sources
    sm4   {1/12}                    {}
    sbnc  {1/7}                     {}
    vref  {1/3 2/9}                 {221.62}
    rp    {0/1 1/4}                 {245.26}
    vbn   {0/0 1/9 2/2}             {222.68}  # the cascodes' gates (R0, R1), MB1, MB2
    vbnc  {1/1 1/17 2/1}            {207.76}  # MPBC and MBNC (1/1, from below), MN5, MN6 (2/1)
    vbpc  {1/1 2/12 3/4}            {239.54}
    vabn  {1/16 2/0}                {223.95}
    vabp  {1/1 2/11 3/0}            {232.18}
    an    {1/17 2/0}                {227.81}
    ap    {2/12 3/2}                {256.15}
}
set routes [regsub -all -line {#.*$} $routes {}]

# GEOMETRY (um): cell gap in a row, track pitch, track to cell edge, stub and column spacing
set gap 1.4
set pitch_track 0.8
set edge 1.0
set stub_space 0.6
set column_space 0.8

proc rail {kind} { return [expr {[string match p* $kind] ? "VDD" : "VSS"}] }

foreach {name kind w l nf d g s b} $devices {
    set dev($name) [list $kind $w $l $nf $d $g $s $b]
}

# FINGERS OF A ROW OF ONE KIT DEVICE: stripe nets from a finger list (a device name, or d for a
# dummy). A device's finger lies between its source and drain stripes in either order; a
# dummy's two stripes may differ: the fewest such dummies win, and between two sources (a
# dummy then carries next to no voltage) rather than a drain.
proc stripes {fingers kind} {
    global dev
    set nets {}
    set sources {}
    foreach f $fingers {
        if {$f ne "d"} { lassign $dev($f) k w l nf d g s b; lappend nets $s $d; lappend sources $s }
    }
    set nets [lsort -unique $nets]
    # cost and path of each net on the current stripe
    foreach n $nets { set cost($n) 0; set path($n) [list $n] }
    foreach f $fingers {
        array unset next
        array unset npath
        foreach n0 [array names cost] {
            if {$f eq "d"} {
                foreach n1 $nets {
                    set c [expr {$cost($n0) + ($n1 eq $n0 ? 0 : [lsearch $sources $n0] >= 0 && [lsearch $sources $n1] >= 0 ? 1 : 2)}]
                    if {![info exists next($n1)] || $c < $next($n1)} {
                        set next($n1) $c
                        set npath($n1) [concat $path($n0) [list $n1]]
                    }
                }
            } else {
                lassign $dev($f) k w l nf d g s b
                foreach {a z} [list $s $d $d $s] {
                    if {$a eq $n0 && (![info exists next($z)] || $cost($n0) < $next($z))} {
                        set next($z) $cost($n0)
                        set npath($z) [concat $path($n0) [list $z]]
                    }
                }
            }
        }
        if {[array size next] == 0} { error "fingers {$fingers}: no stripe nets fit" }
        array unset cost
        array unset path
        array set cost [array get next]
        array set path [array get npath]
    }
    set best {}
    foreach n [lsort [array names cost]] {
        if {$best eq "" || $cost($n) < $cost($best)} { set best $n }
    }
    return $path($best)
}

# MOS ITEMS: kit device, finger width, L, fingers, stripe nets, gate nets, body
set dummies {}
proc mos_item {name fingers} {
    global dev dummies
    set first [lindex [lsearch -all -inline -not $fingers d] 0]
    lassign $dev($first) kind w l nf d g s b
    set finger [expr {double($w) / $nf}]
    set gates {}
    foreach f $fingers {
        if {$f eq "d"} { lappend gates [rail $kind]; continue }
        lassign $dev($f) k2 w2 l2 nf2 d2 g2 s2 b2
        if {$k2 ne $kind || $w2 / double($nf2) != $finger || $l2 != $l || $b2 ne $b} {
            error "$name: $first and $f differ in kind, finger, L or body"
        }
        lappend gates $g2
    }
    if {[llength $fingers] == 1 || [lsearch $fingers d] < 0 && [llength [lsort -unique $fingers]] == 1} {
        # a lone device: sources on the even stripes (the outer ones), as the schematic's junction areas
        set sd {}
        for {set k 0} {$k <= [llength $fingers]} {incr k} { lappend sd [expr {$k % 2 ? $d : $s}] }
    } else {
        set sd [stripes $fingers $kind]
    }
    set k 0
    foreach f $fingers {
        if {$f eq "d"} {
            lappend dummies [list ${name}_d$k $kind $finger $l [lindex $sd $k] [rail $kind] [lindex $sd [expr {$k + 1}]] $b]
        }
        incr k
    }
    return [list mos $name $kind $finger $l $sd $gates $b]
}

# every device in exactly one item
foreach {gname a bname fingers} $groups {
    set fl [lmap f $fingers {expr {$f eq "A" ? $a : $f eq "B" ? $bname : "d"}}]
    foreach x [list $a $bname] {
        set pos [lsearch -all $fl $x]
        if {[llength $pos] != [lindex $dev($x) 3]} { error "group $gname: $x has [llength $pos] fingers, not nf" }
        set centre($x) [expr {[tcl::mathop::+ {*}$pos] / double([llength $pos])}]
    }
    if {abs($centre($a) - $centre($bname)) > 1e-9} { error "group $gname: centroids $centre($a) and $centre($bname)" }
    set item($gname) [mos_item $gname $fl]
    set ingroup($a) $gname
    set ingroup($bname) $gname
}
foreach {name kind w l nf d g s b} $devices {
    if {![info exists ingroup($name)]} { set item($name) [mos_item $name [lrepeat $nf $name]] }
}

# resistor segments: Magic extracts a snake of n segments of length l, w wide, as one resistor of
# n l - (n - 1)(w - 0.48) - b, with b = -1.2 um from 1.41 um up and 4.16 um at 0.35 um
# (measured on the kit's snakes at 2 to 8 segments); the segments are drawn to give the
# schematic's L. One resistor has one pair of heads, as in the schematic.
array set bend_end {0.35 4.16 1.41 -1.2 5.73 -1.2}
foreach {name a bnet w l n} $resistors {
    if {[lsearch -exact {0.35 0.69 1.41 2.85 5.73} $w] < 0} { error "$name: the kit draws no res_high_po $w um wide" }
    if {![info exists bend_end($w)]} { error "$name: no measured snake allowance at $w um" }
    if {$n % 2} { error "$name: an odd number of segments leaves its ends apart" }
    set ls [expr {($l + ($n - 1) * ($w - 0.48) + $bend_end($w)) / $n}]
    set item($name) [list res $name $a $bnet $w [format %.3f $ls] $n]
}
foreach {name top bottom w l upper cr cx} $capacitors {
    puts "capacitor $name ${w} x $l um, $upper stacked over it, over row $cr"
}

# KIT CELLS, one per distinct drawing
set scale [cif scale out]
proc kit_cell {kind params} {
    global cells bbox scale ends
    set key "$kind $params"
    if {[info exists cells($key)]} { return $cells($key) }
    set cname buf_c[array size cells]
    load $cname -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    save $cname
    select top cell
    set bbox($cname) [lmap v [box values] {expr {$v * $scale}}]
    if {[string match res* $kind]} {
        # a snake's two end contacts, both on its lower side
        select clear
        select area xpc
        set ends($cname) [lmap v [select bbox] {expr {$v * $scale}}]
        select clear
    }
    set cells($key) $cname
    return $cname
}

# A STACKED MILLER CAPACITOR, one cell of the two kit cells and the strap: the upper one's mimcap2
# centred 1 um left of the lower one's mimcap, a via4 over the lower one's OUT strip 1.5 um under the capacitor's top edge, metal 5 from there to the upper one's top plate.
# Its pins, from the lower kit cell's origin: the fold node's m4 riser from the plate's top edge,
# OUT's from the strip.
proc layer_bbox {c layer} {
    global scale
    load $c -quiet
    select top cell
    select clear
    select area $layer
    set b [lmap v [select bbox] {expr {$v * $scale}}]
    select clear
    return $b
}
proc cap_stack {w l} {
    global bbox scale cap_pins
    set name buf_cc$w
    if {[info exists bbox($name)]} { return $name }
    set c1 [kit_cell cap_mim_m3_1 [list w $w l $l nx 1 ny 1 ccov 10]]
    set c2 [kit_cell cap_mim_m3_2 [list w $w l $l nx 1 ny 1 ccov 10]]
    lassign [layer_bbox $c1 mimcap] a1 b1 a2 b2
    lassign [layer_bbox $c2 mimcap2] e1 f1 e2 f2
    set x4 [lindex [layer_bbox $c1 metal4] 2]
    set cx [expr {($a1 + $a2) / 2.0}]
    set cy [expr {($b1 + $b2) / 2.0}]
    set xo [expr {$x4 - 0.24}]
    set yv [expr {$cy + $l / 2.0 - 1.5}]
    load $name -quiet
    box position 0 0
    getcell $c1 child 0 0 parent 0um 0um
    box position 0 0
    getcell $c2 h child 0 0 parent [grid [expr {$cx - 1.0 + ($e1 + $e2) / 2.0}]]um [grid [expr {$cy - ($f1 + $f2) / 2.0}]]um
    # Magic's via4 is drawn as its metal 4 pad, 1.18 um: one 0.8 um cut with 0.19 um around it
    square via4 $xo $yv 0.59
    rect metal5 [expr {$cx - 3.0}] [expr {$yv - 0.8}] [expr {$xo + 0.71}] [expr {$yv + 0.8}]
    save $name
    select top cell
    set bbox($name) [lmap v [box values] {expr {$v * $scale}}]
    set cap_pins($name) [list [expr {$cx - 1.0}] [expr {$cy + $l / 2.0 - 0.5}] $xo $yv]
    return $name
}

# ROW PLACEMENT in x, and the PINS of every item: a pin is a net's stub from an item into the
# channel on one side, {side net x dy layer}, dy from the item's centre. The capacitors over a
# row are placed with it; the row's edges keep 0.65 um past their plates, so that the channels'
# tracks keep 1.4 um from their metal 3 (capm.2b's 1.2 um from the plate grown by 0.14 um).
set nrows [expr {[llength $rows] / 2}]
set placed {}
set r 0
foreach {side row} $rows {
    set x 0.0
    set gside [expr {$side eq "up" ? "down" : "up"}]
    set sg [expr {$side eq "up" ? 1 : -1}]
    set extent($r) {0.0 0.0}
    foreach name $row {
        if {[string is double -strict $name]} { set x [expr {$x + $name}]; continue }
        if {![info exists item($name)]} { error "row item $name is no device, group, resistor or capacitor" }
        set it $item($name)
        set pins {}
        switch [lindex $it 0] {
            mos {
                lassign $it type nm kind finger l sd gates b
                set nf [llength $gates]
                set c [kit_cell $kind [list w $finger l $l nf $nf topc [expr {$side eq "down"}] botc [expr {$side eq "up"}] guard 1]]
                lassign $bbox($c) bx1 by1 bx2 by2
                set xc [expr {$x - $bx1}]
                set pitch [expr {$l + 0.29}]
                set pmos [string match p* $kind]
                # the diffusion's centre sits off the cell's centre, away from the gate contacts
                set y0 [expr {$sg * ($pmos ? 0.18 : 0.155)}]
                set k 0
                foreach net $sd {
                    lappend pins [list $side $net [expr {$xc + ($k - $nf / 2.0) * $pitch}] $y0 m2]
                    incr k
                }
                # gates: each run of fingers on one net joined by m1 on its contacts, one stub
                set yg [expr {$y0 - $sg * ($finger / 2.0 + ($pmos ? 0.32 : 0.275))}]
                set hw [expr {max(($l - 0.04) / 2.0, 0.145)}]
                set k 0
                while {$k < $nf} {
                    set net [lindex $gates $k]
                    set e $k
                    while {$e + 1 < $nf && [lindex $gates [expr {$e + 1}]] eq $net} { incr e }
                    set gx0 [expr {$xc + ($k + 0.5 - $nf / 2.0) * $pitch}]
                    set gx1 [expr {$xc + ($e + 0.5 - $nf / 2.0) * $pitch}]
                    lappend strips($r) [list [expr {$gx0 - $hw}] [expr {$yg - 0.115}] [expr {$gx1 + $hw}] [expr {$yg + 0.115}]]
                    set m [expr {($k + $e) / 2}]
                    lappend pins [list $gside $net [expr {$xc + ($m + 0.5 - $nf / 2.0) * $pitch}] [expr {$yg - $sg * 0.1}] m2]
                    set k [expr {$e + 1}]
                }
                # body: the guard ring's corner on the row's side
                lappend pins [list $side $b [expr {$xc + $bx1 + 0.265}] [expr {$sg * ($by2 - 0.265)}] li]
            }
            res {
                lassign $it type nm a bnet w ls n
                set kind res_high_po_[string map {. p} [format %.2f $w]]
                set c [kit_cell $kind [list l $ls nx $n guard 1 snake 1]]
                lassign $bbox($c) bx1 by1 bx2 by2
                set xc [expr {$x - $bx1}]
                # the kit draws the ends below: in an up row the cell is flipped
                lassign $ends($c) ex1 ey1 ex2 ey2
                set ye [expr {-$sg * ($ey1 + $ey2) / 2.0}]
                lappend pins [list $side $a [expr {$xc + $ex1 + $w / 2.0}] $ye li]
                lappend pins [list $side $bnet [expr {$xc + $ex2 - $w / 2.0}] $ye li]
                lappend pins [list $side VSS [expr {$xc + $bx1 + 0.265}] [expr {$sg * ($by2 - 0.265)}] li]
                set flip($c) [expr {$side eq "up"}]
            }
        }
        lassign $extent($r) dn upx
        set extent($r) [list [expr {max($dn, -$by1)}] [expr {max($upx, $by2)}]]
        lappend placed [list $r $c $xc $name $pins 0.0]
        set x [expr {$xc + $bx2 + $gap}]
        puts [format "item %-7s row %d  x %7.2f to %7.2f" $name $r [expr {$xc + $bx1}] [expr {$xc + $bx2}]]
    }
    set row_right($r) $x
    foreach {name top bottom w l upper cr cx} $capacitors {
        if {$cr != $r} continue
        set c [cap_stack $w $l]
        lassign $bbox($c) bx1 by1 bx2 by2
        set xc [expr {$cx - $bx1}]
        lassign $cap_pins($c) xt yt xo yo
        set pins [list [list up $top [expr {$xc + $xt}] $yt m4top] [list up $bottom [expr {$xc + $xo}] $yo m4bot]]
        lassign $extent($r) dn upx
        set extent($r) [list [expr {max($dn, 0.65 - $by1)}] [expr {max($upx, $by2 + 0.65)}]]
        lappend placed [list $r $c $xc $name $pins 0.0]
        lappend overs [list $r $name [expr {$xc + $bx1}] [expr {$xc + $bx2}] $by1 $by2]
        puts [format "item %-7s row %d  x %7.2f to %7.2f, over the row" $name $r [expr {$xc + $bx1}] [expr {$xc + $bx2}]]
    }
    incr r
}

# TRACKS FROM THE ROUTES: a pin going down from row r lands in channel r from above, one going up
# in channel r + 1 from below. A track is an alias NET/channel/track.
foreach {net tracks cols} $routes {
    if {[info exists ntracks($net)]} { error "routes: $net listed twice" }
    set ntracks($net) {}
    foreach ct $tracks {
        if {![regexp {^(\d+)/(\d+)$} $ct -> c t] || $c > $nrows} { error "routes: $net has no channel/track $ct" }
        lappend ntracks($net) [list $c $t]
        lappend ontrack($c,$t) $net
        set reach($net/$c/$t) {}
    }
    set columns($net) $cols
    if {[llength $tracks] > 1 && ![llength $cols]} { error "routes: $net has [llength $tracks] tracks and no column" }
    if {[llength $tracks] < 2 && [llength $cols]} { error "routes: $net's column joins no two tracks" }
}
lassign $quiet qc qt0 qnets
set k $qt0
foreach net $qnets {
    if {![info exists ontrack($qc,$k)] || $ontrack($qc,$k) ne $net} { error "quiet track $qc/$k carries [expr {[info exists ontrack($qc,$k)] ? $ontrack($qc,$k) : "nothing"}], not $net alone" }
    set isquiet($net/$qc/$k) 1
    incr k
}
foreach net $qnets { if {$net ni {VDD VSS} && [llength $ntracks($net)] != 1} { error "$net runs outside its quiet track" } }
set pinlist {}
foreach pl $placed {
    lassign $pl r c xc name pins dy
    foreach p $pins {
        lassign $p side net x pdy layer
        lappend pinlist [list [expr {$side eq "up" ? $r + 1 : $r}] [expr {$side eq "up" ? "below" : "above"}] $net $x $r [expr {$dy + $pdy}] $layer]
    }
}
# each net's stubs in each channel, from below and from above, printed for writing the routes
foreach p $pinlist { lassign $p c from net x; lappend stubx($net,$c,$from) $x }
foreach key [lsort -dictionary [array names stubx]] {
    set xs [lsort -real $stubx($key)]
    puts [format "stubs %-6s channel %s from %-5s %3d, x %7.2f to %7.2f" {*}[split $key ,] [llength $xs] [lindex $xs 0] [lindex $xs end]]
}
set xs {}
foreach p $pinlist {
    lassign $p c from net x
    if {$c == $qc && $net in $qnets && $net ni {VDD VSS}} { lappend xs $x }
}
if {![llength $xs]} { error "no input stub in the quiet channel $qc" }
set qspan [list [expr {[tcl::mathfunc::min {*}$xs] - $quiet_space}] [expr {[tcl::mathfunc::max {*}$xs] + $quiet_space}]]
lassign $qspan q1 q2
# each pin's track: from below the lowest of its net's tracks in the channel, from above the highest
set k 0
foreach p $pinlist {
    lassign $p c from net x
    if {![info exists ntracks($net)]} { error "routes: no tracks for $net" }
    set ts {}
    foreach ct $ntracks($net) {
        lassign $ct tc t
        if {$tc != $c} continue
        set inside [expr {$c == $qc && $x > $q1 && $x < $q2}]
        if {$net in {VDD VSS} && [info exists isquiet($net/$c/$t)] != $inside} continue
        lappend ts $t
    }
    if {![llength $ts]} { error "routes: $net has no track in channel $c for its stub at x = [format %.2f $x]" }
    set ts [lsort -integer $ts]
    set alias $net/$c/[expr {$from eq "below" ? [lindex $ts 0] : [lindex $ts end]}]
    lset pinlist $k [linsert $p end $alias]
    lappend reach($alias) $x
    incr k
}
foreach alias [array names isquiet] { lappend reach($alias) $q1 $q2 }
proc net_of {alias} { return [lindex [split $alias /] 0] }
proc chan_of {alias} { return [lindex [split $alias /] 1] }
proc track_of {alias} { return [lindex [split $alias /] 2] }
foreach alias [array names reach] {
    set net [net_of $alias]
    if {![llength $reach($alias)]} { error "track $alias carries no stub" }
    lappend reach($alias) {*}$columns($net)
    set span($alias) [list [expr {[tcl::mathfunc::min {*}$reach($alias)] - 0.3}] [expr {[tcl::mathfunc::max {*}$reach($alias)] + 0.3}]]
    lappend aliases($net) $alias
}

# CHECKS of the routes: every track of a channel used; nets on one track 0.5 um apart; a stub from
# below lands under every other net's stub from above beside it
for {set c 0} {$c <= $nrows} {incr c} {
    set ntr($c) 0
    foreach key [array names ontrack $c,*] { set ntr($c) [expr {max($ntr($c), [lindex [split $key ,] 1] + 1)}] }
    for {set t 0} {$t < $ntr($c)} {incr t} {
        if {![info exists ontrack($c,$t)]} { error "channel $c: track $t carries no net" }
        set prev ""
        foreach e [lsort -real -index 1 [lmap n $ontrack($c,$t) {list $n {*}$span($n/$c/$t)}]] {
            lassign $e net x1 x2
            if {$prev ne "" && $x1 < $end + 0.5} { error "track $c/$t: $prev and $net meet (x = [format %.2f $x1])" }
            set prev $net
            set end $x2
        }
    }
}
foreach p $pinlist {
    lassign $p c from net x r dy layer alias
    if {$from ne "below"} continue
    foreach p2 $pinlist {
        lassign $p2 c2 from2 net2 x2 r2 dy2 layer2 alias2
        if {$c2 != $c || $from2 ne "above" || $net2 eq $net || abs($x - $x2) >= $stub_space} continue
        if {[track_of $alias] >= [track_of $alias2]} { error "stubs of $alias and $alias2 cross at x = [format %.2f $x]" }
    }
}

# CHECKS of the columns: each within its tracks' channels, column_space clear of the others and of
# the capacitors' risers (quiet_space where an input's is one of them), a loud one clear of the
# quiet span
set obstacles {}
foreach p $pinlist {
    lassign $p c from net x r dy layer
    if {[string match m4* $layer]} { lappend obstacles [list $x [expr {$layer eq "m4top" ? 1.5 : 0.24}] 0 $c $net] }
}
set cols {}
foreach net [lsort [array names columns]] {
    if {![llength $columns($net)]} continue
    set chans [lmap a $aliases($net) {chan_of $a}]
    foreach cx $columns($net) { lappend cols [list $cx 0.25 [tcl::mathfunc::min {*}$chans] [tcl::mathfunc::max {*}$chans] $net] }
}
foreach col $cols {
    lassign $col cx hw c1 c2 net
    if {$cx < 0.5} { error "column of $net at x = $cx leaves the cell" }
    if {$net ni {VDD VSS INP INN} && $c1 <= $qc && $c2 >= $qc && $cx > $q1 && $cx < $q2} { error "column of $net at x = $cx crosses the quiet span" }
    foreach o [concat $obstacles $cols] {
        lassign $o ox ohw oc1 oc2 onet
        if {$o eq $col} continue
        set space [expr {"INP" in [list $net $onet] || "INN" in [list $net $onet] ? $quiet_space + 0.25 : $column_space}]
        if {abs($cx - $ox) < $ohw + $space && $oc1 <= $c2 && $oc2 >= $c1} {
            error "column of $net at x = $cx within [format %.2f $space] um of $onet's at [format %.2f $ox]"
        }
    }
}

# Y: channels and rows stacked upwards
set y 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    if {$ntr($r)} {
        set yt [expr {$y + ($r > 0 ? $edge : 0.5)}]
        foreach alias [array names span] {
            if {[chan_of $alias] == $r} { set ytrack($alias) [expr {$yt + [track_of $alias] * $pitch_track}] }
        }
        set y [expr {$yt + ($ntr($r) - 1) * $pitch_track + ($r < $nrows ? $edge : 0.5)}]
    }
    puts "channel $r: $ntr($r) tracks"
    if {$r == $nrows} break
    lassign $extent($r) down up
    set yrow($r) [expr {$y + $down}]
    set y [expr {$yrow($r) + $up}]
}
foreach alias [lsort -dictionary [array names span]] { puts [format "track %-12s x %7.2f to %7.2f" $alias {*}$span($alias)] }

# CHECKS of the capacitors over a row: no other item of the row under them but resistors, no
# column across the row there, no track within 1.4 um of their metal 3, metal 5 1.6 um apart
set overs [expr {[info exists overs] ? $overs : {}}]
foreach o $overs {
    lassign $o r name x1 x2 y1 y2
    foreach pl $placed {
        lassign $pl pr c xc nm
        if {$pr != $r || $nm eq $name} continue
        lassign $bbox($c) bx1 by1 bx2 by2
        if {$xc + $bx1 >= $x2 + 1.0 || $xc + $bx2 <= $x1 - 1.0} continue
        if {[lsearch -exact [lmap o2 $overs {lindex $o2 1}] $nm] >= 0} continue
        if {![info exists item($nm)] || [lindex $item($nm) 0] ne "res"} { error "$nm lies under $name" }
    }
    foreach o2 $overs {
        lassign $o2 r2 n2 u1 u2
        if {$n2 ne $name && $r2 == $r && $u1 >= $x1 && $u1 < $x2 + 1.7} { error "capacitors $name and $n2 less than 1.7 um apart" }
    }
    foreach col $cols {
        lassign $col cx hw c1 c2 net
        if {$c1 <= $r && $c2 > $r && $cx > $x1 - 1.0 && $cx < $x2 + 1.0} { error "column of $net at x = $cx crosses $name" }
    }
    foreach alias [array names span] {
        if {[chan_of $alias] ni [list $r [expr {$r + 1}]]} continue
        lassign $span($alias) s1 s2
        set yt $ytrack($alias)
        if {$s1 < $x2 + 1.4 && $s2 > $x1 - 1.4 && $yt + 0.2 > $yrow($r) + $y1 - 1.4 && $yt - 0.2 < $yrow($r) + $y2 + 1.4} {
            error "track $alias within 1.4 um of $name's metal 3"
        }
    }
}

# DRAWING
load alano_buf -quiet
foreach pl $placed {
    lassign $pl r c xc name pins dy
    box position 0 0
    getcell $c {*}[expr {[info exists flip($c)] && $flip($c) ? "v" : ""}] child 0 0 parent [grid $xc]um [grid [expr {$yrow($r) + $dy}]]um
}
for {set r 0} {$r < $nrows} {incr r} {
    foreach s [expr {[info exists strips($r)] ? $strips($r) : {}}] {
        lassign $s x1 y1 x2 y2
        rect metal1 $x1 [expr {$yrow($r) + $y1}] $x2 [expr {$yrow($r) + $y2}]
    }
}
foreach p $pinlist {
    lassign $p c from net x r dy layer alias
    set y0 [expr {$yrow($r) + $dy}]
    set yt $ytrack($alias)
    switch $layer {
        m2 - li {
            # li: a kit contact without metal, which takes an mcon
            if {$layer eq "li"} { square mcon $x $y0 0.085 }
            via12 $x $y0
            m2v $x $y0 $yt
            # a stub closer than 0.48 um to one already on its track (from the other side) lands
            # on that one's via2 through the joined pads below: two cuts that close break via2.2
            set near 0
            foreach xv [expr {[info exists cutx($alias)] ? $cutx($alias) : {}}] {
                if {abs($x - $xv) < 0.48} { set near 1; puts "stub of $alias at x = $x lands on the via2 at $xv" }
            }
            if {$near} {
                square metal2 $x $yt 0.2
            } else {
                via23 $x $yt
                lappend cutx($alias) $x
            }
        }
        m4top - m4bot {
            set hw [expr {$layer eq "m4top" ? 0.5 : 0.24}]
            rect metal4 [expr {$x - $hw}] [expr {min($y0, $yt)}] [expr {$x + $hw}] [expr {max($y0, $yt)}]
            via34 $x $yt
        }
    }
}
# two stub pads on one track closer than the m2 spacing are joined into one
foreach p $pinlist {
    lassign $p c from net x r dy layer alias
    if {$layer in {m2 li}} { lappend padx($alias) $x }
}
foreach alias [array names padx] {
    set xs [lsort -real $padx($alias)]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa < 0.55} { rect metal2 [expr {$xa - 0.2}] [expr {$ytrack($alias) - 0.2}] [expr {$xb + 0.2}] [expr {$ytrack($alias) + 0.2}] }
    }
}
foreach col $cols {
    lassign $col cx hw c1 c2 net
    set ys [lmap a $aliases($net) {set ytrack($a)}]
    rect metal4 [expr {$cx - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$cx + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via34 $cx $y }
}
foreach alias [array names span] {
    lassign $span($alias) x1 x2
    set y $ytrack($alias)
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# PORTS on the left end of a track of each
foreach net {INP INN OUT IBIAS VDD VSS} {
    set best ""
    foreach a $aliases($net) {
        if {$best eq "" || [lindex $span($a) 0] < [lindex $span($best) 0]} { set best $a }
    }
    port_label $net [expr {[lindex $span($best) 0] + 0.3}] $ytrack($best) metal3
}

save alano_buf
gds write $gds_out
select top cell
set bb [lmap v [box values] {expr {$v * $scale}}]
puts [format "size %.2f x %.2f um, %.0f um^2" [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}] \
    [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1])}]]
for {set r 0} {$r < $nrows} {incr r} { puts [format "row %d: %.1f um" $r $row_right($r)] }
foreach dm $dummies { puts "dummy $dm" }
puts "wrote $gds_out"
quit -noprompt
