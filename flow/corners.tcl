# ------------------------------------------------------------------------------
# corners.tcl   slack by corner and by crossing, finished layout
# ------------------------------------------------------------------------------
# Run by the flow after its final report, on the extracted parasitics it has read. Writes
# restrobe_corners.rpt beside the flow's reports: a line for each corner and check, one for
# each pair of clocks that the SDC bounds, and one for the data checks on the ring's pins.

set out [open $::env(REPORTS_DIR)/restrobe_corners.rpt w]

#---- worst slack by corner ----------------------------------------------------------
proc worst {corner delay args} {
  set paths [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack {*}$args]
  if {[llength $paths] == 0} { return "none" }
  return [format "%.3f" [get_property [lindex $paths 0] slack]]
}

foreach corner $::env(CORNERS) {
  puts $out "corner $corner setup [worst $corner max] hold [worst $corner min]"
}

#---- crossings ----------------------------------------------------------------------
foreach {from to} {clk_host clk_half  clk_half clk_host  fb_clk clk_half  ring clk_half} {
  foreach corner $::env(CORNERS) {
    puts $out "crossing $from $to $corner setup [worst $corner max \
      -from [get_clocks $from] -to [get_clocks $to]]"
  }
}

#---- the ring's pins against I at their samplers (the SDC's data checks) ----------------
# No flop is clocked by ring, so the paths it captures are the data checks alone.
foreach corner $::env(CORNERS) {
  puts $out "pins ring $corner setup [worst $corner max -to [get_clocks ring]] \
hold [worst $corner min -to [get_clocks ring]]"
}
close $out
