divider clocked by the tank with its interpolator and launch loads

.param vtune=0.35
.param band=0

* SUPPLIES
* Each measured block has its own supply source so that its current is read alone.
Vddtank vddtank 0 {vdd}
Vdddiv vdddiv 0 {vdd}
Vddbias vddbias 0 {vdd}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK AND BIAS
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vddtank 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank
Xbias vbn vddbias 0 bias

* DIVIDER
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdddiv 0 divider

* OTHER TANK LOADS
* The driver, retimers and edge samplers are replaced by their gate load on each tank node.
Cload_p ckp 0 {50f*cscale}
Cload_n ckn 0 {50f*cscale}

* INTERPOLATORS AT A MID-QUADRANT CODE
Xinterp_a i_p i_n q_p q_n 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ oia_p oia_n oqa_p oqa_n vbn vdd 0 interpolator
Xinterp_b i_p i_n q_p q_n 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ oib_p oib_n oqb_p oqb_n vbn vdd 0 interpolator

* LAUNCH CLOCKS AND FLOPS
* Each flop toggles through its own QN, so the clock pins see their real switching load.
Xck90 q_p q_n ck90 vdd 0 cml_to_cmos
Xck270 q_n q_p ck270 vdd 0 cml_to_cmos
Xlaunch0 0 vdd ck270 dn0 dn0 DFFHQNx1_ASAP7_75t_R
Xlaunch1 0 vdd ck270 dn1 dn1 DFFHQNx1_ASAP7_75t_R
Xlaunch2 0 vdd ck90 dn2 dn2 DFFHQNx1_ASAP7_75t_R
Xlaunch3 0 vdd ck90 dn3 dn3 DFFHQNx1_ASAP7_75t_R
Xlaunch4 0 vdd ck270 dn4 dn4 DFFHQNx1_ASAP7_75t_R
Xlaunch5 0 vdd ck270 dn5 dn5 DFFHQNx1_ASAP7_75t_R
Xlaunch6 0 vdd ck90 dn6 dn6 DFFHQNx1_ASAP7_75t_R
Xlaunch7 0 vdd ck90 dn7 dn7 DFFHQNx1_ASAP7_75t_R

* CAPTURE CLOCK LOADS
* As in the lane, the master buffer and the slave each drive a converter (the slave's with an
* inverter behind it) into one capture flop, which toggles through its own QN.
Xcapture_clock_a m_p m_n capture_clock_a vdd 0 cml_to_cmos
Xcapture_clock_b h_n h_p capture_clock_b_n vdd 0 cml_to_cmos
Xcapture_delay_b 0 vdd capture_clock_b_n capture_clock_b INVx1_ASAP7_75t_R
Xcapture_a 0 vdd capture_clock_a captured_a captured_a DFFHQNx1_ASAP7_75t_R
Xcapture_b 0 vdd capture_clock_b captured_b captured_b DFFHQNx1_ASAP7_75t_R

* WIRES BETWEEN BLOCKS
Cw_i_p i_p 0 {0.15f*wire_local*cscale}
Cw_i_n i_n 0 {0.15f*wire_local*cscale}
Cw_q_p q_p 0 {0.15f*wire_local*cscale}
Cw_q_n q_n 0 {0.15f*wire_local*cscale}
Cw_h_p h_p 0 {0.15f*wire_local*cscale}
Cw_h_n h_n 0 {0.15f*wire_local*cscale}
Cw_ck90 ck90 0 {0.15f*wire_local*cscale}
Cw_ck270 ck270 0 {0.15f*wire_local*cscale}
Cw_m_p m_p 0 {0.15f*wire_local*cscale}
Cw_m_n m_n 0 {0.15f*wire_local*cscale}
Cw_capture_clock_a capture_clock_a 0 {0.15f*wire_local*cscale}
Cw_capture_clock_b capture_clock_b 0 {0.15f*wire_local*cscale}
Cw_capture_clock_b_n capture_clock_b_n 0 {0.15f*wire_local*cscale}
Cw_captured_a captured_a 0 {0.15f*wire_local*cscale}
Cw_captured_b captured_b 0 {0.15f*wire_local*cscale}

* START
* The divider is exactly symmetric and a simulation has no noise, so each stage's master starts
* from a set state. The run skips the operating point (uic) because the launch flops' operating point
* does not converge at the fast corner. Nodes without an initial condition start at 0 V and settle
* well before the measuring window, except vbn, whose decoupling capacitor would take over a
* nanosecond to charge.
.ic v(ckp)=0.36 v(ckn)=0.30 v(xdivider.m1_p)=0.60 v(xdivider.m1_n)=0.30 v(xdivider.m2_p)=0.60 v(xdivider.m2_n)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}
*@ supply_start
.tran 1p 2.5n 0 1p uic

.control
run

* WINDOW
let start = 1.5n
let stop = 2.5n

* FREQUENCY
meas tran tank_first when v(ckp)=v(ckn) rise=1 td=$&start
meas tran tank_last when v(ckp)=v(ckn) rise=7 td=$&start
let tank_frequency_ghz = 6 / (tank_last - tank_first) / 1e9
meas tran i_first when v(i_p)=v(i_n) rise=1 td=$&start
meas tran i_next when v(i_p)=v(i_n) rise=2 td=$&start
let divider_frequency_ghz = 1 / (i_next - i_first) / 1e9

* SWING
meas tran pp_i_p pp v(i_p) from=$&start to=$&stop
meas tran pp_i_n pp v(i_n) from=$&start to=$&stop
meas tran pp_q_p pp v(q_p) from=$&start to=$&stop
meas tran pp_q_n pp v(q_n) from=$&start to=$&stop
meas tran pp_h_p pp v(h_p) from=$&start to=$&stop
meas tran pp_h_n pp v(h_n) from=$&start to=$&stop
meas tran pp_m_p pp v(m_p) from=$&start to=$&stop
meas tran pp_m_n pp v(m_n) from=$&start to=$&stop
compose swings values $&pp_i_p $&pp_i_n $&pp_q_p $&pp_q_n $&pp_h_p $&pp_h_n $&pp_m_p $&pp_m_n
let divider_swing = vecmin(swings)
meas tran high_i_p max v(i_p) from=$&start to=$&stop
meas tran high_q_p max v(q_p) from=$&start to=$&stop
compose highs values $&high_i_p $&high_q_p
let divider_high = vecmin(highs)

* RISE TIME
* Each 20 to 80 % rise is taken after a falling differential crossing of its own pair, so the
* 20 % crossing always precedes the 80 % one.
meas tran i_fall when v(i_p)=v(i_n) fall=1 td=$&start
meas tran q_fall when v(q_p)=v(q_n) fall=1 td=$&start
meas tran i_rise when v(i_p)=v(i_n) rise=1 td=$&start
meas tran q_rise when v(q_p)=v(q_n) rise=1 td=$&start
foreach node i_p q_p i_n q_n
  meas tran top max v($node) from=$&start to=$&stop
  meas tran bottom min v($node) from=$&start to=$&stop
  let low_level = bottom + 0.2 * (top - bottom)
  let high_level = bottom + 0.8 * (top - bottom)
  if $node eq 'i_p'
    let after = i_fall
  end
  if $node eq 'q_p'
    let after = q_fall
  end
  if $node eq 'i_n'
    let after = i_rise
  end
  if $node eq 'q_n'
    let after = q_rise
  end
  meas tran rise_low when v($node)=$&low_level rise=1 td=$&after
  meas tran rise_high when v($node)=$&high_level rise=1 td=$&after
  let rise_{$node} = rise_high - rise_low
end
compose rises values $&rise_i_p $&rise_q_p $&rise_i_n $&rise_q_n
let divider_rise = vecmin(rises)

* QUADRATURE
* Q lags I by a quarter period, so the error is the measured lag less a quarter period.
meas tran q_after when v(q_p)=v(q_n) rise=1 td=$&i_first
let divider_quadrature_error = (q_after - i_first) - (i_next - i_first) / 4

* CONVERTERS
meas tran supply avg v(vdd) from=$&start to=$&stop
let half = supply / 2
meas tran ck90_rise when v(ck90)=$&half rise=1 td=$&start
meas tran ck90_fall when v(ck90)=$&half fall=1 td=$&ck90_rise
meas tran ck90_next when v(ck90)=$&half rise=2 td=$&start
let launch_duty = 100 * (ck90_fall - ck90_rise) / (ck90_next - ck90_rise)
meas tran q_before when v(q_p)=v(q_n) rise=1 td=$&start
meas tran ck90_after when v(ck90)=$&half rise=1 td=$&q_before
let launch_delay = ck90_after - q_before

* CURRENTS
meas tran divider_supply avg i(Vdddiv) from=$&start to=$&stop
meas tran bias_supply avg i(Vddbias) from=$&start to=$&stop

* FIGURES
echo "tank_frequency_ghz = $&tank_frequency_ghz"
echo "divider_frequency_ghz = $&divider_frequency_ghz"
let value = divider_swing
echo "divider_swing_v = $&value"
let value = divider_high
echo "divider_high_v = $&value"
let value = divider_rise * 1e12
echo "divider_rise_ps = $&value"
let value = divider_quadrature_error * 1e12
echo "divider_quadrature_error_ps = $&value"
let value = -1e3 * divider_supply
echo "divider_current_ma = $&value"
let value = -1e3 * bias_supply
echo "bias_current_ma = $&value"
echo "launch_duty_pct = $&launch_duty"
let value = launch_delay * 1e12
echo "launch_delay_ps = $&value"
.endc

.end
