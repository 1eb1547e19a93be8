# SLACK AT EACH CORNER
# The stock final report gives only the worst over both corners, so each corner's setup and
# hold slack is written apart, from the same extracted session.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set file [open $corner_report a]
    puts $file "corner $corner $side"
    close $file
    report_checks -scenes $corner -path_delay $side -format slack_only -digits 3 >> $corner_report
  }
}
