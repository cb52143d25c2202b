.subckt retimer d_p d_n ck ckb q_p q_n vbn vdd vss

* LOADS
Rload1 vdd q_p {340*rscale}                     $ fast enough for the driver's 800-fin pair, 0.35 V at the slow corner
Rload2 vdd q_n {340*rscale}

* INPUT PAIR
Nin1 q_n d_p track vss nmos_lvt nfin=96         $ low gate drive lifts the tail node, lvt keeps the off side small
Nin2 q_p d_n track vss nmos_lvt nfin=96

* LATCH PAIR
Nlt1 q_n q_p hold vss nmos_slvt nfin=96         $ moderate inversion for a loop gain well above one
Nlt2 q_p q_n hold vss nmos_slvt nfin=96

* CLOCK PAIR
Nck1 track ck tail vss nmos_slvt nfin=96        $ about 80 mV drop at the tank peak
Nck2 hold ckb tail vss nmos_slvt nfin=96

* TAIL
Ntail tail vbn vss vss nmos_lvt nfin=176        $ 44 mirror units, 1.25 mA at typical with 0.1 V across it

* CLOCK WIRES
Cwck1 ck vss {2f*wire_tank*cscale}
Cwck2 ckb vss {2f*wire_tank*cscale}

* WIRES
Cw1 track vss {0.15f*wire_local*cscale}
Cw2 hold vss {0.15f*wire_local*cscale}
Cw3 tail vss {0.15f*wire_local*cscale}
.ends
