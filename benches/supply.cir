tank on its regulator with its clock loads, on one supply that may carry ripple

.param vtune=0
.param band=0
.param supply_offset=0
.param tstop=6n

* SUPPLY
* The bench writes supply_ripple.inc into the run's folder: a seeded PWL source from vdd_source
* to vdd, or a zero source for a quiet supply.
Vdd vdd_source 0 {vdd+supply_offset}
.include supply_ripple.inc
Vtune vtune 0 {vtune}

* TANK
* The regulator, the tank and every load share vdd, as in the lane.
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Vsupply_in vdd supply_in 0
Xsupply vtank vbn supply_in 0 tank_supply
Vtank_in vtank tank_top 0
Xtank ckp ckn vtune band0 band1 tank_top 0 tank

* BIAS
Xbias vbn vdd 0 bias

* STATIC STREAM DATA
Vdata_high data_high 0 {vdd}
Vdata_low data_low 0 {vdd-0.3}
Rda_p data_high da_p {400*rscale}
Rda_n data_low da_n {400*rscale}
Rdb_p data_high db_p {400*rscale}
Rdb_n data_low db_n {400*rscale}

* RETIMERS AND TAP LATCHES
Xretime_a da_p da_n ckn ckp a_p a_n vbn vdd 0 retimer
Xretime_b db_p db_n ckp ckn b_p b_n vbn vdd 0 retimer
Xtap_a a_p a_n ckp ckn bt_p bt_n vbn vdd 0 retimer
Xtap_b b_p b_n ckn ckp at_p at_n vbn vdd 0 retimer

* DRIVER AT FULL TAP
Xdriver a_p a_n b_p b_n at_p at_n bt_p bt_n ckp ckn vdd vdd vdd vdd pad_p pad_n vdd 0 driver
Cpad_p pad_p 0 {150f*cscale}
Cpad_n pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* DIVIDER
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd 0 divider

* CAPTURE CLOCK LOADS
Xcapture_clock_a m_p m_n capture_clock_a vdd 0 cml_to_cmos
Xcapture_clock_b h_n h_p capture_clock_b_n vdd 0 cml_to_cmos
Xcapture_delay_b 0 vdd capture_clock_b_n capture_clock_b INVx1_ASAP7_75t_R
Xcapture_a 0 vdd capture_clock_a captured_a captured_a DFFHQNx1_ASAP7_75t_R
Xcapture_b 0 vdd capture_clock_b captured_b captured_b DFFHQNx1_ASAP7_75t_R
Cw_m_p m_p 0 {0.15f*wire_local*cscale}
Cw_m_n m_n 0 {0.15f*wire_local*cscale}
Cw_capture_clock_a capture_clock_a 0 {0.15f*wire_local*cscale}
Cw_capture_clock_b capture_clock_b 0 {0.15f*wire_local*cscale}
Cw_capture_clock_b_n capture_clock_b_n 0 {0.15f*wire_local*cscale}
Cw_captured_a captured_a 0 {0.15f*wire_local*cscale}
Cw_captured_b captured_b 0 {0.15f*wire_local*cscale}

* EDGE SAMPLERS
Xedge_a da_p da_n ckn edge_a vdd 0 edge_sampler
Xedge_b db_p db_n ckp edge_b vdd 0 edge_sampler
Xedge_a_load 0 vdd edge_a edge_a_bar INVx1_ASAP7_75t_R
Xedge_b_load 0 vdd edge_b edge_b_bar INVx1_ASAP7_75t_R

* START AND RUN
* The regulator and the bias reference start at their operating point for the run's own
* supply_offset, so that each level is settled from the first picosecond.
.ic v(ckp)=0.36 v(ckn)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}
*@ supply_start
.save v(ckp) v(ckn) v(vdd) v(vtank) i(Vsupply_in) i(Vtank_in)
.tran 1p {tstop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
linearize v(ckp) v(ckn) v(vdd) v(vtank) vsupply_in#branch vtank_in#branch
wrdata supply_wave.txt v(ckp) v(ckn) v(vdd) v(vtank) vsupply_in#branch vtank_in#branch
.endc

.end
