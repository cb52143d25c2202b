retimer swing and aperture

.param vtune=0.1
.param band=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vret vddr 0 {vdd}

* TANK
* The bench sets vtune from short runs of this netlist, data running, so that the tank sits on
* 8 GHz at every corner.
Vddtank vddtank 0 {vdd}
Vtune vtune 0 {vtune}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*floor(band/2)}
Xsupply vtank vbn vddtank 0 tank_supply
Xtank ckp ckn vtune band0 band1 vtank 0 tank

* DATA
* One 80 ps pulse every 385 ps, about three tank periods plus 10 ps. The tank runs free, so each
* edge walks several times through the tank period whatever its exact frequency. The source is
* the mux load, 0.3 V below vdd when low.
Vdp dp_s 0 pulse({vdd-0.3} {vdd} 1000p 20p 20p 80p 385p)
Vdn dn_s 0 pulse({vdd} {vdd-0.3} 1000p 20p 20p 80p 385p)
Rdp dp_s d_p {400*rscale}
Rdn dn_s d_n {400*rscale}

* RETIMER A AND ITS TAP LATCH
Xbias vbn vdd 0 bias
Xretime d_p d_n ckn ckp q_p q_n vbn vddr 0 retimer
Xtap q_p q_n ckp ckn t_p t_n vbn vdd 0 retimer

* DRIVER
* Stream B and its tap input sit at static CML levels, and the tap weight is 8 of 15.
Vbp b_p 0 {vdd}
Vbn b_n 0 {vdd-0.3}
Xdriver q_p q_n b_p b_n b_p b_n t_p t_n ckp ckn vdd 0 0 0 pad_p pad_n vdd 0 driver
Cpad1 pad_p 0 {150f*cscale}
Cpad2 pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* WIRES
Cw1 d_p 0 {0.15f*wire_local*cscale}
Cw2 d_n 0 {0.15f*wire_local*cscale}
Cw3 q_p 0 {0.15f*wire_local*cscale}
Cw4 q_n 0 {0.15f*wire_local*cscale}
Cw5 t_p 0 {0.15f*wire_local*cscale}
Cw6 t_n 0 {0.15f*wire_local*cscale}

* START
.ic v(ckp)=0.36 v(ckn)=0.30
* The varactor's tuning node starts at vtune rather than charging through its feed.
.ic v(xtank.vt)={vtune}

* RUN
* The analysis sits in the control block, so that the tuning runs can take the netlist alone.
*@ supply_start
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 24n 0 1p uic
meas tran retimer_current_a avg i(vret) from=2n to=24n
let retimer_current_ma = -1000*retimer_current_a
print retimer_current_ma
wrdata retimer.dat v(ckp) v(ckn) v(d_p) v(d_n) v(q_p) v(q_n)
.endc
.end
