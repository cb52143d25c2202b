output noise of the tank's regulator at its operating point with the running tank's mean current

.param tank_load=1k
.param supply_offset=0
.options sparse

* SUPPLY
Vdd vdd 0 dc {vdd+supply_offset} ac 0

* BIAS AND REGULATOR
Xbias vbn vdd 0 bias
Xsupply vtank vbn vdd 0 tank_supply

* TANK AS ITS MEAN CURRENT
Rload vtank 0 {tank_load}

* Newton from the solver's own start finds the zero-current states of the bias and reference cores,
* or none, at some corners, and optran's power-up run stops with a time step too small at others.
* The op therefore starts from the running state's levels at typical.
* Started as in the supply start deck
.nodeset v(xbias.core)=0.31 v(xbias.gate)={vdd+supply_offset-0.39} v(vbn)=0.42 v(xbias.kick)=0
+ v(xsupply.core)=0.30 v(xsupply.cgate)=0.2 v(vtank)=0.58 v(xsupply.refd)=0.4 v(xsupply.ref)=0.4
+ v(xsupply.fb)=0.41 v(xsupply.gate)={vdd+supply_offset-0.25} v(xsupply.mirror)={vdd+supply_offset-0.35}
+ v(xsupply.tail)=0.17 v(xsupply.kick)=0 v(xsupply.sgate)=0.30

.control
* KLU breaks .noise, so the deck runs on Sparse.
op
print v(vtank)
noise v(vtank) Vdd dec 20 1e5 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata supply_noise.txt onoise_spectrum
.endc

.end
