mux4 eye and swing at the retimer input

* SUPPLIES
Vdd vdd 0 {vdd}
Vmux vddm 0 {vdd}

* PHASES
* Near-sinusoidal 2 GHz quadrature CML at the interpolator's high level (drive_high) and
* single-ended swing (drive_swing), which the bench script takes from the interpolator sweep at the
* same corner, through the 400 ohm of a CML load into the phase converters. The rising crossing
* of i falls at every 500 ps from zero.
Vip ip_s 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2G 0 0 0)
Vin in_s 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2G 0 0 180)
Vqp qp_s 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2G 0 0 -90)
Vqn qn_s 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2G 0 0 90)
Rip ip_s i_p 400
Rin in_s i_n 400
Rqp qp_s q_p 400
Rqn qn_s q_n 400
Xconv0 i_p i_n p0 vdd 0 cml_to_cmos
Xconv180 i_n i_p p180 vdd 0 cml_to_cmos
Xconv90 q_p q_n p90 vdd 0 cml_to_cmos
Xconv270 q_n q_p p270 vdd 0 cml_to_cmos

* PATTERN
* PRBS7 from state 0x2B split over the four streams, serial bit 4j + i in window i of cycle j.
Vpat0 pat0 0 pwl(0 0 615p 0 635p {vdd} 1615p {vdd} 1635p 0 4615p 0 4635p {vdd} 5115p {vdd}
+ 5135p 0)
Vpat1 pat1 0 pwl(0 0 615p 0 635p {vdd} 1115p {vdd} 1135p 0 2615p 0 2635p {vdd} 3115p {vdd}
+ 3135p 0 3615p 0 3635p {vdd} 4615p {vdd} 4635p 0 5615p 0 5635p {vdd} 7115p {vdd} 7135p 0)
Vpat2 pat2 0 pwl(0 0 865p 0 885p {vdd} 1365p {vdd} 1385p 0 2865p 0 2885p {vdd} 3365p {vdd}
+ 3385p 0 4365p 0 4385p {vdd} 4865p {vdd} 4885p 0 5865p 0 5885p {vdd} 6865p {vdd} 6885p 0
+ 7365p 0 7385p {vdd})
Vpat3 pat3 0 pwl(0 0 865p 0 885p {vdd} 1365p {vdd} 1385p 0 1865p 0 1885p {vdd} 2365p {vdd}
+ 2385p 0 3365p 0 3385p {vdd} 3865p {vdd} 3885p 0 4365p 0 4385p {vdd} 5865p {vdd} 5885p 0
+ 6365p 0 6385p {vdd})
Rpat0 pat0 dpat0 1k
Rpat1 pat1 dpat1 1k
Rpat2 pat2 dpat2 1k
Rpat3 pat3 dpat3 1k

* LAUNCH FLOPS
Xlaunch0 0 vdd p270 dpat0 dn0 DFFHQNx1_ASAP7_75t_R
Xlaunch1 0 vdd p270 dpat1 dn1 DFFHQNx1_ASAP7_75t_R
Xlaunch2 0 vdd p90 dpat2 dn2 DFFHQNx1_ASAP7_75t_R
Xlaunch3 0 vdd p90 dpat3 dn3 DFFHQNx1_ASAP7_75t_R
Xtrue0 0 vdd dn0 dp0 INVx1_ASAP7_75t_R
Xtrue1 0 vdd dn1 dp1 INVx1_ASAP7_75t_R
Xtrue2 0 vdd dn2 dp2 INVx1_ASAP7_75t_R
Xtrue3 0 vdd dn3 dp3 INVx1_ASAP7_75t_R

* MUX
Xmux dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 p0 p90 p180 p270 m_p m_n vddm 0 mux4

* TANK STAND-IN
* Rail-to-rail 8 GHz sinusoids through 100 ohm. The mux bench only needs the retimer and sampler
* as loads, so the clock is not locked to the phases.
Vckp ckp_s 0 sin({vdd/2} {vdd/2} 8G 0 0 90)
Vckn ckn_s 0 sin({vdd/2} {vdd/2} 8G 0 0 270)
Rckp ckp_s ckp 100
Rckn ckn_s ckn 100

* LOADS
Xbias vbn vdd 0 bias
Xretime m_p m_n ckn ckp r_p r_n vbn vdd 0 retimer
Xtap r_p r_n ckp ckn t_p t_n vbn vdd 0 retimer
Xedge m_p m_n ckn edge vdd 0 edge_sampler

* WIRES
Cw1 m_p 0 {0.15f*wire_local*cscale}
Cw2 m_n 0 {0.15f*wire_local*cscale}
Cw3 r_p 0 {0.15f*wire_local*cscale}
Cw4 r_n 0 {0.15f*wire_local*cscale}
Cw5 t_p 0 {0.15f*wire_local*cscale}
Cw6 t_n 0 {0.15f*wire_local*cscale}
Cw7 edge 0 {0.15f*wire_local*cscale}

* RUN
* The run starts from zero without an operating point, because ngspice finds none for a kit
* flop whose clock is low, and p90 and p270 cannot both start high. The bias starts at its own
* operating point, because its mirror capacitor goes to vdd and a start from zero leaves vbn low
* for nanoseconds. The regulator's lines find no nodes here and ngspice ignores them.
*@ supply_start
.tran 0.5p 7.5n 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
meas tran mux_current_a avg i(vmux) from=2.5n to=7.5n
let mux_current_ma = -1000*mux_current_a
print mux_current_ma
wrdata mux4.dat v(vdd) v(p0) v(m_p) v(m_n)
.endc
.end
