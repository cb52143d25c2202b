# LAUNCH FLOP FIGURES
# DFFHQNx1_ASAP7_75t_R from the kit's NLDM Liberty (asap7sc7p5t SEQ RVT, SS at 0.63 V and 100 C for
# slow, FF at 0.77 V and 0 C for fast): setup and hold of D at 20 ps on D and CLK, clock-to-QN at
# 20 ps on CLK into 2.88 fF, worst of rise and fall. A session that times one corner sets
# TIMING_CORNER. The flow loads both corners in one session, so it gets the slow corner's setup and
# hold, which are the larger, and the clock-to-QN range of both corners.
set launch_flop {
  slow {setup 16.2 hold 18.3 clock_to_q_min 94.5 clock_to_q_max 95.8}
  fast {setup  9.9 hold 12.3 clock_to_q_min 45.8 clock_to_q_max 46.7}
}

# CLOCK FIGURES
# Duty error of the cml_to_cmos converter (converter_duty_pct, 51.07 % at ss and 51.50 % at ff) and
# quadrature error of the divider (divider_quadrature_error_ps), from the lane bench runs at ss and ff
# on the regulator redesigned for every corner (schematic), in ps of the 500 ps period. The lane bench
# holds them within 0.5 ps of its own figures. The benches run without noise, so jitter is the 0.5 ps
# rms tank jitter that the statistical model assumes, taken as period jitter (two edges) at 1e-12,
# 7.03 * sqrt(2) * 0.5 ps.
set clock_edges {
  slow {duty_error 5.36 quadrature_error 0.42 jitter 4.97}
  fast {duty_error 7.48 quadrature_error 0.46 jitter 4.97}
}

if {[info exists ::env(TIMING_CORNER)]} {
  set corner_figures [dict merge [dict get $launch_flop $::env(TIMING_CORNER)] \
    [dict get $clock_edges $::env(TIMING_CORNER)]]
} else {
  set corner_figures [dict create \
    setup [dict get $launch_flop slow setup] hold [dict get $launch_flop slow hold] \
    clock_to_q_min [dict get $launch_flop fast clock_to_q_min] \
    clock_to_q_max [dict get $launch_flop slow clock_to_q_max]]
  foreach figure {duty_error quadrature_error jitter} {
    dict set corner_figures $figure [expr {max([dict get $clock_edges slow $figure], \
                                               [dict get $clock_edges fast $figure])}]
  }
}

# CLOCKS
create_clock -name clock -period 500 [get_ports clock]
set_input_transition 20 [all_inputs]

# Streams 0, 1, 4 and 5 are taken by launch flops on the 270 degree phase, 250 ps after the logic's
# 90 degree edge, so they are timed against a virtual clock on that phase. The logic launches them
# on its falling edge, so setup is checked at the next 270 degree edge, a full cycle later, and hold
# at the 270 degree edge on which they launch.
create_clock -name clock_270 -period 500 -waveform {250 500}

# CLOCK UNCERTAINTY
# A path from one edge to the same edge a cycle later sees the period jitter. A path between the
# rising and falling edges also sees the converter's duty error, and a path to the 270 degree
# launch flops the divider's quadrature error as well. Hold on the same edge sees neither.
set jitter [dict get $corner_figures jitter]
set half_cycle [expr {$jitter + [dict get $corner_figures duty_error]}]
set late_phase [expr {$half_cycle + [dict get $corner_figures quadrature_error]}]
set_clock_uncertainty -setup $jitter [get_clocks clock]
set_clock_uncertainty -hold 0 [get_clocks clock]
foreach {from to} {rise_from fall_to fall_from rise_to} {
  set_clock_uncertainty -$from [get_clocks clock] -$to [get_clocks clock] -setup $half_cycle
  set_clock_uncertainty -$from [get_clocks clock] -$to [get_clocks clock] -hold $half_cycle
}
set_clock_uncertainty -from [get_clocks clock] -to [get_clocks clock_270] -setup $late_phase
set_clock_uncertainty -from [get_clocks clock] -to [get_clocks clock_270] -hold $late_phase

# STREAM OUTPUTS
set same_edge_streams [get_ports {streams[2] streams[3] streams[6] streams[7]}]
set late_edge_streams [get_ports {streams[0] streams[1] streams[4] streams[5]}]

set_output_delay -clock clock -max [dict get $corner_figures setup] $same_edge_streams
set_output_delay -clock clock -min [expr {-[dict get $corner_figures hold]}] $same_edge_streams
set_output_delay -clock clock_270 -max [dict get $corner_figures setup] $late_edge_streams
set_output_delay -clock clock_270 -min [expr {-[dict get $corner_figures hold]}] $late_edge_streams
set_load 1.0 [get_ports streams*]

# EDGE SAMPLES
# edge_a and edge_b come from the hand-over flops, which are clocked by the same 90 degree phase.
set edge_samples [get_ports {edge_a edge_b}]
set_input_delay -clock clock -max [dict get $corner_figures clock_to_q_max] $edge_samples
set_input_delay -clock clock -min [dict get $corner_figures clock_to_q_min] $edge_samples

# OTHER PORTS
set register_inputs [get_ports {register_write register_address* register_write_data* loopback*}]
set_input_delay -clock clock -max 100 $register_inputs
set_input_delay -clock clock -min 0 $register_inputs

set other_outputs [get_ports {register_read_data* code_a* code_b* tap* band* quad_a* quad_b* steps_a* steps_b*}]
set_output_delay -clock clock -max 100 $other_outputs
set_output_delay -clock clock -min 0 $other_outputs
set_load 1.0 $other_outputs

# reset_n asserts asynchronously and is released through the two-flop synchroniser, so it has no
# timed path of its own.
set_input_delay -clock clock 0 [get_ports reset_n]
set_false_path -from [get_ports reset_n]
