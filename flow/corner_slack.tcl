# Worst setup and hold slack at each corner, after the final extraction
set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner"
  puts $handle [format "worst slack max %.4f" [sta::worst_slack -scene $corner -max]]
  puts $handle [format "worst slack min %.4f" [sta::worst_slack -scene $corner -min]]
}
close $handle
