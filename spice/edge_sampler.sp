.subckt edge_sampler in_p in_n ck out vdd vss

* TAIL
Ntail tail ck vss vss nmos_lvt nfin=48          $ discharges the input nodes within a quarter of the tank period

* INPUT PAIR
Nin1 x_n in_p tail vss nmos_lvt nfin=288        $ 2.1 mV of the offset sigma at an assumed 25 mV for one fin
Nin2 x_p in_n tail vss nmos_lvt nfin=288

* LATCH
Nln1 o_n o_p x_n vss nmos_slvt nfin=48          $ 1.9 mV of the offset sigma, slvt because the latch's share falls with its threshold
Nln2 o_p o_n x_p vss nmos_slvt nfin=48
Nlp1 o_n o_p vdd vdd pmos_lvt nfin=24           $ 109 ps valid window at the slow corner with 10 mV in
Nlp2 o_p o_n vdd vdd pmos_lvt nfin=24

* RESET
Nrs1 o_n ck vdd vdd pmos_lvt nfin=24            $ precharge within the low half of the tank period
Nrs2 o_p ck vdd vdd pmos_lvt nfin=24
Nrs3 x_n ck vdd vdd pmos_lvt nfin=24            $ clears the input nodes so that no decision is remembered
Nrs4 x_p ck vdd vdd pmos_lvt nfin=24

* LATCH BUFFERS
* The SR latch hangs on inverters, not on o_p and o_n directly, to avoid a load that depends on
* the last decision. A nand latch on those nodes gave 8 mV of hysteresis.
Nbp1 set o_n vdd vdd pmos_lvt nfin=4            $ small fixed load on the latch nodes
Nbn1 set o_n vss vss nmos_lvt nfin=4
Nbp2 reset o_p vdd vdd pmos_lvt nfin=4
Nbn2 reset o_p vss vss nmos_lvt nfin=4

* SR LATCH
Nsa1 q reset qa vdd pmos_lvt nfin=8             $ series pmos of the nor at twice the nmos width
Nsa2 qa qb vdd vdd pmos_lvt nfin=8
Nsa3 q reset vss vss nmos_lvt nfin=4            $ flips the latch within one gate delay of set
Nsa4 q qb vss vss nmos_lvt nfin=4
Nsb1 qb set qc vdd pmos_lvt nfin=8
Nsb2 qc q vdd vdd pmos_lvt nfin=8
Nsb3 qb set vss vss nmos_lvt nfin=4
Nsb4 qb q vss vss nmos_lvt nfin=4

* OUTPUT
Nop out qb vdd vdd pmos_lvt nfin=4              $ drives the capture flop input
Non out qb vss vss nmos_lvt nfin=4
Ndp qd q vdd vdd pmos_lvt nfin=4                $ dummy that balances the load of q and qb
Ndn qd q vss vss nmos_lvt nfin=4

* CLOCK WIRE
Cwck ck vss {2f*wire_tank*cscale}

* WIRES
Cw1 tail vss {0.15f*wire_local*cscale}
Cw2 x_p vss {0.15f*wire_local*cscale}
Cw3 x_n vss {0.15f*wire_local*cscale}
Cw4 o_p vss {0.15f*wire_local*cscale}
Cw5 o_n vss {0.15f*wire_local*cscale}
Cw6 q vss {0.15f*wire_local*cscale}
Cw7 qb vss {0.15f*wire_local*cscale}
Cw8 qa vss {0.15f*wire_local*cscale}
Cw9 qc vss {0.15f*wire_local*cscale}
Cw10 qd vss {0.15f*wire_local*cscale}
Cw11 set vss {0.15f*wire_local*cscale}
Cw12 reset vss {0.15f*wire_local*cscale}
.ends
