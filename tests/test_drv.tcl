# drv.tcl on driver records with known edge times (ns, 1 ns ramps, vdd 1.8 V)

# A record from edges: each signal starts at 0 or 1 and moves at each listed time.
proc drv_record {dir edges {names {}}} {
    set vdd 1.8
    set times {0 14000}
    dict for {name list} $edges {
        foreach {t level} [lrange $list 1 end] {
            lappend times $t [expr {$t + 1}]
        }
    }
    set times [lsort -real -unique $times]
    if {$names eq ""} {
        set names [dict keys $edges]
    }
    set cols [list [lmap t $times {expr {$t * 1e-9}}]]
    foreach name $names {
        set list [dict get $edges $name]
        set column {}
        foreach t $times {
            set v [lindex $list 0]
            foreach {te level} [lrange $list 1 end] {
                if {$t >= $te + 1} {
                    set v $level
                } elseif {$t > $te} {
                    set v [expr {$v + ($level - $v) * ($t - $te)}]
                }
            }
            lappend column [expr {$vdd * $v}]
        }
        lappend cols $column
    }
    # the bench writes the two nodes inside alano_tsw as plain vectors
    set header [lmap n $names {expr {$n in {wx wf} ? $n : "v($n)"}}]
    test::wrdata $dir drv.dat [concat time $header] $cols
}

proc drv_edges {args} {
    set edges [dict create \
        vdd   {1} \
        track {1 5000 0 7000 1 11000 0 13000 1} \
        boot  {0 2000 1 9000 0} \
        tie   {1 2010 0 9020 1} \
        tieb  {0 2012 1 9021 0} \
        bon   {0 2030 1 9005 0} \
        bonb  {1 2040 0 9006 1} \
        won   {0 2030 1 9005 0} \
        wonb  {1 2030 0 9005 1} \
        wx    {1 2500 0 9010 1} \
        wf    {0 2500 1 9010 0} \
        s2    {1 5001 0 7021 1 11001 0 13031 1} \
        s2b   {0 5001 1 7021 0 11001 1 13031 0} \
        s1    {1 5011 0 7011 1 11006 0 13011 1} \
        s1b   {0 5011 1 7011 0 11006 1 13011 0} \
        s3    {0 5021 1 7001 0} \
        s3b   {1 5021 0 7001 1} \
        s4    {0 11016 1 13001 0}]
    foreach {name list} $args {
        dict set edges $name $list
    }
    return $edges
}

set expected {gap_boot_rise_ns 17.2 gap_boot_fall_ns 13.2 won_edge_ns 0.8 well_edge_ns 0.8
    gap_hold_boot_s2_s1_ns 9.2 gap_hold_boot_s1_s3_ns 9.2 gap_track_boot_s3_s1_ns 9.2
    gap_track_boot_s1_s2_ns 9.2 gap_hold_ref_s2_s1_ns 4.2 gap_hold_ref_s1_s4_ns 9.2
    gap_track_ref_s4_s1_ns 9.2 gap_track_ref_s1_s2_ns 19.2 gap_min_ns 4.2 overlap_max_ns -4.2}
set dir [test::folder drv_known]
drv_record $dir [drv_edges]
test::expect drv_known drv.tcl $dir $expected 0.001

# the smallest gap on the other side: the ties make 1.2 ns after the guards break
set dir [test::folder drv_boot_fall_worst]
drv_record $dir [drv_edges tie {1 2010 0 9008 1}]
test::expect drv_boot_fall_worst drv.tcl $dir {gap_boot_fall_ns 1.2 gap_min_ns 1.2 gap_hold_ref_s2_s1_ns 4.2} 0.001

# ties making before the guards break: an overlap of 3.8 ns
set dir [test::folder drv_overlap]
drv_record $dir [drv_edges tie {1 2010 0 9003 1}]
test::expect drv_overlap drv.tcl $dir {gap_boot_fall_ns -3.8 overlap_max_ns 3.8} 0.001

# guards making before the ties break on BOOT rising
set dir [test::folder drv_rise_overlap]
drv_record $dir [drv_edges bon {0 2005 1 9005 0}]
test::expect drv_rise_overlap drv.tcl $dir {gap_boot_rise_ns -7.8 gap_min_ns -7.8} 0.001

# S4 on in the bootstrapped hold
set dir [test::folder drv_s4_in_boot_hold]
drv_record $dir [drv_edges s4 {0 5021 1 7001 0 11016 1 13001 0}]
test::expect_fail drv_s4_in_boot_hold drv.tcl $dir

# no well control in the record
set dir [test::folder drv_no_won]
drv_record $dir [drv_edges] {vdd track boot tie tieb bon bonb wonb wx wf s2 s2b s1 s1b s3 s3b s4}
test::expect_fail drv_no_won drv.tcl $dir

# BOOT never falls
set dir [test::folder drv_no_boot_fall]
drv_record $dir [drv_edges boot {0 2000 1}]
test::expect_fail drv_no_boot_fall drv.tcl $dir

# a garbled number
set dir [test::folder drv_garbled]
drv_record $dir [drv_edges]
set f [open [file join $dir drv.dat] r]
set text [read $f]
close $f
test::write $dir drv.dat [regsub {\n(\S+) } $text "\nx1e-9 "]
test::expect_fail drv_garbled drv.tcl $dir

# a well-control node that ramps with the guard gates (300 ns) instead of switching
set dir [test::folder drv_slow_well]
drv_record $dir [drv_edges wx {1 2500 0.9 2800 0 9010 1}]
test::expect drv_slow_well drv.tcl $dir {well_edge_ns 299.89 won_edge_ns 0.8} 0.01
