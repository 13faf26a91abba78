# Worst setup and hold slack at each corner, on the extracted final layout

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report_file

if { ![info exists ::env(CORNERS)] || [llength $::env(CORNERS)] < 2 } {
  error "corner_slack: CORNERS must name the slow and fast corners"
}

set lines {}
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    set path [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "corner_slack: no $check path at corner $corner"
    }
    lappend lines [format "%s %s %s %s" $corner $check \
      [sta::format_time [$path slack] 4] [get_full_name [$path pin]]]
  }
}

set stream [open $report_file w]
puts $stream [join $lines \n]
close $stream
puts "Corner slack written to $report_file"
