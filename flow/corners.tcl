# the worst setup and hold path of each corner, the timing checks, the slow corner's power, and
# area and cells, into one report that the flow bench reads
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc heading { report text } {
  set stream [open $report a]
  puts $stream "== $text"
  close $stream
}

foreach corner $::env(CORNERS) {
  heading $report "setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $report
  heading $report "hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3 >> $report
}

# unconstrained endpoints, unclocked registers, loops: none is expected, so the section stays empty
heading $report "check_setup"
check_setup -verbose >> $report

heading $report "power slow"
report_power -scene slow >> $report

# these two write through the logger, not through the timer's redirection
heading $report "area"
utl::redirectFileAppendBegin $report
report_design_area
utl::redirectFileEnd
heading $report "cells"
utl::redirectFileAppendBegin $report
report_cell_usage
utl::redirectFileEnd
