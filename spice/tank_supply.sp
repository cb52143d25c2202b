.subckt tank_supply vreg vbn vdd vss

* REFERENCE
Rref_top vdd ref {280k*rscale}                  $ 0.72 x vdd, 0.7 uA
Rref_bot ref vss {720k*rscale}
Cref ref vss {0.8p*cscale}                      $ 1 MHz with the divider's 200 kohm

* ERROR AMPLIFIER
Ntail tail vbn vss vss nmos_lvt nfin=8          $ 2 x Iref, 100 uA at typical
Nin_fb mirror fb tail vss nmos_lvt nfin=8       $ inputs at 0.5 V keep the tail node near 0.16 V
Nin_ref gate ref tail vss nmos_lvt nfin=8
Nload_d mirror mirror vdd vdd pmos_lvt nfin=8   $ load to vdd, so the pass gate follows vdd
Nload_o gate mirror vdd vdd pmos_lvt nfin=8

* PASS DEVICE
Npass vreg gate vdd vdd pmos_lvt nfin=240       $ 0.75 mA of tank at 70 mV dropout

* FEEDBACK
Rfb_top vreg fb {20k*rscale}                    $ 0.8 x vreg, so vreg is 0.9 x vdd
Rfb_bot fb vss {80k*rscale}

* DECOUPLING
Cout vreg vss {200p*cscale}                     $ dominant pole, and carries the ripple above the loop

* WIRES
Cw1 gate vss {0.15f*wire_local*cscale}
Cw2 fb vss {0.15f*wire_local*cscale}
Cw3 ref vss {0.15f*wire_local*cscale}
.ends
