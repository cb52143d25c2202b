.subckt mux4 d0 d1 d2 d3 db0 db1 db2 db3 p0 p90 p180 p270 out_p out_n vdd vss

* LOADS
Rload1 vdd out_p {400*rscale}                   $ 0.41 V at typical and 0.34 V at slow from the stack current
Rload2 vdd out_n {400*rscale}

* WINDOW 0
Nd0 out_n d0 s0 vss nmos_lvt nfin=72            $ three stacked 72-fin devices carry 1 mA at 0.4 V below vdd
Ndb0 out_p db0 s0 vss nmos_lvt nfin=72
Nop0 s0 p0 m0 vss nmos_lvt nfin=72              $ opening phase next to the data pair
Ncl0 m0 p270 vss vss nmos_lvt nfin=72           $ closing phase at the bottom

* WINDOW 1
Nd1 out_n d1 s1 vss nmos_lvt nfin=72            $ same stack as window 0
Ndb1 out_p db1 s1 vss nmos_lvt nfin=72
Nop1 s1 p90 m1 vss nmos_lvt nfin=72
Ncl1 m1 p0 vss vss nmos_lvt nfin=72

* WINDOW 2
Nd2 out_n d2 s2 vss nmos_lvt nfin=72            $ same stack as window 0
Ndb2 out_p db2 s2 vss nmos_lvt nfin=72
Nop2 s2 p180 m2 vss nmos_lvt nfin=72
Ncl2 m2 p90 vss vss nmos_lvt nfin=72

* WINDOW 3
Nd3 out_n d3 s3 vss nmos_lvt nfin=72            $ same stack as window 0
Ndb3 out_p db3 s3 vss nmos_lvt nfin=72
Nop3 s3 p270 m3 vss nmos_lvt nfin=72
Ncl3 m3 p180 vss vss nmos_lvt nfin=72

* WIRES
Cw1 s0 vss {0.15f*wire_local*cscale}
Cw2 s1 vss {0.15f*wire_local*cscale}
Cw3 s2 vss {0.15f*wire_local*cscale}
Cw4 s3 vss {0.15f*wire_local*cscale}
Cw5 m0 vss {0.15f*wire_local*cscale}
Cw6 m1 vss {0.15f*wire_local*cscale}
Cw7 m2 vss {0.15f*wire_local*cscale}
Cw8 m3 vss {0.15f*wire_local*cscale}
.ends
