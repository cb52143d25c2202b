tank and driver even-odd timing

* SUPPLY AND TUNING
* The imbalanced cases take their own vtune, because the extra capacitance pulls the tank
* off frequency and the lane would retune it.
.param vtune=0.3
.param band=0
.param vtune_plus=0.3
.param vtune_minus=0.3
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune + imbalance_n*(vtune_plus - vtune) + imbalance_p*(vtune_minus - vtune)}

* TANK
* Start from a kick across the tank so that every case settles to the same phase.
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vdd 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank
.ic v(ckp)=0.5 v(ckn)=0.15
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}

* AMPLITUDE IMBALANCE
* Extra capacitance on one tank node takes 5 % off its swing. The nodes clip at the rails,
* so the capacitance differs by corner and is set from runs of this deck.
.param imbalance_plus=26f
.param imbalance_minus=26f
.param imbalance_p=0
.param imbalance_n=0
Cimb1 ckp 0 {1a + imbalance_p*imbalance_minus*cscale}
Cimb2 ckn 0 {1a + imbalance_n*imbalance_plus*cscale}

* DATA HELD AT A = 1, B = 0
Va_p a_p_src 0 {vdd}
Va_n a_n_src 0 {vdd-0.3}
Vb_p b_p_src 0 {vdd-0.3}
Vb_n b_n_src 0 {vdd}
Ra_p a_p_src a_p {50*rscale}
Ra_n a_n_src a_n {50*rscale}
Rb_p b_p_src b_p {50*rscale}
Rb_n b_n_src b_n {50*rscale}

* TAP LATCH OUTPUTS, TAP OFF
Vat_p at_p_src 0 {vdd-0.3}
Vat_n at_n_src 0 {vdd}
Vbt_p bt_p_src 0 {vdd}
Vbt_n bt_n_src 0 {vdd-0.3}
Rat_p at_p_src at_p {50*rscale}
Rat_n at_n_src at_n {50*rscale}
Rbt_p bt_p_src bt_p {50*rscale}
Rbt_n bt_n_src bt_n {50*rscale}

* DRIVER AND PADS
Xdriver a_p a_n b_p b_n at_p at_n bt_p bt_n ckp ckn 0 0 0 0 pad_p pad_n vdd 0 driver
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

* CASES
* Each case starts from the netlist and takes its threshold offsets by alter. The stated
* pattern was found by simulating each device group with both signs. The ckp half period
* grows when delvtrand is raised on the ckp tails and the tank's nn2 and np1, lowered on the
* ckn tails, nn1 and np2, and when the ckn node is loaded. The minus case mirrors every sign.
*@ supply_start
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

echo case nominal
reset
tran 0.5p 2.5n 0 0.5p uic
wrdata even_odd_nominal.txt v(ckp) v(ckn) v(pad_p) v(pad_n)
meas tran tank_rise_first when v(ckp)=v(ckn) rise=1 td=1n
meas tran tank_rise_last when v(ckp)=v(ckn) rise=11 td=1n
let tank_freq_ghz = 10/(tank_rise_last - tank_rise_first)/1e9
print tank_freq_ghz
let tank_diff = v(ckp) - v(ckn)
meas tran tank_diff_max max tank_diff from=1n to=2.5n
meas tran tank_diff_min min tank_diff from=1n to=2.5n
let tank_diff_peak_v = (tank_diff_max - tank_diff_min)/2
print tank_diff_peak_v

echo case tails_plus
alterparam imbalance_p=0
alterparam imbalance_n=0
reset
alter @n.xdriver.nca[delvtrand] = 0.015
alter @n.xdriver.nka0[delvtrand] = 0.015
alter @n.xdriver.nka1[delvtrand] = 0.015
alter @n.xdriver.nka2[delvtrand] = 0.015
alter @n.xdriver.nka3[delvtrand] = 0.015
alter @n.xdriver.ncb[delvtrand] = -0.015
alter @n.xdriver.nkb0[delvtrand] = -0.015
alter @n.xdriver.nkb1[delvtrand] = -0.015
alter @n.xdriver.nkb2[delvtrand] = -0.015
alter @n.xdriver.nkb3[delvtrand] = -0.015
tran 0.5p 2.5n 0 0.5p uic
wrdata even_odd_tails_plus.txt v(ckp) v(ckn) v(pad_p) v(pad_n)

echo case tails_minus
alterparam imbalance_p=0
alterparam imbalance_n=0
reset
alter @n.xdriver.nca[delvtrand] = -0.015
alter @n.xdriver.nka0[delvtrand] = -0.015
alter @n.xdriver.nka1[delvtrand] = -0.015
alter @n.xdriver.nka2[delvtrand] = -0.015
alter @n.xdriver.nka3[delvtrand] = -0.015
alter @n.xdriver.ncb[delvtrand] = 0.015
alter @n.xdriver.nkb0[delvtrand] = 0.015
alter @n.xdriver.nkb1[delvtrand] = 0.015
alter @n.xdriver.nkb2[delvtrand] = 0.015
alter @n.xdriver.nkb3[delvtrand] = 0.015
tran 0.5p 2.5n 0 0.5p uic
wrdata even_odd_tails_minus.txt v(ckp) v(ckn) v(pad_p) v(pad_n)

echo case stated_plus
alterparam imbalance_p=0
alterparam imbalance_n=1
reset
alter @n.xdriver.nca[delvtrand] = 0.015
alter @n.xdriver.nka0[delvtrand] = 0.015
alter @n.xdriver.nka1[delvtrand] = 0.015
alter @n.xdriver.nka2[delvtrand] = 0.015
alter @n.xdriver.nka3[delvtrand] = 0.015
alter @n.xdriver.ncb[delvtrand] = -0.015
alter @n.xdriver.nkb0[delvtrand] = -0.015
alter @n.xdriver.nkb1[delvtrand] = -0.015
alter @n.xdriver.nkb2[delvtrand] = -0.015
alter @n.xdriver.nkb3[delvtrand] = -0.015
alter @n.xtank.nn1[delvtrand] = -0.015
alter @n.xtank.nn2[delvtrand] = 0.015
alter @n.xtank.np1[delvtrand] = 0.015
alter @n.xtank.np2[delvtrand] = -0.015
tran 0.5p 2.5n 0 0.5p uic
wrdata even_odd_stated_plus.txt v(ckp) v(ckn) v(pad_p) v(pad_n)

echo case stated_minus
alterparam imbalance_p=1
alterparam imbalance_n=0
reset
alter @n.xdriver.nca[delvtrand] = -0.015
alter @n.xdriver.nka0[delvtrand] = -0.015
alter @n.xdriver.nka1[delvtrand] = -0.015
alter @n.xdriver.nka2[delvtrand] = -0.015
alter @n.xdriver.nka3[delvtrand] = -0.015
alter @n.xdriver.ncb[delvtrand] = 0.015
alter @n.xdriver.nkb0[delvtrand] = 0.015
alter @n.xdriver.nkb1[delvtrand] = 0.015
alter @n.xdriver.nkb2[delvtrand] = 0.015
alter @n.xdriver.nkb3[delvtrand] = 0.015
alter @n.xtank.nn1[delvtrand] = 0.015
alter @n.xtank.nn2[delvtrand] = -0.015
alter @n.xtank.np1[delvtrand] = -0.015
alter @n.xtank.np2[delvtrand] = 0.015
tran 0.5p 2.5n 0 0.5p uic
wrdata even_odd_stated_minus.txt v(ckp) v(ckn) v(pad_p) v(pad_n)

.endc
.end
