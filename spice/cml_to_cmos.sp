.subckt cml_to_cmos in_p in_n out vdd vss

* INPUT PAIR
Rtail tail vss {3k*rscale}                      $ 60 uA from the CML common mode
Nin1 mirror in_p tail vss nmos_slvt nfin=6      $ gain near 5 with the 0.3 V input swing
Nin2 amp in_n tail vss nmos_slvt nfin=6

* MIRROR LOAD
Nld1 mirror mirror vdd vdd pmos_slvt nfin=4     $ amp output centred near the inverter threshold
Nld2 amp mirror vdd vdd pmos_slvt nfin=4

* INVERTERS
Ninv1p inv amp vdd vdd pmos_slvt nfin=3         $ threshold matched to the amp output, duty near 50 %
Ninv1n inv amp vss vss nmos_slvt nfin=2
Ninv2p out inv vdd vdd pmos_slvt nfin=8         $ 20 ps edges into 10 fF
Ninv2n out inv vss vss nmos_slvt nfin=6

* WIRES
Cw1 tail vss {0.15f*wire_local*cscale}
Cw2 mirror vss {0.15f*wire_local*cscale}
Cw3 amp vss {0.15f*wire_local*cscale}
Cw4 inv vss {0.15f*wire_local*cscale}
Cw5 out vss {0.15f*wire_local*cscale}
.ends
