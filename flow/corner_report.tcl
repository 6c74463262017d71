# Worst slack at each corner, for report.py
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner setup_slack_ns [format %.4f [worst_slack -max -corner $corner]]"
  puts $out "corner $corner hold_slack_ns [format %.4f [worst_slack -min -corner $corner]]"
}
close $out
