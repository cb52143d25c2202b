tank regulator and bias reference started by a supply ramp, with no initial conditions

.param ramp=2u
.param tstop=20u

* SUPPLY AND LOAD
* A resistor draws the tank's mean current at the regulated level and nothing at 0 V, as the
* tank does while it starts.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xbias vbn vdd 0 bias
Xsupply vtank vbn vdd 0 tank_supply
Rload vtank 0 {600*rscale}

.tran 10n {tstop}

.control
run
meas tran supply_ramp_level_v avg v(vtank) from=18u to=20u
meas tran supply_ramp_bias_v avg v(vbn) from=18u to=20u
meas tran rise_s when v(vtank)=0.55 rise=1
let supply_ramp_rise_us = rise_s * 1e6
echo "supply_ramp_rise_us = $&supply_ramp_rise_us"
.endc

.end
