interpolator code sweep with converter input stand-ins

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

* CONVERTER INPUT STAND-INS
* One CML input pair for each of the four converters that the lane hangs on the outputs.
Rsl_a vdd sl_a {2k*rscale}
Rsl_b vdd sl_b {2k*rscale}
Nsi0a sl_a oi_p st0 0 nmos_lvt nfin=4
Nsi0b sl_b oi_n st0 0 nmos_lvt nfin=4
Nsi1a sl_b oi_n st1 0 nmos_lvt nfin=4
Nsi1b sl_a oi_p st1 0 nmos_lvt nfin=4
Nsi2a sl_a oq_p st2 0 nmos_lvt nfin=4
Nsi2b sl_b oq_n st2 0 nmos_lvt nfin=4
Nsi3a sl_b oq_n st3 0 nmos_lvt nfin=4
Nsi3b sl_a oq_p st3 0 nmos_lvt nfin=4
Nst0 st0 vbn 0 0 nmos_lvt nfin=2
Nst1 st1 vbn 0 0 nmos_lvt nfin=2
Nst2 st2 vbn 0 0 nmos_lvt nfin=2
Nst3 st3 vbn 0 0 nmos_lvt nfin=2

* SWEEP
.param sweep_stop=2n
.tran 0.5p {sweep_stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata interpolator_wave.txt v(i_p,i_n) v(i_p) v(oi_p,oi_n) v(oq_p,oq_n) v(xinterp.x_p,xinterp.x_n)
.endc

.end
