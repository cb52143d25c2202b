interpolator code sweep on the tank and divider with the lane's loads

.param vtune=0.12
.param band=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK AND BIAS
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vdd 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank
Xbias vbn vdd 0 bias

* DIVIDER
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd 0 divider

* OTHER TANK LOADS
* The driver, retimers and edge samplers are replaced by their gate load on each tank node, as on
* the divider bench, so that the divider bench's vtune holds here.
Cload_p ckp 0 {50f*cscale}
Cload_n ckn 0 {50f*cscale}

* CLOCK CONVERTERS
* The launch and capture converters load the divider as in the lane. The kit flops behind them
* are left out, because they load only the converter outputs, which do not reach the divider,
* and they would cost half of the sweep's CPU time.
Xck90 q_p q_n ck90 vdd 0 cml_to_cmos
Xck270 q_n q_p ck270 vdd 0 cml_to_cmos
Xcapture_clock_a m_p m_n capture_clock_a vdd 0 cml_to_cmos
Xcapture_clock_b h_n h_p capture_clock_b_n vdd 0 cml_to_cmos

* CODE REGISTERS
* The sweep script writes this file into the run folder. Interpolator A steps through the first
* half of the codes while B steps through the second half.
.include interpolator_codes.sp

* INTERPOLATORS
Xinterp_a i_p i_n q_p q_n qa1 qa0 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30
+ oia_p oia_n oqa_p oqa_n vbn vdd 0 interpolator
Xinterp_b i_p i_n q_p q_n qb1 qb0 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30
+ oib_p oib_n oqb_p oqb_n vbn vdd 0 interpolator

* PHASE CONVERTERS
Xpa0 oia_p oia_n pa0 vdd 0 cml_to_cmos
Xpa180 oia_n oia_p pa180 vdd 0 cml_to_cmos
Xpa90 oqa_p oqa_n pa90 vdd 0 cml_to_cmos
Xpa270 oqa_n oqa_p pa270 vdd 0 cml_to_cmos
Xpb0 oib_p oib_n pb0 vdd 0 cml_to_cmos
Xpb180 oib_n oib_p pb180 vdd 0 cml_to_cmos
Xpb90 oqb_p oqb_n pb90 vdd 0 cml_to_cmos
Xpb270 oqb_n oqb_p pb270 vdd 0 cml_to_cmos

* MUX PHASE GATES
* The data gates are held static, so each mux only loads its phases.
Xmux_a vdd vdd vdd vdd 0 0 0 0 pa0 pa90 pa180 pa270 ma_p ma_n vdd 0 mux4
Xmux_b vdd vdd vdd vdd 0 0 0 0 pb0 pb90 pb180 pb270 mb_p mb_n vdd 0 mux4

* WIRES BETWEEN BLOCKS
Cw_i_p i_p 0 {0.15f*wire_local*cscale}
Cw_i_n i_n 0 {0.15f*wire_local*cscale}
Cw_q_p q_p 0 {0.15f*wire_local*cscale}
Cw_q_n q_n 0 {0.15f*wire_local*cscale}
Cw_h_p h_p 0 {0.15f*wire_local*cscale}
Cw_h_n h_n 0 {0.15f*wire_local*cscale}
Cw_m_p m_p 0 {0.15f*wire_local*cscale}
Cw_m_n m_n 0 {0.15f*wire_local*cscale}
Cw_ck90 ck90 0 {0.15f*wire_local*cscale}
Cw_ck270 ck270 0 {0.15f*wire_local*cscale}
Cw_capture_clock_a capture_clock_a 0 {0.15f*wire_local*cscale}
Cw_capture_clock_b_n capture_clock_b_n 0 {0.15f*wire_local*cscale}
Cw_oia_p oia_p 0 {0.15f*wire_local*cscale}
Cw_oia_n oia_n 0 {0.15f*wire_local*cscale}
Cw_oqa_p oqa_p 0 {0.15f*wire_local*cscale}
Cw_oqa_n oqa_n 0 {0.15f*wire_local*cscale}
Cw_oib_p oib_p 0 {0.15f*wire_local*cscale}
Cw_oib_n oib_n 0 {0.15f*wire_local*cscale}
Cw_oqb_p oqb_p 0 {0.15f*wire_local*cscale}
Cw_oqb_n oqb_n 0 {0.15f*wire_local*cscale}
Cw_pa0 pa0 0 {0.15f*wire_local*cscale}
Cw_pa90 pa90 0 {0.15f*wire_local*cscale}
Cw_pa180 pa180 0 {0.15f*wire_local*cscale}
Cw_pa270 pa270 0 {0.15f*wire_local*cscale}
Cw_pb0 pb0 0 {0.15f*wire_local*cscale}
Cw_pb90 pb90 0 {0.15f*wire_local*cscale}
Cw_pb180 pb180 0 {0.15f*wire_local*cscale}
Cw_pb270 pb270 0 {0.15f*wire_local*cscale}

* START
* As on the divider bench, each divider stage's master starts from a set state and the run skips
* the operating point (uic). vbn starts at its settled level because its decoupling would take
* over a nanosecond to charge.
.ic v(ckp)=0.36 v(ckn)=0.30 v(xdivider.m1_p)=0.60 v(xdivider.m1_n)=0.30 v(xdivider.m2_p)=0.60 v(xdivider.m2_n)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}

* SWEEP
.param sweep_stop=4n
*@ supply_start
.tran 1p {sweep_stop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata interpolator_wave.txt v(ckp,ckn) v(i_p,i_n) v(i_p) v(i_n) v(q_p) v(q_n) v(h_p) v(h_n) v(m_p) v(m_n) v(oia_p) v(oia_n) v(oib_p) v(oib_n) v(xinterp_a.x_p,xinterp_a.x_n) v(pa0) v(pb0)
.endc

.end
