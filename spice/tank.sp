.subckt tank ckp ckn vtune band vdd vss
* vdd is the tank's own regulated supply (tank_supply); band is a static logic level, high for band high

* INDUCTOR
Lp ckp xp {1n*lscale}                             $ 2 nH differential in two halves
Rs xp xn {10.05*rscale}                           $ Q = 10 at 8 GHz
Ln xn ckn {1n*lscale}

* NEGATIVE GM PAIR
Nn1 ckp ckn vss vss nmos_lvt nfin=140             $ start-up loop gain 3.5 at the slow corner; 200 fins take the fast corners' range
Nn2 ckn ckp vss vss nmos_lvt nfin=140
Np1 ckp ckn vdd vdd pmos_lvt nfin=140             $ equal to the nmos, common mode at half the regulated supply
Np2 ckn ckp vdd vdd pmos_lvt nfin=140

* VARACTOR
Rtune vtune vt {1k*rscale}
Nv1 vt ckp vt vss nmos_lvt nfin=7200              $ band low reaches below 8.0 GHz at the slow corner and above it on fast devices with slow passives
Nv2 vt ckn vt vss nmos_lvt nfin=7200

* BAND CAPACITORS
* With band high the switch grounds both plates differentially and the capacitors join the tank.
* With band low the plates are lifted to vdd, so the switch stays off over the whole swing.
Cb1 ckp bp {130f*cscale}                          $ band high reaches down past 8.0 GHz on slow devices with fast passives
Cb2 ckn bn {130f*cscale}
Nsw bp band bn vss nmos_lvt nfin=800              $ 9 ohm at the slow corner, capacitor branch Q near 35
Nbd1 bp band vss vss nmos_lvt nfin=4              $ sets the plates at 0 V when on
Nbd2 bn band vss vss nmos_lvt nfin=4
Nbu1 bp band vdd vdd pmos_lvt nfin=1              $ 11 kohm, the least loss a plate pull-up can give
Nbu2 bn band vdd vdd pmos_lvt nfin=1

* WIRES
Cw1 ckp vss {0.15f*wire_local*cscale}
Cw2 ckn vss {0.15f*wire_local*cscale}
Cw3 xp vss {0.15f*wire_local*cscale}
Cw4 xn vss {0.15f*wire_local*cscale}
Cw5 vt vss {0.15f*wire_local*cscale}
Cw6 bp vss {0.15f*wire_local*cscale}
Cw7 bn vss {0.15f*wire_local*cscale}
Cw8 band vss {0.15f*wire_local*cscale}
.ends
