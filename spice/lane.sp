.subckt codat_lane vtune band0 band1 ck90 st0 st1 st2 st3 st4 st5 st6 st7
+ qa1 qa0 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30
+ qb1 qb0 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30
+ tap3 tap2 tap1 tap0 pad_p pad_n vote_a vote_b vdd vss

* TANK, ITS REGULATOR AND BIAS
Xsupply vtank vbn vdd vss tank_supply
Xtank ckp ckn vtune band0 band1 vtank vss tank
Xbias vbn vdd vss bias

* DIVIDER
Xdiv ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd vss divider

* LAUNCH CLOCKS
Xck90 q_p q_n ck90 vdd vss cml_to_cmos
Xck270 q_n q_p ck270 vdd vss cml_to_cmos

* LAUNCH FLOPS
* Streams 0, 1, 4 and 5 launch on 270 degrees and 2, 3, 6 and 7 on 90, so that each stream
* changes while its own mux window is closed.
Xlaunch0 vss vdd ck270 st0 dn0 DFFHQNx1_ASAP7_75t_R
Xlaunch1 vss vdd ck270 st1 dn1 DFFHQNx1_ASAP7_75t_R
Xlaunch2 vss vdd ck90 st2 dn2 DFFHQNx1_ASAP7_75t_R
Xlaunch3 vss vdd ck90 st3 dn3 DFFHQNx1_ASAP7_75t_R
Xlaunch4 vss vdd ck270 st4 dn4 DFFHQNx1_ASAP7_75t_R
Xlaunch5 vss vdd ck270 st5 dn5 DFFHQNx1_ASAP7_75t_R
Xlaunch6 vss vdd ck90 st6 dn6 DFFHQNx1_ASAP7_75t_R
Xlaunch7 vss vdd ck90 st7 dn7 DFFHQNx1_ASAP7_75t_R
Xtrue0 vss vdd dn0 dp0 INVx1_ASAP7_75t_R
Xtrue1 vss vdd dn1 dp1 INVx1_ASAP7_75t_R
Xtrue2 vss vdd dn2 dp2 INVx1_ASAP7_75t_R
Xtrue3 vss vdd dn3 dp3 INVx1_ASAP7_75t_R
Xtrue4 vss vdd dn4 dp4 INVx1_ASAP7_75t_R
Xtrue5 vss vdd dn5 dp5 INVx1_ASAP7_75t_R
Xtrue6 vss vdd dn6 dp6 INVx1_ASAP7_75t_R
Xtrue7 vss vdd dn7 dp7 INVx1_ASAP7_75t_R

* INTERPOLATORS
Xinterp_a i_p i_n q_p q_n qa1 qa0 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 oia_p oia_n oqa_p oqa_n vbn vdd vss interpolator
Xinterp_b i_p i_n q_p q_n qb1 qb0 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 oib_p oib_n oqb_p oqb_n vbn vdd vss interpolator

* PHASE CONVERTERS
Xpa0 oia_p oia_n pa0 vdd vss cml_to_cmos
Xpa180 oia_n oia_p pa180 vdd vss cml_to_cmos
Xpa90 oqa_p oqa_n pa90 vdd vss cml_to_cmos
Xpa270 oqa_n oqa_p pa270 vdd vss cml_to_cmos
Xpb0 oib_p oib_n pb0 vdd vss cml_to_cmos
Xpb180 oib_n oib_p pb180 vdd vss cml_to_cmos
Xpb90 oqb_p oqb_n pb90 vdd vss cml_to_cmos
Xpb270 oqb_n oqb_p pb270 vdd vss cml_to_cmos

* MUXES
Xmux_a dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 pa0 pa90 pa180 pa270 ma_p ma_n vdd vss mux4
Xmux_b dp4 dp5 dp6 dp7 dn4 dn5 dn6 dn7 pb0 pb90 pb180 pb270 mb_p mb_n vdd vss mux4

* RETIMERS AND TAP LATCHES
* Retimer A is transparent while ckn is high and holds a(k) while the driver selects A. Each tap
* latch holds its stream's previous bit through the other stream's half period.
Xretime_a ma_p ma_n ckn ckp ra_p ra_n vbn vdd vss retimer
Xretime_b mb_p mb_n ckp ckn rb_p rb_n vbn vdd vss retimer
Xtap_a ra_p ra_n ckp ckn ta_p ta_n vbn vdd vss retimer
Xtap_b rb_p rb_n ckn ckp tb_p tb_n vbn vdd vss retimer

* DRIVER
Xdriver ra_p ra_n rb_p rb_n tb_p tb_n ta_p ta_n ckp ckn tap3 tap2 tap1 tap0 pad_p pad_n vdd vss driver

* EDGE SAMPLERS
Xedge_a ma_p ma_n ckn edge_a vdd vss edge_sampler
Xedge_b mb_p mb_n ckp edge_b vdd vss edge_sampler

* CAPTURE CLOCKS
* Sampler A decides on the ckn rise and is captured on the master m1, a quarter tank period
* later, through the divider's buffer. Sampler B decides on the ckp rise and is captured on the
* slave h, which has no buffer, so B's converter takes h inverted and an inverter follows it.
* That moves B's edge about 10 ps later, to the middle of B's window as A's is in its own.
Xcapture_clock_a m_p m_n capture_clock_a vdd vss cml_to_cmos
Xcapture_clock_b h_n h_p capture_clock_b_n vdd vss cml_to_cmos
Xcapture_delay_b vss vdd capture_clock_b_n capture_clock_b INVx1_ASAP7_75t_R

* CAPTURE AND HAND-OVER FLOPS
* Each capture flop holds its sample inverted for a 4 GHz cycle, and the hand-over flop on the
* logic's clock inverts it back.
Xcapture_a vss vdd capture_clock_a edge_a captured_a_n DFFHQNx1_ASAP7_75t_R
Xcapture_b vss vdd capture_clock_b edge_b captured_b_n DFFHQNx1_ASAP7_75t_R
Xhand_a vss vdd ck90 captured_a_n vote_a DFFHQNx1_ASAP7_75t_R
Xhand_b vss vdd ck90 captured_b_n vote_b DFFHQNx1_ASAP7_75t_R

* WIRES BETWEEN BLOCKS
Cw_i_p i_p vss {0.15f*wire_local*cscale}
Cw_i_n i_n vss {0.15f*wire_local*cscale}
Cw_q_p q_p vss {0.15f*wire_local*cscale}
Cw_q_n q_n vss {0.15f*wire_local*cscale}
Cw_h_p h_p vss {0.15f*wire_local*cscale}
Cw_h_n h_n vss {0.15f*wire_local*cscale}
Cw_m_p m_p vss {0.15f*wire_local*cscale}
Cw_m_n m_n vss {0.15f*wire_local*cscale}
Cw_ck90 ck90 vss {0.15f*wire_local*cscale}
Cw_ck270 ck270 vss {0.15f*wire_local*cscale}
Cw_dn0 dn0 vss {0.15f*wire_local*cscale}
Cw_dn1 dn1 vss {0.15f*wire_local*cscale}
Cw_dn2 dn2 vss {0.15f*wire_local*cscale}
Cw_dn3 dn3 vss {0.15f*wire_local*cscale}
Cw_dn4 dn4 vss {0.15f*wire_local*cscale}
Cw_dn5 dn5 vss {0.15f*wire_local*cscale}
Cw_dn6 dn6 vss {0.15f*wire_local*cscale}
Cw_dn7 dn7 vss {0.15f*wire_local*cscale}
Cw_dp0 dp0 vss {0.15f*wire_local*cscale}
Cw_dp1 dp1 vss {0.15f*wire_local*cscale}
Cw_dp2 dp2 vss {0.15f*wire_local*cscale}
Cw_dp3 dp3 vss {0.15f*wire_local*cscale}
Cw_dp4 dp4 vss {0.15f*wire_local*cscale}
Cw_dp5 dp5 vss {0.15f*wire_local*cscale}
Cw_dp6 dp6 vss {0.15f*wire_local*cscale}
Cw_dp7 dp7 vss {0.15f*wire_local*cscale}
Cw_oia_p oia_p vss {0.15f*wire_local*cscale}
Cw_oia_n oia_n vss {0.15f*wire_local*cscale}
Cw_oqa_p oqa_p vss {0.15f*wire_local*cscale}
Cw_oqa_n oqa_n vss {0.15f*wire_local*cscale}
Cw_oib_p oib_p vss {0.15f*wire_local*cscale}
Cw_oib_n oib_n vss {0.15f*wire_local*cscale}
Cw_oqb_p oqb_p vss {0.15f*wire_local*cscale}
Cw_oqb_n oqb_n vss {0.15f*wire_local*cscale}
Cw_pa0 pa0 vss {0.15f*wire_local*cscale}
Cw_pa90 pa90 vss {0.15f*wire_local*cscale}
Cw_pa180 pa180 vss {0.15f*wire_local*cscale}
Cw_pa270 pa270 vss {0.15f*wire_local*cscale}
Cw_pb0 pb0 vss {0.15f*wire_local*cscale}
Cw_pb90 pb90 vss {0.15f*wire_local*cscale}
Cw_pb180 pb180 vss {0.15f*wire_local*cscale}
Cw_pb270 pb270 vss {0.15f*wire_local*cscale}
Cw_ma_p ma_p vss {0.15f*wire_local*cscale}
Cw_ma_n ma_n vss {0.15f*wire_local*cscale}
Cw_mb_p mb_p vss {0.15f*wire_local*cscale}
Cw_mb_n mb_n vss {0.15f*wire_local*cscale}
Cw_ra_p ra_p vss {0.15f*wire_local*cscale}
Cw_ra_n ra_n vss {0.15f*wire_local*cscale}
Cw_rb_p rb_p vss {0.15f*wire_local*cscale}
Cw_rb_n rb_n vss {0.15f*wire_local*cscale}
Cw_ta_p ta_p vss {0.15f*wire_local*cscale}
Cw_ta_n ta_n vss {0.15f*wire_local*cscale}
Cw_tb_p tb_p vss {0.15f*wire_local*cscale}
Cw_tb_n tb_n vss {0.15f*wire_local*cscale}
Cw_vbn vbn vss {0.15f*wire_local*cscale}
Cw_edge_a edge_a vss {0.15f*wire_local*cscale}
Cw_edge_b edge_b vss {0.15f*wire_local*cscale}
Cw_capture_clock_a capture_clock_a vss {0.15f*wire_local*cscale}
Cw_capture_clock_b capture_clock_b vss {0.15f*wire_local*cscale}
Cw_capture_clock_b_n capture_clock_b_n vss {0.15f*wire_local*cscale}
Cw_captured_a_n captured_a_n vss {0.15f*wire_local*cscale}
Cw_captured_b_n captured_b_n vss {0.15f*wire_local*cscale}
Cw_vote_a vote_a vss {0.15f*wire_local*cscale}
Cw_vote_b vote_b vss {0.15f*wire_local*cscale}
.ends
