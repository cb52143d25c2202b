.subckt bias vbn vdd vss

* CONSTANT-GM CORE
* The core sits near weak inversion, so its current rises with temperature and holds the slow
* corner's tails above those of a resistor reference to vdd.
Ncore core core vss vss nmos_lvt nfin=4         $ 3.2 uA a fin at typical
Nwide gate core rsrc vss nmos_lvt nfin=32       $ K = 8
Rcore rsrc vss {6.2k*rscale}                    $ 13 uA a branch at typical
Nmirror_d gate gate vdd vdd pmos_lvt nfin=2
Nmirror_c core gate vdd vdd pmos_lvt nfin=2
Nmirror_o vbn gate vdd vdd pmos_lvt nfin=8      $ 4 x the core, 50 uA at typical

* REFERENCE
Nref vbn vbn vss vss nmos_lvt nfin=4            $ mirror unit, a tail of nfin N carries N/4 x Iref

* START-UP
* With the core off its gate node floats near vdd and the sense inverter pulls it down. Once the
* core runs, the sram pull-up loses to the sense device and the kick device is off.
Nsense_p kick core vdd vdd pmos_sram nfin=1
Nsense_n kick core vss vss nmos_lvt nfin=4
Nkick gate kick vss vss nmos_lvt nfin=1

* DECOUPLING
Cdec vbn vss {200f*cscale}                      $ holds vbn against kickback from switching tails
* The mirror gate's capacitor goes to vdd, so that supply ripple above the core's bandwidth moves
* the gate with the mirrors' sources. Its vdd plate is a node of its own, which the start levels
* set. With uic a capacitor's first charge counts vdd as 0 V, so a plate on vdd itself would lift
* the gate by vdd and stop the core. A deck started with uic needs the start levels of the bias.
Ccore gate plate {100f*cscale}
Rplate plate vdd {10*rscale}                    $ strap to vdd

* WIRES
Cw1 vbn vss {0.15f*wire_local*cscale}
Cw2 core vss {0.15f*wire_local*cscale}
Cw3 gate vss {0.15f*wire_local*cscale}
.ends
