edge sampler offset and output valid window

* SUPPLY
Vdd vdd 0 {vdd}

* TANK STAND-IN
* Rail-to-rail 8 GHz sinusoids through 100 ohm. ckn starts low, because the SR latch finds no
* operating point with its clock at mid-rail.
Vckp ckp_s 0 sin({vdd/2} {vdd/2} 8G 0 0 90)
Vckn ckn_s 0 sin({vdd/2} {vdd/2} 8G 0 0 270)
Rckp ckp_s ckp 100
Rckn ckn_s ckn 100

* INPUT
* A differential ramp from -16 mV to +16 mV and back, 1 mV a tank period, then a 4 GHz square
* wave of 10 mV either way. The common mode is that of the mux output, and the source is the mux
* load. The sampler decides as ckn rises through ckp, 31.25 ps into each tank period, and each
* square wave edge starts midway between two decisions, 93.75 ps into the period, so that every
* decision on the square wave sees the full 10 mV.
Vcm cm 0 {vdd-0.15}
Vip in_ps cm pwl(0 -8m 0.5n -8m 4.5n 8m 8.5n -8m 8.59375n -8m 8.5975n 5m 8.71875n 5m 8.7225n -5m 8.84375n -5m 8.8475n 5m r=8.5975n)
Vin in_ns cm pwl(0 8m 0.5n 8m 4.5n -8m 8.5n 8m 8.59375n 8m 8.5975n -5m 8.71875n -5m 8.7225n 5m 8.84375n 5m 8.8475n -5m r=8.5975n)
Rip in_ps in_p {400*rscale}
Rin in_ns in_n {400*rscale}

* SAMPLER AND CAPTURE FLOP
* The capture clock is held high, so the flop only loads the sampler output.
Xedge in_p in_n ckn edge vdd 0 edge_sampler
Xcapture 0 vdd vdd edge edge_q DFFHQNx1_ASAP7_75t_R

* WIRES
Cw1 in_p 0 {0.15f*wire_local*cscale}
Cw2 in_n 0 {0.15f*wire_local*cscale}
Cw3 edge 0 {0.15f*wire_local*cscale}

* RUN
.tran 0.5p 11.5n 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata edge_sampler.dat v(vdd) v(ckp) v(ckn) v(in_ps) v(in_ns) v(edge)
.endc
.end
