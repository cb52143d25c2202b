start levels of the tank's regulator and the bias reference, operating point at the corner

.param tank_load=1m
.param supply_offset=0

* SUPPLY
Vdd vdd 0 {vdd+supply_offset}

* BIAS AND REGULATOR
* Instance names and nets as in every bench deck and the lane, so that the levels read here
* start the same nodes there.
Xbias vbn vdd 0 bias
Xsupply vtank vbn vdd 0 tank_supply

* TANK AS ITS MEAN CURRENT
Iload vtank 0 {tank_load}

.control
op
print all
.endc

.end
