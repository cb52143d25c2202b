retimer output levels on the loaded tank, driven at the mux's levels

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
* period and phase are the driver step's tank period and a rising crossing of ckp - ckn. Mux A's
* output changes on the ckn rise, where training puts edge sampler A, as in the lane.
.param period=125p
.param phase=1n
.param edge=20p
.param data_span={8*period}
.param a_delay={phase + period/2 - edge/2 - data_span*floor((phase + period/2 - edge/2)/data_span)}

* MUX LEVELS
* A mux4 with window 0 held open and a one on its data input sits at the mux's own high and low
* levels at the corner. The data source takes them from it and drives retimer A through the mux's
* load resistance, so the retimer sees the mux's swing and source impedance.
Xmux_level vdd 0 0 0 0 0 0 0 vdd 0 0 vdd mux_high mux_low vdd 0 mux4
Vbit bit 0 pulse(0 1 {a_delay} {edge} {edge} {4*period-edge} {data_span})
Bdp dp_src 0 V = v(mux_low) + (v(mux_high) - v(mux_low))*v(bit)
Bdn dn_src 0 V = v(mux_high) - (v(mux_high) - v(mux_low))*v(bit)
Rdp dp_src d_p {400*rscale}
Rdn dn_src d_n {400*rscale}

* RETIMER A, ITS TAP LATCH AND EDGE SAMPLER
Xbias vbn vdd 0 bias
Xretime_a d_p d_n ckn ckp ra_p ra_n vbn vdd 0 retimer
Xtap_a ra_p ra_n ckp ckn ta_p ta_n vbn vdd 0 retimer
Xedge_a d_p d_n ckn edge_a vdd 0 edge_sampler
Xedge_a_load 0 vdd edge_a edge_a_bar INVx1_ASAP7_75t_R

* STREAM B AT STATIC LEVELS
Vload_high load_high 0 {vdd}
Vload_low load_low 0 {vdd-0.3}
Rlb_p load_high lb_p {400*rscale}
Rlb_n load_low lb_n {400*rscale}
Xretime_b lb_p lb_n ckp ckn rb_p rb_n vbn vdd 0 retimer
Xtap_b rb_p rb_n ckn ckp tb_p tb_n vbn vdd 0 retimer
Xedge_b lb_p lb_n ckp edge_b vdd 0 edge_sampler
Xedge_b_load 0 vdd edge_b edge_b_bar INVx1_ASAP7_75t_R

* DRIVER AND PADS
* The retimers and tap latches drive the driver as in the lane, tap off.
Xdriver ra_p ra_n rb_p rb_n tb_p tb_n ta_p ta_n ckp ckn 0 0 0 0 pad_p pad_n vdd 0 driver
Cpad1 pad_p 0 {150f*cscale}
Cpad2 pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* DIVIDER
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd 0 divider

* WIRES
Cw1 d_p 0 {0.15f*wire_local*cscale}
Cw2 d_n 0 {0.15f*wire_local*cscale}
Cw3 ra_p 0 {0.15f*wire_local*cscale}
Cw4 ra_n 0 {0.15f*wire_local*cscale}
Cw5 ta_p 0 {0.15f*wire_local*cscale}
Cw6 ta_n 0 {0.15f*wire_local*cscale}

* RUN
.save v(ckp) v(ckn) v(d_p) v(d_n) v(ra_p) v(ra_n) v(mux_high) v(mux_low)
*@ supply_start
.tran 0.5p 4n 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata retimer_levels.txt v(ckp) v(ckn) v(d_p) v(d_n) v(ra_p) v(ra_n)
let mux_swing = v(mux_high) - v(mux_low)
meas tran mux_swing_v avg mux_swing from=2n to=4n
.endc

.end
