# wave.tcl and table.tcl on signals with known answers
source [file join $test::root benches post wave.tcl]
source [file join $test::root benches post table.tcl]

set dir [test::folder wave]

# interpolation and crossings of a triangle
set xs {0 1 2 3 4}
set ys {0 2 0 2 0}
test::record wave_at_midpoint [expr {abs([wave::at $xs $ys 0.25] - 0.5) < 1e-12}] "wave::at"
test::record wave_rises_in_order [expr {[wave::crossings $xs $ys 1 rise] eq {0.5 2.5}}] \
    "rise: [wave::crossings $xs $ys 1 rise]"
test::record wave_falls_in_order [expr {[wave::crossings $xs $ys 1 fall] eq {1.5 3.5}}] \
    "fall: [wave::crossings $xs $ys 1 fall]"
test::record wave_mean_triangle [expr {abs([wave::mean $xs $ys 0 4] - 1.0) < 1e-12}] "mean"
test::record wave_mean_half_window [expr {abs([wave::mean $xs $ys 0 1] - 1.0) < 1e-12}] "mean 0..1"
test::record wave_low_phases [expr {[wave::low_phases $xs $ys 1] eq {{1.5 2.5}}}] \
    "low: [wave::low_phases $xs $ys 1]"
test::record wave_outside_record [catch {wave::at $xs $ys 5}] "x outside accepted"

# files: good, garbled, short, missing
test::write $dir good.dat "time v(a)\n0 1\n1 2\n2 3\n"
set data [wave::read [file join $dir good.dat]]
test::record wave_read_columns [expr {[wave::column $data v(a)] eq {1 2 3}}] "read"
test::write $dir garbled.dat "time v(a)\n0 1\n1 abc\n2 3\n"
test::record wave_read_garbled [catch {wave::read [file join $dir garbled.dat]}] "garbled accepted"
test::write $dir ragged.dat "time v(a)\n0 1\n1\n2 3\n"
test::record wave_read_ragged [catch {wave::read [file join $dir ragged.dat]}] "ragged accepted"
test::record wave_read_missing [catch {wave::read [file join $dir none.dat]}] "missing accepted"
test::record wave_no_vector [catch {wave::column $data v(b)}] "unknown vector accepted"

test::write $dir rows.dat "point 1 2\npoint 3 4\n"
test::record table_rows [expr {[llength [table::read [file join $dir rows.dat] point 3]] == 2}] "table"
test::write $dir badrow.dat "point 1 2\nother 3 4\n"
test::record table_unknown_tag [catch {table::read [file join $dir badrow.dat] point 3}] "unknown tag accepted"
test::write $dir nan.dat "point 1 nan\n"
test::record table_not_number [catch {table::read [file join $dir nan.dat] point 3}] "nan accepted"
