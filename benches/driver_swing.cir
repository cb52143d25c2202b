driver pad swing on the tank, 11110000

* SUPPLY AND TUNING
.param vtune=0.3
.param band=0
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vdd 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank
.ic v(ckp)=0.5 v(ckn)=0.15
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}

* DATA TIMING
* period is the tank's own period and phase a rising crossing of ckp - ckn after settling,
* both measured in earlier runs of the same tank. Stream A changes mid-way through B's half
* period and B mid-way through A's, as the retimers do.
.param period=125p
.param phase=1n
.param edge=17p
.param data_span={4*period}
.param a_delay={phase - period/4 - edge/2 - data_span*floor((phase - period/4 - edge/2)/data_span)}
.param b_delay={a_delay + period/2}

* DATA LEVELS
* The lane's retimers and tap latches drive the data pairs. The bench script sets their high
* level and single-ended swing from the chain deck's retimer at the same corner: the lane's
* retimer swings 0.35 to 0.44 V across the corners, not the 0.3 V that these decks once used.
.param data_high={vdd}
.param data_swing=0.3

* STREAM DATA, 1100 ON EACH STREAM
Va_p a_p_src 0 pulse({data_high-data_swing} {data_high} {a_delay} {edge} {edge} {2*period-edge} {data_span})
Va_n a_n_src 0 pulse({data_high} {data_high-data_swing} {a_delay} {edge} {edge} {2*period-edge} {data_span})
Vb_p b_p_src 0 pulse({data_high-data_swing} {data_high} {b_delay} {edge} {edge} {2*period-edge} {data_span})
Vb_n b_n_src 0 pulse({data_high} {data_high-data_swing} {b_delay} {edge} {edge} {2*period-edge} {data_span})
Ra_p a_p_src a_p {50*rscale}
Ra_n a_n_src a_n {50*rscale}
Rb_p b_p_src b_p {50*rscale}
Rb_n b_n_src b_n {50*rscale}

* TAP LATCH OUTPUTS
* at carries b one half period late and bt carries a one half period late.
Vat_p at_p_src 0 pulse({data_high-data_swing} {data_high} {b_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vat_n at_n_src 0 pulse({data_high} {data_high-data_swing} {b_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vbt_p bt_p_src 0 pulse({data_high-data_swing} {data_high} {a_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vbt_n bt_n_src 0 pulse({data_high} {data_high-data_swing} {a_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Rat_p at_p_src at_p {50*rscale}
Rat_n at_n_src at_n {50*rscale}
Rbt_p bt_p_src bt_p {50*rscale}
Rbt_n bt_n_src bt_n {50*rscale}

* TAP CODE
.param tap_code=0
Vtap3 tap3 0 {vdd*(floor(tap_code/8) - 2*floor(tap_code/16))}
Vtap2 tap2 0 {vdd*(floor(tap_code/4) - 2*floor(tap_code/8))}
Vtap1 tap1 0 {vdd*(floor(tap_code/2) - 2*floor(tap_code/4))}
Vtap0 tap0 0 {vdd*(tap_code - 2*floor(tap_code/2))}

* DRIVER AND PADS
Xdriver a_p a_n b_p b_n at_p at_n bt_p bt_n ckp ckn tap3 tap2 tap1 tap0 pad_p pad_n vdd 0 driver
Cpad1 pad_p 0 {150f*cscale}
Cpad2 pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* LANE LOADS ON THE TANK
* The tank carries the lane's own clock loads, because the varactor's operating point sets how
* fast the tank crosses zero. The latches and samplers hold static data and drive nothing, since
* the driver takes its data from the sources above. The capture converters and flops behind the
* divider are left out: they moved the tank by under 0.01 % and doubled the run time.
Xbias vbn vdd 0 bias
Vload_high load_high 0 {vdd}
Vload_low load_low 0 {vdd-0.3}
Rla_p load_high la_p {400*rscale}
Rla_n load_low la_n {400*rscale}
Rlb_p load_high lb_p {400*rscale}
Rlb_n load_low lb_n {400*rscale}
Xretime_a la_p la_n ckn ckp ra_p ra_n vbn vdd 0 retimer
Xretime_b lb_p lb_n ckp ckn rb_p rb_n vbn vdd 0 retimer
Xtap_a ra_p ra_n ckp ckn ta_p ta_n vbn vdd 0 retimer
Xtap_b rb_p rb_n ckn ckp tb_p tb_n vbn vdd 0 retimer
Xedge_a la_p la_n ckn edge_a vdd 0 edge_sampler
Xedge_b lb_p lb_n ckp edge_b vdd 0 edge_sampler
Xedge_a_load 0 vdd edge_a edge_a_bar INVx1_ASAP7_75t_R
Xedge_b_load 0 vdd edge_b edge_b_bar INVx1_ASAP7_75t_R
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd 0 divider

* RUN
.save v(ckp) v(ckn) v(pad_p) v(pad_n) @n.xdriver.nca[ids] @n.xdriver.ncb[ids]
*@ supply_start
.tran 0.5p 2.5n 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata driver_swing.txt v(ckp) v(ckn) v(pad_p) v(pad_n) @n.xdriver.nca[ids] @n.xdriver.ncb[ids]
let pad_diff = v(pad_p) - v(pad_n)
meas tran pad_diff_pp pp pad_diff from=1n to=2.5n
meas tran tail_a_max max @n.xdriver.nca[ids] from=1n to=2.5n
.endc

.end
