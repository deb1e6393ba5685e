# Worst setup and hold path of each corner, after the flow's own final report.
set path $::env(REPORTS_DIR)/6_corners.rpt
file delete $path
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fid [open $path a]
    puts $fid "==== corner $corner $check"
    close $fid
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full >> $path
  }
}
