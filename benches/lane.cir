codat lane, PRBS7 through the pads and the coupled channel
.include spice/lane.sp
.include channel/stripline.sp
.option klu
.param vtune=0.35
.param band=0
.param treset=1.5n
.param tstop=75n

* SUPPLY AND TUNING
* Supply ripple stays off unless ripple_vpp is set. It is a sine at ripple_hz, or with ripple_file = 1
* the waveform in supply_ripple.txt of the run folder (seconds, volts per volt peak to peak).
.param ripple_vpp=0
.param ripple_hz=100e6
.param ripple_file=0
.if (ripple_file == 1)
Vdd vdd_source 0 {vdd}
Aripple [%vd(vdd vdd_source)] supply_ripple
.model supply_ripple filesource (file="supply_ripple.txt" amploffset=[0] amplscale=[{ripple_vpp}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.elseif (ripple_vpp > 0)
Vdd vdd 0 dc {vdd} sin({vdd} {ripple_vpp/2} {ripple_hz})
.else
Vdd vdd 0 {vdd}
.endif
Vtune vtune 0 {vtune}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}

* CODES AND TAP
* Register outputs for both interpolators and the tap weight, written for this run.
.include lane_codes.inc

* LOGIC
* The PRBS and the 16:8 stage run in Icarus on the lane's own 90 degree phase. The model's delay is
* the routed logic's clock-to-output of its stream registers at the corner, set by the bench.
.param stream_delay=40p
Vreset reset_source 0 pwl(0 0 {treset} 0 {treset+15p} {vdd})
Rreset reset_source reset_n {50*rscale}
Creset reset_n 0 {1f*cscale}
Ain [ck90 reset_n] [ck90_d reset_n_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Alogic [ck90_d reset_n_d] [st7_d st6_d st5_d st4_d st3_d st2_d st1_d st0_d] lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_cosim.vvp"] delay={stream_delay}
Aout [st0_d st1_d st2_d st3_d st4_d st5_d st6_d st7_d] [st0 st1 st2 st3 st4 st5 st6 st7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
Clogic_clock ck90 0 {2f*cscale}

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

* CHANNEL AND FAR-END TERMINATION
Xchannel pad_p pad_n far_p far_n a1_near_p a1_near_n a1_far_p a1_far_n a2_near_p a2_near_n a2_far_p a2_far_n stripline
Rfar far_p far_n 100

* AGGRESSORS
* Bench sources behind 50 ohm a leg, each pair terminated at its far end.
.include aggressors.inc
Ra1_p a1_source_p a1_near_p 50
Ra1_n a1_source_n a1_near_n 50
Ra2_p a2_source_p a2_near_p 50
Ra2_n a2_source_n a2_near_n 50
Ra1_far a1_far_p a1_far_n 100
Ra2_far a2_far_p a2_far_n 100

* START
* The tank starts from a differential kick and the divider's first latches from a small offset.
.ic v(xlane.ckp)=0.36 v(xlane.ckn)=0.30 v(xlane.xdiv.m1_p)=0.60 v(xlane.xdiv.m1_n)=0.30 v(xlane.xdiv.m2_p)=0.60 v(xlane.xdiv.m2_n)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xlane.xtank.vt)={vtune}

* Only the vectors that the evaluation reads are kept, because ngspice holds every saved vector in
* memory and the channel ladder alone has thousands of nodes.
.save v(xlane.ckp) v(xlane.ckn) v(far_p) v(far_n) v(pad_p) v(pad_n) i(vdd)
* The digital bridges make ngspice drop its truncation-error tolerance (trtol) from 7 to 1, and
* xtrtol restores it. With the 2 ps step limit the run costs half, and the eye moves by 0.2 %.
*@ supply_start xlane.
.tran 1p {tstop} 0 2p uic
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata lane.txt v(xlane.ckp) v(xlane.ckn) v(far_p) v(far_n) v(pad_p) v(pad_n) i(vdd)
.endc
.end
