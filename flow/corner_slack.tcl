# Worst slack of each corner

# Write setup and hold for each corner on the extracted layout
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]

    # Stop the flow rather than report an unconstrained design as met
    if { abs($slack) > 1e-6 } {
      error "no constrained $check path at the $corner corner"
    }
    puts $report "$check [sta::format_time $slack 4]"
  }
}
close $report
