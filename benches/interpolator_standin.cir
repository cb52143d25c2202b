interpolator code sweep with converter input stand-ins

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vbn vdd 0 bias

* QUADRATURE SOURCES
* Trapezoids with the edges and source resistance of a CML divider output, Q 125 ps after I.
Vi_p si_p 0 pulse({vdd-0.38} {vdd} 0 80p 80p 170p 500p)
Vi_n si_n 0 pulse({vdd} {vdd-0.38} 0 80p 80p 170p 500p)
Vq_p sq_p 0 pulse({vdd-0.38} {vdd} 125p 80p 80p 170p 500p)
Vq_n sq_n 0 pulse({vdd} {vdd-0.38} 125p 80p 80p 170p 500p)
Ri_p si_p i_p {800*rscale}
Ri_n si_n i_n {800*rscale}
Rq_p sq_p q_p {800*rscale}
Rq_n sq_n q_n {800*rscale}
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
wrdata interpolator_wave.txt v(i_p,i_n) v(oi_p,oi_n) v(oq_p,oq_n) v(xinterp.x_p,xinterp.x_n)
.endc

.end
