codat clock chain, training step at scheduled codes, captured edge votes
.include spice/lane.sp

* SUPPLY AND TUNING
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
.param vtune=0.35
.param band=0
.param tstop=14n

* CODES AND TAP
* Both interpolators step through the scheduled codes like register outputs.
.include chain_codes.inc
Vtap3 tap3 0 0
Vtap2 tap2 0 0
Vtap1 tap1 0 0
Vtap0 tap0 0 0

* TRAINING STEP
* A toggle on the logic's own phase gives a step of period 1 ns and its complement. Each stream
* is tied to one of the two through a 1 ohm wire, which sets the rotation of its mux's step.
* Zero-volt sources in their place slowed the run fourfold under KLU.
Xtoggle 0 vdd ck90 step step DFFHQNx1_ASAP7_75t_R
Xstep_bar 0 vdd step step_bar INVx1_ASAP7_75t_R
Cstep step 0 {0.15f*wire_local*cscale}
Cstep_bar step_bar 0 {0.15f*wire_local*cscale}
.include chain_streams.inc

* LANE
Xlane vtune band0 band1 ck90 st0 st1 st2 st3 st4 st5 st6 st7
+ qa1 qa0 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30
+ qb1 qb0 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30
+ tap3 tap2 tap1 tap0 pad_p pad_n vote_a vote_b vdd 0 codat_lane

* VOTE LOADS
* Each vote drives one logic input.
Xvote_a_load 0 vdd vote_a vote_a_bar INVx1_ASAP7_75t_R
Xvote_b_load 0 vdd vote_b vote_b_bar INVx1_ASAP7_75t_R
Cvote_a_bar vote_a_bar 0 {0.15f*wire_local*cscale}
Cvote_b_bar vote_b_bar 0 {0.15f*wire_local*cscale}

* PADS AND TERMINATION
Cpad_p pad_p 0 {150f*cscale}
Cpad_n pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* START
* The tank starts from a differential kick and the divider's first latches from a small offset.
.ic v(xlane.ckp)=0.36 v(xlane.ckn)=0.30 v(xlane.xdiv.m1_p)=0.60 v(xlane.xdiv.m1_n)=0.30 v(xlane.xdiv.m2_p)=0.60 v(xlane.xdiv.m2_n)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xlane.xtank.vt)={vtune}

* SOLVER
* Where KLU stops with a time step too small, the bench runs the deck again on Sparse 1.3 (note on
* the chain deck solver).
.option klu

.save v(xlane.ckp) v(xlane.ckn) v(xlane.ma_p) v(xlane.ma_n) v(xlane.mb_p) v(xlane.mb_n) v(xlane.edge_a) v(xlane.edge_b)
+ v(xlane.capture_clock_a) v(xlane.capture_clock_b) v(xlane.captured_a_n) v(xlane.captured_b_n) v(ck90) v(vote_a) v(vote_b)
+ v(xlane.pa0) v(xlane.ck270) v(xlane.dn0) v(xlane.ra_p) v(xlane.ra_n)
*@ supply_start xlane.
.tran 1p {tstop} 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.txt v(xlane.ckp) v(xlane.ckn) v(xlane.ma_p) v(xlane.ma_n) v(xlane.mb_p) v(xlane.mb_n) v(xlane.edge_a) v(xlane.edge_b) v(xlane.capture_clock_a) v(xlane.capture_clock_b) v(xlane.captured_a_n) v(xlane.captured_b_n) v(ck90) v(vote_a) v(vote_b) v(xlane.pa0) v(xlane.ck270) v(xlane.dn0) v(xlane.ra_p) v(xlane.ra_n)
.endc
.end
