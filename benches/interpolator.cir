interpolator code sweep through the phase converters

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vdd 0 bias

* QUADRATURE SOURCES
* Each leg copies the divider's own output at the corner, measured on its bench with two
* interpolators as load: high level, swing a leg and 20 to 80 % rise. The sweep sets the three
* per corner. The edge comes from an RC behind a fast pulse, as at a CML latch output, so the
* capacitor is sized from the measured rise and carries no scale of its own. Its divisor is set
* so that the leg's own rise on this bench matches the divider's at the typical corner.
.param src_high=0.61
.param src_swing=0.408
.param src_rise=101p
.param src_cap={src_rise/(1.24*800*rscale)}
Vi_p si_p 0 pulse({src_high-src_swing} {src_high} 0 20p 20p 230p 500p)
Vi_n si_n 0 pulse({src_high} {src_high-src_swing} 0 20p 20p 230p 500p)
Vq_p sq_p 0 pulse({src_high-src_swing} {src_high} 125p 20p 20p 230p 500p)
Vq_n sq_n 0 pulse({src_high} {src_high-src_swing} 125p 20p 20p 230p 500p)
Ri_p si_p i_p {800*rscale}
Ri_n si_n i_n {800*rscale}
Rq_p sq_p q_p {800*rscale}
Rq_n sq_n q_n {800*rscale}
Ci_p i_p 0 {src_cap}
Ci_n i_n 0 {src_cap}
Cq_p q_p 0 {src_cap}
Cq_n q_n 0 {src_cap}
Cwi_p i_p 0 {0.15f*wire_local*cscale}
Cwi_n i_n 0 {0.15f*wire_local*cscale}
Cwq_p q_p 0 {0.15f*wire_local*cscale}
Cwq_n q_n 0 {0.15f*wire_local*cscale}

* CODE REGISTER
* The sweep script writes this file into the run folder, one code a period.
.include interpolator_codes.sp

* INTERPOLATOR
Xinterp i_p i_n q_p q_n q1 q0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30
+ oi_p oi_n oq_p oq_n vbn vdd 0 interpolator

* PHASE CONVERTERS
Xp0 oi_p oi_n p0 vdd 0 cml_to_cmos
Xp180 oi_n oi_p p180 vdd 0 cml_to_cmos
Xp90 oq_p oq_n p90 vdd 0 cml_to_cmos
Xp270 oq_n oq_p p270 vdd 0 cml_to_cmos

* MUX PHASE GATES
* The data gates are held static, so the mux only loads the phases.
Xmux vdd vdd vdd vdd 0 0 0 0 p0 p90 p180 p270 mux_p mux_n vdd 0 mux4

* SWEEP
.param sweep_stop=2n
.tran 0.5p {sweep_stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata interpolator_wave.txt v(i_p,i_n) v(i_p) v(oi_p,oi_n) v(oq_p,oq_n) v(xinterp.x_p,xinterp.x_n) v(p0)
.endc

.end
