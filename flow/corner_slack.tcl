# Worst slack at each corner

# Write the worst setup and hold slack of every corner in ns
set scale [expr {[sta::unit_scale time] * 1e9}]
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner check slack_ns"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1]
    if {![llength $ends]} {
      error "no constrained $check path at corner $corner"
    }
    set worst [tcl::mathfunc::min {*}[lmap end $ends { get_property $end slack }]]
    puts $report [format "%s %s %.4f" $corner $check [expr {$worst * $scale}]]
  }
}
close $report
