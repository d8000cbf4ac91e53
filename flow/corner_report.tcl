# Slack at each Liberty corner

set report_path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_path w]

# Write the worst setup and hold slack of each corner
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}

# Count the clock pins whose high or low phase is too short
sta::redirect_string_begin
report_check_types -min_pulse_width -violators
set violators [sta::redirect_string_end]
puts $report "pulse_width_violations [regexp -all {\(VIOLATED\)} $violators]"

close $report
puts "Corner slack written to $report_path"
