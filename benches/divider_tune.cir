tank frequency with the divider and stand-in clock loads

.param vtune=0.35

* SUPPLIES
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK, BIAS AND DIVIDER
Xtank ckp ckn vtune vdd 0 tank
Xbias vbn vdd 0 bias
Xdivider ckp ckn i_p i_n q_p q_n h_p h_n vbn vdd 0 divider

* OTHER TANK LOADS
* The driver, retimers and edge samplers are replaced by their gate load on each tank node.
Cload_p ckp 0 {50f*cscale}
Cload_n ckn 0 {50f*cscale}

* START
.ic v(ckp)=0.36 v(ckn)=0.30 v(xdivider.m1_p)=0.60 v(xdivider.m1_n)=0.30 v(xdivider.m2_p)=0.60 v(xdivider.m2_n)=0.30
.tran 1p 2n 0 1p

.control
run
meas tran tank_first when v(ckp)=v(ckn) rise=1 td=1n
meas tran tank_last when v(ckp)=v(ckn) rise=7 td=1n
let frequency = 6 / (tank_last - tank_first) / 1e9
echo "tank_frequency_ghz = $&frequency"
.endc

.end
