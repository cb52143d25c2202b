tank frequency with the divider and stand-in clock loads

.param vtune=0.35
.param band=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK, BIAS AND DIVIDER
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vdd 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank
Xbias vbn vdd 0 bias
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd 0 divider

* CAPTURE CLOCK LOADS
* As in the lane, the master buffer and the slave each drive a converter (the slave's with an
* inverter behind it) into one capture flop, which toggles through its own QN.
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

* OTHER TANK LOADS
* The driver, retimers and edge samplers are replaced by their gate load on each tank node.
Cload_p ckp 0 {50f*cscale}
Cload_n ckn 0 {50f*cscale}

* START
.ic v(ckp)=0.36 v(ckn)=0.30 v(xdivider.m1_p)=0.60 v(xdivider.m1_n)=0.30 v(xdivider.m2_p)=0.60 v(xdivider.m2_n)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}
*@ supply_start
.tran 1p 2.4n 0 1p

.control
run
meas tran tank_first when v(ckp)=v(ckn) rise=1 td=1n
meas tran tank_last when v(ckp)=v(ckn) rise=7 td=1n
let frequency = 6 / (tank_last - tank_first) / 1e9
echo "tank_frequency_ghz = $&frequency"
.endc

.end
