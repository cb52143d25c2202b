.subckt tank_supply vreg vbn vdd vss

* REFERENCE CORE
* A constant-gm core on the regulated output, so that vdd reaches the reference only through
* the loop. It copies the bias core's density, and its current tracks Iref over the corners.
Ncore core core vss vss nmos_lvt nfin=2         $ 3.2 uA a fin at typical, as in the bias core
Nwide cgate core rsrc vss nmos_lvt nfin=16      $ K = 8
Rcore rsrc vss {12.4k*rscale}                   $ 6.5 uA a branch at typical
Nmirror_d cgate cgate vreg vreg pmos_lvt nfin=1
Nmirror_c core cgate vreg vreg pmos_lvt nfin=1
Nmirror_o refd cgate vreg vreg pmos_lvt nfin=1

* REFERENCE
* The sram diode falls about 28 mV from 0 to 100 C. The feedback node's sink below takes that
* out of the output.
Nref refd refd vss vss nmos_sram nfin=6         $ 1.1 uA a fin, where the corners spread least
Rref refd ref {100k*rscale}                     $ filter at 160 kHz, below the band that the tank's jitter counts
Cref ref vss {10p*cscale}

* START-UP
* Until the reference is up the sense inverter turns on both kick devices. One starts the core
* and the other pulls the pass gate down, so that the output rises and powers the core.
Nsense_p kick refd vdd vdd pmos_sram nfin=1
Nsense_n kick refd vss vss nmos_lvt nfin=4
Nkick_core cgate kick vss vss nmos_lvt nfin=1
Nkick_pass gate kick vss vss nmos_lvt nfin=1

* ERROR AMPLIFIER
Ntail tail vbn vss vss nmos_lvt nfin=6          $ 1.5 x Iref
Nin_fb mirror fb tail vss nmos_slvt nfin=16     $ slvt keeps the tail node near 0.14 V; 16 fins for gm in weak inversion
Nin_ref gate ref tail vss nmos_slvt nfin=16
Nload_d mirror mirror vdd vdd pmos_lvt nfin=8   $ load to vdd, so the pass gate follows vdd
Nload_o gate mirror vdd vdd pmos_lvt nfin=8

* PASS DEVICE
Npass vreg gate vdd vdd pmos_lvt nfin=1080      $ under 1 uA a fin, so it stays saturated with 80 mV across it

* FEEDBACK
* The sink copies the core's current, which rises with temperature, so the drop across the upper
* resistor grows by about as much as the reference falls. The output holds 0.565 to 0.592 V at every
* process from 0 to 100 C.
Rfb_top vreg fb {15.5k*rscale}                  $ 1.2 x the reference, plus 15.5k x the sink
Rfb_bot fb vss {79k*rscale}
Nsink fb sgate vss vss nmos_lvt nfin=2          $ same fins as the core, 6.5 uA at typical
* The sink's gain onto the output is near 3, so its gate takes the core's level through a filter.
Rsink core sgate {200k*rscale}                  $ filter at 160 kHz, as the reference
Csink sgate vss {5p*cscale}

* DECOUPLING
Cout vreg vss {200p*cscale}                     $ dominant pole, and carries the ripple above the loop

* WIRES
Cw1 gate vss {0.15f*wire_local*cscale}
Cw2 fb vss {0.15f*wire_local*cscale}
Cw3 ref vss {0.15f*wire_local*cscale}
Cw4 refd vss {0.15f*wire_local*cscale}
Cw5 core vss {0.15f*wire_local*cscale}
Cw6 cgate vss {0.15f*wire_local*cscale}
Cw7 kick vss {0.15f*wire_local*cscale}
Cw8 sgate vss {0.15f*wire_local*cscale}
.ends
