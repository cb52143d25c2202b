lane logic in d_cosim, eight streams and the sent bits

* CLOCK AND RESET SOURCES
Vclock clock_source 0 pulse(0 {vdd} 100p 15p 15p 235p 500p)
Rclock clock_source clock {50*rscale}
Cclock clock 0 {10f*cscale}
Vreset reset_source 0 pwl(0 0 2.6n 0 2.615n {vdd})
Rreset reset_source reset_n {50*rscale}
Creset reset_n 0 {10f*cscale}

* BRIDGES IN
* in_low equals in_high, because a gap passes x, which Icarus takes for a second clock edge.
Ain [clock reset_n] [clock_d reset_n_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* LANE LOGIC
* The model's delay stands for the clock-to-Q of the logic's output register, so a stream
* reaches mid-swing about 49 ps after the clock, as a kit flip-flop does at the typical corner.
Alogic [clock_d reset_n_d] [s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d] lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_cosim.vvp"] delay=40e-12

* BRIDGES OUT
Aout [s0_d s1_d s2_d s3_d s4_d s5_d s6_d s7_d] [s0 s1 s2 s3 s4 s5 s6 s7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

* STREAM LOADS
Cs0 s0 0 {1f*cscale}
Cs1 s1 0 {1f*cscale}
Cs2 s2 0 {1f*cscale}
Cs3 s3 0 {1f*cscale}
Cs4 s4 0 {1f*cscale}
Cs5 s5 0 {1f*cscale}
Cs6 s6 0 {1f*cscale}
Cs7 s7 0 {1f*cscale}

* RUN
.tran 1p 60n
.control
set wr_singlescale
set wr_vecnames
run
wrdata streams.txt v(clock) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
.endc
.end
