.subckt driver a_p a_n b_p b_n at_p at_n bt_p bt_n ckp ckn tap3 tap2 tap1 tap0 pad_p pad_n vdd vss

* LOADS
Rload1 vdd pad_p {50*rscale}                     $ 50 ohm back termination
Rload2 vdd pad_n {50*rscale}

* STREAM A
Na1 pad_n a_p sa vss nmos_lvt nfin=800            $ full steering with 0.3 V in, off side under 0.25 mA
Na2 pad_p a_n sa vss nmos_lvt nfin=800
Nca sa ckp vss vss nmos_slvt nfin=420             $ 8.6 mA at ckp = vdd, ss, 0.17 V across it

* STREAM B
Nb1 pad_n b_p sb vss nmos_lvt nfin=800            $ same as stream A
Nb2 pad_p b_n sb vss nmos_lvt nfin=800
Ncb sb ckn vss vss nmos_slvt nfin=420             $ same as stream A

* TAP PAIRS
* The tap pairs are cross-wired so that a high tap input pulls its own pad down and the
* previous bit is subtracted.
Nta1 pad_p at_p ta vss nmos_lvt nfin=400          $ holds ta up so that the steps stay near linear
Nta2 pad_n at_n ta vss nmos_lvt nfin=400
Ntb1 pad_p bt_p tb vss nmos_lvt nfin=400
Ntb2 pad_n bt_n tb vss nmos_lvt nfin=400

* TAP WEIGHTS
* Each weight has one code switch shared by its ckp and ckn clock devices, which never
* conduct together except near the crossing.
Nka0 ta ckp s0 vss nmos_slvt nfin=9              $ one step, code 15 gives a quarter of the main tail
Nkb0 tb ckn s0 vss nmos_slvt nfin=9
Nsw0 s0 tap0 vss vss nmos_slvt nfin=13            $ 70 mV across it at full tap, ss
Nka1 ta ckp s1 vss nmos_slvt nfin=18              $ two steps
Nkb1 tb ckn s1 vss nmos_slvt nfin=18
Nsw1 s1 tap1 vss vss nmos_slvt nfin=26
Nka2 ta ckp s2 vss nmos_slvt nfin=36              $ four steps
Nkb2 tb ckn s2 vss nmos_slvt nfin=36
Nsw2 s2 tap2 vss vss nmos_slvt nfin=52
Nka3 ta ckp s3 vss nmos_slvt nfin=72              $ eight steps
Nkb3 tb ckn s3 vss nmos_slvt nfin=72
Nsw3 s3 tap3 vss vss nmos_slvt nfin=104

* WIRES
Cwck1 ckp vss {2f*wire_tank*cscale}
Cwck2 ckn vss {2f*wire_tank*cscale}
Cw1 pad_p vss {0.15f*wire_local*cscale}
Cw2 pad_n vss {0.15f*wire_local*cscale}
Cw3 sa vss {0.15f*wire_local*cscale}
Cw4 sb vss {0.15f*wire_local*cscale}
Cw5 ta vss {0.15f*wire_local*cscale}
Cw6 tb vss {0.15f*wire_local*cscale}
Cw7 s0 vss {0.15f*wire_local*cscale}
Cw8 s1 vss {0.15f*wire_local*cscale}
Cw9 s2 vss {0.15f*wire_local*cscale}
Cw10 s3 vss {0.15f*wire_local*cscale}
.ends
