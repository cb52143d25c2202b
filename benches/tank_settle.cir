tank settling on its regulator, start levels of a bench's regulator and bias

.param vtune=0
.param band=0
.param supply_offset=0

* SUPPLIES
Vdd vdd 0 {vdd+supply_offset}
Vtune vtune 0 {vtune}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}

* TANK ON ITS REGULATOR
Xbias vbn vdd 0 bias
Xsupply vtank vbn vdd 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank

* CLOCK LOADS
* Their gate load on each tank node, as on the divider bench. The tank's mean current, which sets
* the regulator's level, hardly depends on the rest of a bench.
Cload_p ckp 0 {50f*cscale}
Cload_n ckn 0 {50f*cscale}

* START
* From the regulator's operating point at its resistor load the output moves to the running
* tank's level within a few nanoseconds, and 25 ns leave it within a millivolt.
.ic v(ckp)=0.36 v(ckn)=0.30 v(xtank.vt)={vtune}
*@ settle_levels
.tran 2p 25n 0 2p uic

.control
set wr_singlescale
set wr_vecnames
run
*@ settle_write
.endc

.end
