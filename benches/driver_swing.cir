driver pad swing on the tank, 11110000

* SUPPLY AND TUNING
.param vtune=0.3
Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* TANK
Xtank ckp ckn vtune vdd 0 tank
.ic v(ckp)=0.5 v(ckn)=0.15

* DATA TIMING
* period is the tank's own period and phase a rising crossing of ckp - ckn after settling,
* both measured in earlier runs of the same tank. Stream A changes mid-way through B's half
* period and B mid-way through A's, as the retimers do.
.param period=125p
.param phase=1n
.param edge=17p
.param data_span={4*period}
.param a_delay={phase - period/4 - edge/2 - data_span*floor((phase - period/4 - edge/2)/data_span)}
.param b_delay={a_delay + period/2}

* STREAM DATA, 1100 ON EACH STREAM
Va_p a_p_src 0 pulse({vdd-0.3} {vdd} {a_delay} {edge} {edge} {2*period-edge} {data_span})
Va_n a_n_src 0 pulse({vdd} {vdd-0.3} {a_delay} {edge} {edge} {2*period-edge} {data_span})
Vb_p b_p_src 0 pulse({vdd-0.3} {vdd} {b_delay} {edge} {edge} {2*period-edge} {data_span})
Vb_n b_n_src 0 pulse({vdd} {vdd-0.3} {b_delay} {edge} {edge} {2*period-edge} {data_span})
Ra_p a_p_src a_p {50*rscale}
Ra_n a_n_src a_n {50*rscale}
Rb_p b_p_src b_p {50*rscale}
Rb_n b_n_src b_n {50*rscale}

* TAP LATCH OUTPUTS
* at carries b one half period late and bt carries a one half period late.
Vat_p at_p_src 0 pulse({vdd-0.3} {vdd} {b_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vat_n at_n_src 0 pulse({vdd} {vdd-0.3} {b_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vbt_p bt_p_src 0 pulse({vdd-0.3} {vdd} {a_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Vbt_n bt_n_src 0 pulse({vdd} {vdd-0.3} {a_delay+period/2} {edge} {edge} {2*period-edge} {data_span})
Rat_p at_p_src at_p {50*rscale}
Rat_n at_n_src at_n {50*rscale}
Rbt_p bt_p_src bt_p {50*rscale}
Rbt_n bt_n_src bt_n {50*rscale}

* TAP CODE
.param tap_code=0
Vtap3 tap3 0 {vdd*(floor(tap_code/8) - 2*floor(tap_code/16))}
Vtap2 tap2 0 {vdd*(floor(tap_code/4) - 2*floor(tap_code/8))}
Vtap1 tap1 0 {vdd*(floor(tap_code/2) - 2*floor(tap_code/4))}
Vtap0 tap0 0 {vdd*(tap_code - 2*floor(tap_code/2))}

* DRIVER AND PADS
Xdriver a_p a_n b_p b_n at_p at_n bt_p bt_n ckp ckn tap3 tap2 tap1 tap0 pad_p pad_n vdd 0 driver
Cpad1 pad_p 0 {150f*cscale}
Cpad2 pad_n 0 {150f*cscale}
Rterm pad_p pad_n {100*rscale}

* RUN
.save v(ckp) v(ckn) v(pad_p) v(pad_n) @n.xdriver.nca[ids] @n.xdriver.ncb[ids]
.tran 0.5p 2.5n 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata driver_swing.txt v(ckp) v(ckn) v(pad_p) v(pad_n) @n.xdriver.nca[ids] @n.xdriver.ncb[ids]
let pad_diff = v(pad_p) - v(pad_n)
meas tran pad_diff_pp pp pad_diff from=1n to=2.5n
meas tran tail_a_max max @n.xdriver.nca[ids] from=1n to=2.5n
.endc

.end
