# Worst path of each path group at each corner, on the final layout and its extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    foreach path_end [find_timing_paths -corner $corner -path_delay $side -group_path_count 1 -endpoint_path_count 1] {
      puts $report [format "%s %s %.4f %s %s" $check $corner [sta::time_sta_ui [$path_end slack]] \
        [get_full_name [$path_end pin]] [$path_end check_role]]
    }
  }
}
close $report
