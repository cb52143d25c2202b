.subckt tank ckp ckn vtune band0 band1 vdd vss
* vdd is the tank's own regulated supply (tank_supply); band1 and band0 are the static bits of the band, 0 to 3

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
Nv1 vt ckp vt vss nmos_lvt nfin=6400              $ 10 to 18 % of tuning a band, so neighbouring bands overlap by 3 % or more
Nv2 vt ckn vt vss nmos_lvt nfin=6400

* BAND CAPACITORS
* A bit high grounds its plates through the switch and the capacitors join the tank.
* A bit low lifts its plates to vdd, so the switch stays off over the whole swing.
Ca1 ckp ap {65f*cscale}                           $ one band step, 7 to 9 % of frequency
Ca2 ckn an {65f*cscale}
Nswa ap band0 an vss nmos_lvt nfin=400            $ half the larger switch, for the same branch Q
Nada ap band0 vss vss nmos_lvt nfin=4             $ sets the plates at 0 V when on
Nadb an band0 vss vss nmos_lvt nfin=4
Nuaa ap band0 vdd vdd pmos_lvt nfin=1             $ 11 kohm, the least loss a plate pull-up can give
Nuab an band0 vdd vdd pmos_lvt nfin=1
Cb1 ckp bp {130f*cscale}                          $ two steps
Cb2 ckn bn {130f*cscale}
Nswb bp band1 bn vss nmos_lvt nfin=800            $ 9 ohm at the slow corner, capacitor branch Q near 35
Nbda bp band1 vss vss nmos_lvt nfin=4
Nbdb bn band1 vss vss nmos_lvt nfin=4
Nbua bp band1 vdd vdd pmos_lvt nfin=1
Nbub bn band1 vdd vdd pmos_lvt nfin=1

* WIRES
Cw1 ckp vss {0.15f*wire_local*cscale}
Cw2 ckn vss {0.15f*wire_local*cscale}
Cw3 xp vss {0.15f*wire_local*cscale}
Cw4 xn vss {0.15f*wire_local*cscale}
Cw5 vt vss {0.15f*wire_local*cscale}
Cw6 ap vss {0.15f*wire_local*cscale}
Cw7 an vss {0.15f*wire_local*cscale}
Cw8 bp vss {0.15f*wire_local*cscale}
Cw9 bn vss {0.15f*wire_local*cscale}
Cw10 band0 vss {0.15f*wire_local*cscale}
Cw11 band1 vss {0.15f*wire_local*cscale}
.ends
