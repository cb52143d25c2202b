.subckt divider ckp ckn i_p i_n q_p q_n h_p h_n m_p m_n vbn vdd vss

* FIRST STAGE MASTER
Rm1a vdd m1_n {1400*rscale}                     $ 0.4 V swing, clocks the second stage
Rm1b vdd m1_p {1400*rscale}
Nm1d1 m1_n h_n m1_st vss nmos_slvt nfin=32      $ inverted feedback, full steering with 0.3 V in
Nm1d2 m1_p h_p m1_st vss nmos_slvt nfin=32
Nm1h1 m1_n m1_p m1_sh vss nmos_slvt nfin=32     $ regenerates through the half-current tank crossings
Nm1h2 m1_p m1_n m1_sh vss nmos_slvt nfin=32
Nm1c1 m1_st ckp m1_t vss nmos_slvt nfin=48      $ keeps the tail node above 0.1 V at the tank crossing
Nm1c2 m1_sh ckn m1_t vss nmos_slvt nfin=48
Nm1t m1_t vbn vss vss nmos_lvt nfin=32          $ 8 x Iref

* FIRST STAGE SLAVE
Rs1a vdd h_n {1400*rscale}                      $ 0.4 V swing
Rs1b vdd h_p {1400*rscale}
Ns1d1 h_n m1_p s1_st vss nmos_slvt nfin=32      $ full steering with 0.3 V in
Ns1d2 h_p m1_n s1_st vss nmos_slvt nfin=32
Ns1h1 h_n h_p s1_sh vss nmos_slvt nfin=32       $ regenerates through the half-current tank crossings
Ns1h2 h_p h_n s1_sh vss nmos_slvt nfin=32
Ns1c1 s1_st ckn s1_t vss nmos_slvt nfin=48      $ keeps the tail node above 0.1 V at the tank crossing
Ns1c2 s1_sh ckp s1_t vss nmos_slvt nfin=48
Ns1t s1_t vbn vss vss nmos_lvt nfin=32          $ 8 x Iref

* SECOND STAGE MASTER
Rm2a vdd m2_n {1600*rscale}                     $ 0.38 V swing at the slow corner so the buffers steer fully
Rm2b vdd m2_p {1600*rscale}
Nm2d1 m2_n s2_n m2_st vss nmos_slvt nfin=24     $ inverted feedback, full steering with 0.3 V in
Nm2d2 m2_p s2_p m2_st vss nmos_slvt nfin=24
Nm2h1 m2_n m2_p m2_sh vss nmos_slvt nfin=32     $ holds its state through a clock crossing with slow devices and fast passives
Nm2h2 m2_p m2_n m2_sh vss nmos_slvt nfin=32
Nm2c1 m2_st m1_p m2_t vss nmos_slvt nfin=32     $ switch, triode at the CML high level
Nm2c2 m2_sh m1_n m2_t vss nmos_slvt nfin=32
Nm2t m2_t vbn vss vss nmos_lvt nfin=24          $ 6 x Iref

* SECOND STAGE SLAVE
Rs2a vdd s2_n {1600*rscale}                     $ 0.38 V swing at the slow corner so the buffers steer fully
Rs2b vdd s2_p {1600*rscale}
Ns2d1 s2_n m2_p s2_st vss nmos_slvt nfin=24     $ full steering with 0.3 V in
Ns2d2 s2_p m2_n s2_st vss nmos_slvt nfin=24
Ns2h1 s2_n s2_p s2_sh vss nmos_slvt nfin=32     $ as Nm2h1
Ns2h2 s2_p s2_n s2_sh vss nmos_slvt nfin=32
Ns2c1 s2_st m1_n s2_t vss nmos_slvt nfin=32     $ switch, triode at the CML high level
Ns2c2 s2_sh m1_p s2_t vss nmos_slvt nfin=32
Ns2t s2_t vbn vss vss nmos_lvt nfin=24          $ 6 x Iref

* I OUTPUT BUFFER
* The buffers keep the filter capacitors off the latches. The capacitors stretch the edges toward a
* sine for the interpolator, and the slow corner's swing limits their size.
Rbia vdd i_n {1400*rscale}                      $ 0.33 V filtered swing at the slow corner with 45 fF
Rbib vdd i_p {1400*rscale}
Nbi1 i_n m2_p bi_s vss nmos_slvt nfin=24        $ low on-resistance, output reaches 0.25 V
Nbi2 i_p m2_n bi_s vss nmos_slvt nfin=24
Nbit bi_s vbn vss vss nmos_lvt nfin=40          $ 10 x Iref
Cbi1 i_p vss {45f*cscale}                       $ 0.33 V at the slow corner, 59 ps 20 to 80 % at the fast corner
Cbi2 i_n vss {45f*cscale}

* Q OUTPUT BUFFER
Rbqa vdd q_n {1400*rscale}                      $ 0.33 V filtered swing at the slow corner with 45 fF
Rbqb vdd q_p {1400*rscale}
Nbq1 q_n s2_p bq_s vss nmos_slvt nfin=24        $ low on-resistance, output reaches 0.25 V
Nbq2 q_p s2_n bq_s vss nmos_slvt nfin=24
Nbqt bq_s vbn vss vss nmos_lvt nfin=40          $ 10 x Iref
Cbq1 q_p vss {45f*cscale}                       $ 0.33 V at the slow corner, 59 ps 20 to 80 % at the fast corner
Cbq2 q_n vss {45f*cscale}

* MASTER OUTPUT BUFFER
* Stream A's capture clock is taken from the first-stage master through this buffer, so that the
* converter and flop behind it add no load to m1, which clocks the second stage.
Rbma vdd m_n {4.4k*rscale}                      $ at 4 kohm m swung only 0.325 V at the slow corner; high level at vdd
Rbmb vdd m_p {4.4k*rscale}
Nbm1 m_n m1_p bm_s vss nmos_slvt nfin=8         $ full steering with the 0.4 V master swing, small load on m1
Nbm2 m_p m1_n bm_s vss nmos_slvt nfin=8
Nbmt bm_s vbn vss vss nmos_lvt nfin=8           $ 2 x Iref

* TANK WIRES
Cwt1 ckp vss {2f*wire_tank*cscale}
Cwt2 ckn vss {2f*wire_tank*cscale}

* WIRES
Cw1 m1_p vss {0.15f*wire_local*cscale}
Cw2 m1_n vss {0.15f*wire_local*cscale}
Cw3 h_p vss {0.15f*wire_local*cscale}
Cw4 h_n vss {0.15f*wire_local*cscale}
Cw5 m2_p vss {0.15f*wire_local*cscale}
Cw6 m2_n vss {0.15f*wire_local*cscale}
Cw7 s2_p vss {0.15f*wire_local*cscale}
Cw8 s2_n vss {0.15f*wire_local*cscale}
Cw9 i_p vss {0.15f*wire_local*cscale}
Cw10 i_n vss {0.15f*wire_local*cscale}
Cw11 q_p vss {0.15f*wire_local*cscale}
Cw12 q_n vss {0.15f*wire_local*cscale}
Cw13 m1_st vss {0.15f*wire_local*cscale}
Cw14 m1_sh vss {0.15f*wire_local*cscale}
Cw15 m1_t vss {0.15f*wire_local*cscale}
Cw16 s1_st vss {0.15f*wire_local*cscale}
Cw17 s1_sh vss {0.15f*wire_local*cscale}
Cw18 s1_t vss {0.15f*wire_local*cscale}
Cw19 m2_st vss {0.15f*wire_local*cscale}
Cw20 m2_sh vss {0.15f*wire_local*cscale}
Cw21 m2_t vss {0.15f*wire_local*cscale}
Cw22 s2_st vss {0.15f*wire_local*cscale}
Cw23 s2_sh vss {0.15f*wire_local*cscale}
Cw24 s2_t vss {0.15f*wire_local*cscale}
Cw25 bi_s vss {0.15f*wire_local*cscale}
Cw26 bq_s vss {0.15f*wire_local*cscale}
Cw27 vbn vss {0.15f*wire_local*cscale}
Cw28 m_p vss {0.15f*wire_local*cscale}
Cw29 m_n vss {0.15f*wire_local*cscale}
Cw30 bm_s vss {0.15f*wire_local*cscale}
.ends
