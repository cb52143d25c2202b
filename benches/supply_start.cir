start levels of the tank's regulator and the bias reference, operating point at the corner

.param tank_load=1k
.param supply_offset=0

* SUPPLY
Vdd vdd 0 {vdd+supply_offset}

* BIAS AND REGULATOR
* Instance names and nets as in every bench deck and the lane, so that the levels read here
* start the same nodes there.
Xbias vbn vdd 0 bias
Xsupply vtank vbn vdd 0 tank_supply

* TANK AS ITS MEAN CURRENT
* A resistor, because optran's supply ramp leaves a current source at zero in the op that follows,
* and the study decks still start from optran.
Rload vtank 0 {tank_load}                       $ 0.57 mA at typical, near the running tank's mean

* Newton from the solver's own start finds the zero-current states of the bias and reference cores,
* or none, at some corners, and optran's power-up run stops with a time step too small at others.
* The op therefore starts from the running state's levels at typical.
.nodeset v(xbias.core)=0.31 v(xbias.gate)={vdd+supply_offset-0.39} v(vbn)=0.42 v(xbias.kick)=0
+ v(xsupply.core)=0.30 v(xsupply.cgate)=0.2 v(vtank)=0.58 v(xsupply.refd)=0.4 v(xsupply.ref)=0.4
+ v(xsupply.fb)=0.41 v(xsupply.gate)={vdd+supply_offset-0.25} v(xsupply.mirror)={vdd+supply_offset-0.35}
+ v(xsupply.tail)=0.17 v(xsupply.kick)=0 v(xsupply.sgate)=0.30

.control
op
print all
.endc

.end
