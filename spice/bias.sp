.subckt bias vbn vdd vss

* REFERENCE
Rref vdd vbn {1.4k*rscale}                      $ 0.2 mA at typical, current scales as 1/R so I x R tracks
Nref vbn vbn vss vss nmos_lvt nfin=16           $ 12.5 uA a fin at 0.42 V, so a tail of nfin N carries N x 12.5 uA

* DECOUPLING
Cdec vbn vss {200f*cscale}                      $ holds vbn against kickback from switching tails

* WIRES
Cw1 vbn vss {0.15f*wire_local*cscale}
.ends
