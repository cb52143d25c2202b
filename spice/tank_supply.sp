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
* An sram diode near weak inversion holds its gate voltage within a few millivolts over the
* corners, because the slow corner runs hot and the fast one cold.
Nref refd refd vss vss nmos_sram nfin=6         $ 1.1 uA a fin, where the corners spread least
Rref refd ref {100k*rscale}                     $ filter at 0.8 MHz
Cref ref vss {2p*cscale}

* START-UP
* Until the reference is up the sense inverter turns on both kick devices. One starts the core
* and the other pulls the pass gate down, so that the output rises and powers the core.
Nsense_p kick refd vdd vdd pmos_sram nfin=1
Nsense_n kick refd vss vss nmos_lvt nfin=4
Nkick_core cgate kick vss vss nmos_lvt nfin=1
Nkick_pass gate kick vss vss nmos_lvt nfin=1

* ERROR AMPLIFIER
Ntail tail vbn vss vss nmos_lvt nfin=6          $ 1.5 x Iref
Nin_fb mirror fb tail vss nmos_slvt nfin=8      $ slvt keeps the tail node near 0.14 V with inputs at 0.4 V
Nin_ref gate ref tail vss nmos_slvt nfin=8
Nload_d mirror mirror vdd vdd pmos_lvt nfin=8   $ load to vdd, so the pass gate follows vdd
Nload_o gate mirror vdd vdd pmos_lvt nfin=8

* PASS DEVICE
Npass vreg gate vdd vdd pmos_lvt nfin=360       $ gate near the load mirror's level at every corner

* FEEDBACK
Rfb_top vreg fb {32.5k*rscale}                  $ 0.675 x vreg
Rfb_bot fb vss {67.5k*rscale}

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
.ends
