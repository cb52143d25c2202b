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
* The bias and reference cores each have a zero-current state beside the running one, and
* Newton from the solver's own start finds neither at some corners and supply levels. The op
* therefore starts from a 3 us power-up transient with the supplies ramped over 0.3 us.
optran 0 0 0 0.2n 3u 0.3u
op
print all
.endc

.end
