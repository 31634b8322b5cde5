# The flow's final timing at each corner apart (ORFS runs this after its final report, on the
# extracted parasitics), written to 6_corners.rpt beside the flow's own reports:
#   CORNER setup     the worst setup and recovery slack of each path group (max)
#   CORNER hold      the worst hold and removal slack of each path group (min)
#   CORNER f4_setup  the same, only on the paths into the registers clocked on CSN's rising edge
#   CORNER f4_hold   (the state register and the output flops, data and reset pins: the design
#                    review's F4)
# and then those paths in full, from each of the frame marker (opened), the receiver's seen, count
# and match flops and the state register itself, min and max.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set f [open $rpt w]
puts $f "Timing of test_ctrl at each corner, with the SDC's 5% derates, on the final parasitics."
close $f

proc section { rpt title } {
  set f [open $rpt a]
  puts $f "\n==== $title"
  close $f
}

set csn_rise [all_registers -rise_clock CSN -data_pins]
if { [llength $csn_rise] == 0 } {
  error "corner_report: no register is clocked on CSN's rising edge"
}

foreach corner $::env(CORNERS) {
  section $rpt "$corner setup: setup and recovery, the worst slack of each path group"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 >> $rpt
  section $rpt "$corner hold: hold and removal, the worst slack of each path group"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $rpt
  section $rpt "$corner f4_setup: paths into the registers on CSN's rising edge"
  report_checks -scenes $corner -to $csn_rise -path_delay max -format slack_only -digits 4 >> $rpt
  section $rpt "$corner f4_hold: paths into the registers on CSN's rising edge"
  report_checks -scenes $corner -to $csn_rise -path_delay min -format slack_only -digits 4 >> $rpt
}

# the state register is the output register itself: the cells clocked on CSN's rising edge
set csn_rise_cells [all_registers -cells -rise_clock CSN]
foreach corner $::env(CORNERS) {
  foreach start {opened seen count match state} {
    if { $start eq "state" } {
      set cells $csn_rise_cells
    } else {
      set cells [get_cells ${start}*]
    }
    if { [llength $cells] == 0 } {
      error "corner_report: no cell for $start"
    }
    section $rpt "$corner paths from $start to the registers on CSN's rising edge, min and max"
    report_checks -scenes $corner -from $cells -to $csn_rise -path_delay min_max \
      -group_path_count 8 -endpoint_path_count 1 -format full_clock_expanded \
      -fields {slew cap} >> $rpt
  }
}
