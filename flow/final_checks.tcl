# Slack at each corner alone, and every path from div_clk to ref_clk, on the routed design
set checks_report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $checks_report w]

proc checks_section {report title} {
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

foreach corner $::env(CORNERS) {
  checks_section $checks_report "$corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $checks_report
  checks_section $checks_report "$corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $checks_report
  checks_section $checks_report "$corner crossing"
  report_checks -path_delay max -scenes $corner -from [get_clocks div_clk] -to [get_clocks ref_clk] \
    -group_path_count 1000 -endpoint_path_count 1 -digits 3 >> $checks_report
}
