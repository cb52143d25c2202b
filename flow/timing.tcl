set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/timing_$corner.rpt

# DESIGN
# One corner a session, because the kit's slow and fast Liberty differ in some arcs and a shared
# session mixes them. The kit's own lists are read rather than the flow's SLOW_LIB_FILES and
# FAST_LIB_FILES, so that a slip in the flow's corners shows here instead of being timed with it.
set kit_libraries {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES}
foreach library $::env([dict get $kit_libraries $corner]) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [get_clocks clock]

set channel [open $report w]
puts $channel "corner $corner"
close $channel

# SLACK WITH DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_worst_slack -max -digits 2 >> $report
report_worst_slack -min -digits 2 >> $report
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -group_path_count 2000 -format end > $::env(REPORTS_DIR)/setup_ends_$corner.rpt

# STREAM CLOCK TO OUTPUT
# Every stream is timed from its own launching edge with no external delay and without derate,
# the rising edge for streams 2, 3, 6 and 7 and the falling edge for 0, 1, 4 and 5. The arrival of a
# falling-edge stream includes the edge's own time, which its section header gives for the parser
# to take off, so that every figure is the time from the launching edge at the clock port to the
# stream port.
unset_timing_derate
set rising_streams [get_ports {streams[2] streams[3] streams[6] streams[7]}]
set falling_streams [get_ports {streams[0] streams[1] streams[4] streams[5]}]
set_output_delay 0 -clock clock $rising_streams
set_output_delay 0 -clock clock -clock_fall $falling_streams
set falling_edge [format %.2f [sta::time_sta_ui [lindex [[get_clocks clock] waveform] 1]]]

foreach kind {max min} {
  set channel [open $report a]
  puts $channel "stream arrival $kind"
  close $channel
  report_checks -path_delay $kind -to $rising_streams -group_path_count 4 -format end >> $report
  set channel [open $report a]
  puts $channel "stream arrival $kind from the falling edge at $falling_edge"
  close $channel
  report_checks -path_delay $kind -to $falling_streams -group_path_count 4 -format end >> $report
}
