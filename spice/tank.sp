.subckt tank ckp ckn vtune vdd vss

* INDUCTOR
Lp ckp xp {1n*lscale}                             $ 2 nH differential in two halves
Rs xp xn {10.05*rscale}                           $ Q = 10 at 8 GHz
Ln xn ckn {1n*lscale}

* NEGATIVE GM PAIR
Nn1 ckp ckn vss vss nmos_lvt nfin=140             $ start-up loop gain near 4 at the slow corner
Nn2 ckn ckp vss vss nmos_lvt nfin=140
Np1 ckp ckn vdd vdd pmos_lvt nfin=140             $ equal to the nmos, common mode near 0.33 V
Np2 ckn ckp vdd vdd pmos_lvt nfin=140

* VARACTOR
Rtune vtune vt {1k*rscale}
Nv1 vt ckp vt vss nmos_lvt nfin=8000              $ 8.0 GHz inside the range at every corner
Nv2 vt ckn vt vss nmos_lvt nfin=8000

* WIRES
Cw1 ckp vss {0.15f*wire_local*cscale}
Cw2 ckn vss {0.15f*wire_local*cscale}
Cw3 xp vss {0.15f*wire_local*cscale}
Cw4 xn vss {0.15f*wire_local*cscale}
Cw5 vt vss {0.15f*wire_local*cscale}
.ends
