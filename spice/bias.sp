.subckt bias vbn vdd vss

* REFERENCE
Rref vdd vbn {5.6k*rscale}                      $ 50 uA at typical, current scales as 1/R so I x R tracks
Nref vbn vbn vss vss nmos_lvt nfin=4            $ mirror unit, a tail of nfin N carries N/4 x Iref

* DECOUPLING
Cdec vbn vss {200f*cscale}                      $ holds vbn against kickback from switching tails

* WIRES
Cw1 vbn vss {0.15f*wire_local*cscale}
.ends
