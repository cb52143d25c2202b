tank supply regulator, supply rejection and load step
.param wire_local=1
.param rload=856
.param load_step=1m

* SUPPLY AND LOAD
* The load is a resistor that draws the tank's mean current at typical, 0.70 mA at 0.599 V in band 1 on the
* tank deck, with a current step on top for the loop's settling.
Vdd vdd 0 dc {vdd} ac 1
Xbias vbn vdd 0 bias
Vsupply_in vdd supply_in 0
Xsupply vreg vbn supply_in 0 tank_supply
Rload vreg 0 {rload}
Istep vreg 0 dc 0 pulse(0 {load_step} 5n 20p 20p 15n 40n)

* The bias and reference cores each have a zero-current state beside the running one, and optran's
* power-up run stops with a time step too small at the bias core, so every operating point starts
* from the running state's levels, as the supply start deck's does.
.nodeset v(xbias.core)=0.31 v(xbias.gate)={vdd-0.39} v(vbn)=0.42 v(xbias.kick)=0
+ v(xsupply.core)=0.30 v(xsupply.cgate)=0.2 v(vreg)=0.58 v(xsupply.refd)=0.4 v(xsupply.ref)=0.4
+ v(xsupply.fb)=0.41 v(xsupply.gate)={vdd-0.25} v(xsupply.mirror)={vdd-0.35}
+ v(xsupply.tail)=0.17 v(xsupply.kick)=0 v(xsupply.sgate)=0.30

.control
op
let regulated_v = v(vreg)
let headroom_mv = 1e3 * (v(vdd) - v(vreg))
let regulator_current_ma = 1e3 * (i(vsupply_in) - v(vreg) / @rload[resistance])
echo "regulated_v = $&regulated_v"
echo "headroom_mv = $&headroom_mv"
echo "regulator_current_ma = $&regulator_current_ma"

ac dec 20 1e5 1e10
let rejection = db(v(vreg))
meas ac rejection_10mhz_db find rejection at=1e7
meas ac rejection_30mhz_db find rejection at=3e7
meas ac rejection_100mhz_db find rejection at=1e8
meas ac rejection_300mhz_db find rejection at=3e8
meas ac rejection_1ghz_db find rejection at=1e9

tran 5p 40n
meas tran step_start_v avg v(vreg) from=3n to=5n
meas tran step_low_v min v(vreg) from=5n to=20n
meas tran step_high_v max v(vreg) from=20n to=40n
let step_dip_mv = 1e3 * (step_start_v - step_low_v)
let step_overshoot_mv = 1e3 * (step_high_v - step_start_v)
echo "step_dip_mv = $&step_dip_mv"
echo "step_overshoot_mv = $&step_overshoot_mv"
.endc

.end
