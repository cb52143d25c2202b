.subckt interpolator i_p i_n q_p q_n quad1 quad0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30
+ oi_p oi_n oq_p oq_n vbn vdd vss

* QUADRANT DECODE
Nq1p q1b quad1 vdd vdd pmos_lvt nfin=1           $ static select, smallest device
Nq1n q1b quad1 vss vss nmos_lvt nfin=1
Nq0p q0b quad0 vdd vdd pmos_lvt nfin=1
Nq0n q0b quad0 vss vss nmos_lvt nfin=1

* POLARITY BY QUAD1
* PMOS pass gates are used because the CML levels sit near vdd, where an NMOS gate has no drive.
* Their gates sit at vss, so the divider's low level (0.25 V at the slow corner) is passed with
* little overdrive.
Npi1 a_p quad1 i_p vdd pmos_slvt nfin=8           $ slvt and wide, so the low level still passes at the slow corner
Npi2 a_p q1b i_n vdd pmos_slvt nfin=8
Npi3 a_n quad1 i_n vdd pmos_slvt nfin=8
Npi4 a_n q1b i_p vdd pmos_slvt nfin=8
Npq1 b_p quad1 q_p vdd pmos_slvt nfin=8
Npq2 b_p q1b q_n vdd pmos_slvt nfin=8
Npq3 b_n quad1 q_n vdd pmos_slvt nfin=8
Npq4 b_n q1b q_p vdd pmos_slvt nfin=8

* PHASE SELECT BY QUAD0
* x carries the quadrant's own phase and y the phase 90 degrees later.
Nsx1 xr_p quad0 a_p vdd pmos_slvt nfin=8          $ same as the polarity gates
Nsx2 xr_p q0b b_p vdd pmos_slvt nfin=8
Nsx3 xr_n quad0 a_n vdd pmos_slvt nfin=8
Nsx4 xr_n q0b b_n vdd pmos_slvt nfin=8
Nsy1 yr_p quad0 b_p vdd pmos_slvt nfin=8
Nsy2 yr_p q0b a_n vdd pmos_slvt nfin=8
Nsy3 yr_n quad0 b_n vdd pmos_slvt nfin=8
Nsy4 yr_n q0b a_p vdd pmos_slvt nfin=8

* INPUT FILTER
* The capacitors sit across each pair, not to vss, so the common mode of x and y follows the
* divider within tens of picoseconds from power-up and only the differential phase is filtered.
Rfx1 xr_p x_p {13k*rscale}                $ with shunt and capacitor, about a tenth of the swing reaches the pairs
Rfx2 xr_n x_n {13k*rscale}
Rfy1 yr_p y_p {13k*rscale}
Rfy2 yr_n y_n {13k*rscale}
Rshx x_p x_n {20k*rscale}                 $ keeps the pairs in their linear range
Rshy y_p y_n {20k*rscale}
Cfx x_p x_n {25f*cscale}                   $ near sine, 20 to 80 % above 110 ps at the fast corner
Cfy y_p y_n {25f*cscale}

* OI MIXER LOADS
Rloi1 vdd moi_p {3k*rscale}             $ mixer gain near 2 at the slow corner, code 0
Rloi2 vdd moi_n {3k*rscale}

* OI MIXER PAIRS
* The base pair takes the quadrant's phase and the step pair the next phase less the
* quadrant's phase, each side of the step pair summing two half devices. Every gate pair is
* differential, so neither the common mode of the divider nor its ripple reaches the output.
Noib1 moi_n x_p toib vss nmos_lvt nfin=16       $ weak inversion, so gm follows the tail
Noib2 moi_p x_n toib vss nmos_lvt nfin=16
Noik1 moi_n y_p toik vss nmos_lvt nfin=16       $ half of a side, same density as the base pair
Noik2 moi_n x_n toik vss nmos_lvt nfin=16
Noik3 moi_p y_n toik vss nmos_lvt nfin=16
Noik4 moi_p x_p toik vss nmos_lvt nfin=16

* OI MIXER WEIGHTS
* One tail is shared by the base pair, through 16 units, and the step pair, through one unit
* for each step line that is high. The base pair sees the full phase and the step pair half
* of a difference, so at 32 units the quadrant's phase cancels. The unit resistors are graded
* against the base so that the steps come out even, because the step pair's lower current
* raises its source and its gm per ampere and would otherwise crowd the phase into the first
* codes.
Noit noi vbn vss vss nmos_lvt nfin=16           $ 4 x Iref, limits only at the high codes
Roif toib noi {2.06k*rscale}             $ 16 units and 9 %, code 31 short of the next quadrant at the fast corner, the edge step under 8 ps at the slow one
Nois0 toik s0 uoi0 vss nmos_lvt nfin=2       $ one unit, two fins to stay well below its resistor
Rois0 uoi0 noi {74.2k*rscale}          $ graded, see above
Nois1 toik s1 uoi1 vss nmos_lvt nfin=2
Rois1 uoi1 noi {64.8k*rscale}
Nois2 toik s2 uoi2 vss nmos_lvt nfin=2
Rois2 uoi2 noi {61.8k*rscale}
Nois3 toik s3 uoi3 vss nmos_lvt nfin=2
Rois3 uoi3 noi {60.6k*rscale}
Nois4 toik s4 uoi4 vss nmos_lvt nfin=2
Rois4 uoi4 noi {59.8k*rscale}
Nois5 toik s5 uoi5 vss nmos_lvt nfin=2
Rois5 uoi5 noi {59.3k*rscale}
Nois6 toik s6 uoi6 vss nmos_lvt nfin=2
Rois6 uoi6 noi {59.1k*rscale}
Nois7 toik s7 uoi7 vss nmos_lvt nfin=2
Rois7 uoi7 noi {58.8k*rscale}
Nois8 toik s8 uoi8 vss nmos_lvt nfin=2
Rois8 uoi8 noi {58.4k*rscale}
Nois9 toik s9 uoi9 vss nmos_lvt nfin=2
Rois9 uoi9 noi {57.8k*rscale}
Nois10 toik s10 uoi10 vss nmos_lvt nfin=2
Rois10 uoi10 noi {57.2k*rscale}
Nois11 toik s11 uoi11 vss nmos_lvt nfin=2
Rois11 uoi11 noi {56.0k*rscale}
Nois12 toik s12 uoi12 vss nmos_lvt nfin=2
Rois12 uoi12 noi {54.7k*rscale}
Nois13 toik s13 uoi13 vss nmos_lvt nfin=2
Rois13 uoi13 noi {53.1k*rscale}
Nois14 toik s14 uoi14 vss nmos_lvt nfin=2
Rois14 uoi14 noi {51.1k*rscale}
Nois15 toik s15 uoi15 vss nmos_lvt nfin=2
Rois15 uoi15 noi {48.9k*rscale}
Nois16 toik s16 uoi16 vss nmos_lvt nfin=2
Rois16 uoi16 noi {46.4k*rscale}
Nois17 toik s17 uoi17 vss nmos_lvt nfin=2
Rois17 uoi17 noi {43.6k*rscale}
Nois18 toik s18 uoi18 vss nmos_lvt nfin=2
Rois18 uoi18 noi {40.7k*rscale}
Nois19 toik s19 uoi19 vss nmos_lvt nfin=2
Rois19 uoi19 noi {37.6k*rscale}
Nois20 toik s20 uoi20 vss nmos_lvt nfin=2
Rois20 uoi20 noi {34.5k*rscale}
Nois21 toik s21 uoi21 vss nmos_lvt nfin=2
Rois21 uoi21 noi {31.5k*rscale}
Nois22 toik s22 uoi22 vss nmos_lvt nfin=2
Rois22 uoi22 noi {28.4k*rscale}
Nois23 toik s23 uoi23 vss nmos_lvt nfin=2
Rois23 uoi23 noi {25.4k*rscale}
Nois24 toik s24 uoi24 vss nmos_lvt nfin=2
Rois24 uoi24 noi {22.9k*rscale}
Nois25 toik s25 uoi25 vss nmos_lvt nfin=2
Rois25 uoi25 noi {20.2k*rscale}
Nois26 toik s26 uoi26 vss nmos_lvt nfin=2
Rois26 uoi26 noi {18.0k*rscale}
Nois27 toik s27 uoi27 vss nmos_lvt nfin=2
Rois27 uoi27 noi {15.9k*rscale}
Nois28 toik s28 uoi28 vss nmos_lvt nfin=2
Rois28 uoi28 noi {14.1k*rscale}
Nois29 toik s29 uoi29 vss nmos_lvt nfin=2
Rois29 uoi29 noi {12.4k*rscale}
Nois30 toik s30 uoi30 vss nmos_lvt nfin=2
Rois30 uoi30 noi {10.9k*rscale}

* OI OUTPUT STAGES
Rcoi1 vdd coi_n {4k*rscale}            $ 0.4 V swing at the full tail, CML high level vdd
Rcoi2 vdd coi_p {4k*rscale}
Ncoi1 coi_n moi_p hoi vss nmos_lvt nfin=48        $ weak inversion for the most gain from the mixer's load drop
Ncoi2 coi_p moi_n hoi vss nmos_lvt nfin=48
Rcoit hoi vss {4k*rscale}              $ about 2 x Iref from the mixer's common mode, saves a device
Rooi1 vdd oi_n {4k*rscale}             $ same as the first stage, now limiting
Rooi2 vdd oi_p {4k*rscale}
Nooi1 oi_n coi_p goi vss nmos_lvt nfin=48
Nooi2 oi_p coi_n goi vss nmos_lvt nfin=48
Nooit goi vbn vss vss nmos_lvt nfin=8

* OQ MIXER LOADS
Rloq1 vdd moq_p {3k*rscale}             $ mixer gain near 2 at the slow corner, code 0
Rloq2 vdd moq_n {3k*rscale}

* OQ MIXER PAIRS
Noqb1 moq_n y_p toqb vss nmos_lvt nfin=16       $ weak inversion, so gm follows the tail
Noqb2 moq_p y_n toqb vss nmos_lvt nfin=16
Noqk1 moq_n x_n toqk vss nmos_lvt nfin=16       $ half of a side, same density as the base pair
Noqk2 moq_n y_n toqk vss nmos_lvt nfin=16
Noqk3 moq_p x_p toqk vss nmos_lvt nfin=16
Noqk4 moq_p y_p toqk vss nmos_lvt nfin=16

* OQ MIXER WEIGHTS
Noqt noq vbn vss vss nmos_lvt nfin=16           $ 4 x Iref, limits only at the high codes
Roqf toqb noq {2.06k*rscale}             $ as Roif
Noqs0 toqk s0 uoq0 vss nmos_lvt nfin=2       $ one unit, two fins to stay well below its resistor
Roqs0 uoq0 noq {74.2k*rscale}          $ graded, see above
Noqs1 toqk s1 uoq1 vss nmos_lvt nfin=2
Roqs1 uoq1 noq {64.8k*rscale}
Noqs2 toqk s2 uoq2 vss nmos_lvt nfin=2
Roqs2 uoq2 noq {61.8k*rscale}
Noqs3 toqk s3 uoq3 vss nmos_lvt nfin=2
Roqs3 uoq3 noq {60.6k*rscale}
Noqs4 toqk s4 uoq4 vss nmos_lvt nfin=2
Roqs4 uoq4 noq {59.8k*rscale}
Noqs5 toqk s5 uoq5 vss nmos_lvt nfin=2
Roqs5 uoq5 noq {59.3k*rscale}
Noqs6 toqk s6 uoq6 vss nmos_lvt nfin=2
Roqs6 uoq6 noq {59.1k*rscale}
Noqs7 toqk s7 uoq7 vss nmos_lvt nfin=2
Roqs7 uoq7 noq {58.8k*rscale}
Noqs8 toqk s8 uoq8 vss nmos_lvt nfin=2
Roqs8 uoq8 noq {58.4k*rscale}
Noqs9 toqk s9 uoq9 vss nmos_lvt nfin=2
Roqs9 uoq9 noq {57.8k*rscale}
Noqs10 toqk s10 uoq10 vss nmos_lvt nfin=2
Roqs10 uoq10 noq {57.2k*rscale}
Noqs11 toqk s11 uoq11 vss nmos_lvt nfin=2
Roqs11 uoq11 noq {56.0k*rscale}
Noqs12 toqk s12 uoq12 vss nmos_lvt nfin=2
Roqs12 uoq12 noq {54.7k*rscale}
Noqs13 toqk s13 uoq13 vss nmos_lvt nfin=2
Roqs13 uoq13 noq {53.1k*rscale}
Noqs14 toqk s14 uoq14 vss nmos_lvt nfin=2
Roqs14 uoq14 noq {51.1k*rscale}
Noqs15 toqk s15 uoq15 vss nmos_lvt nfin=2
Roqs15 uoq15 noq {48.9k*rscale}
Noqs16 toqk s16 uoq16 vss nmos_lvt nfin=2
Roqs16 uoq16 noq {46.4k*rscale}
Noqs17 toqk s17 uoq17 vss nmos_lvt nfin=2
Roqs17 uoq17 noq {43.6k*rscale}
Noqs18 toqk s18 uoq18 vss nmos_lvt nfin=2
Roqs18 uoq18 noq {40.7k*rscale}
Noqs19 toqk s19 uoq19 vss nmos_lvt nfin=2
Roqs19 uoq19 noq {37.6k*rscale}
Noqs20 toqk s20 uoq20 vss nmos_lvt nfin=2
Roqs20 uoq20 noq {34.5k*rscale}
Noqs21 toqk s21 uoq21 vss nmos_lvt nfin=2
Roqs21 uoq21 noq {31.5k*rscale}
Noqs22 toqk s22 uoq22 vss nmos_lvt nfin=2
Roqs22 uoq22 noq {28.4k*rscale}
Noqs23 toqk s23 uoq23 vss nmos_lvt nfin=2
Roqs23 uoq23 noq {25.4k*rscale}
Noqs24 toqk s24 uoq24 vss nmos_lvt nfin=2
Roqs24 uoq24 noq {22.9k*rscale}
Noqs25 toqk s25 uoq25 vss nmos_lvt nfin=2
Roqs25 uoq25 noq {20.2k*rscale}
Noqs26 toqk s26 uoq26 vss nmos_lvt nfin=2
Roqs26 uoq26 noq {18.0k*rscale}
Noqs27 toqk s27 uoq27 vss nmos_lvt nfin=2
Roqs27 uoq27 noq {15.9k*rscale}
Noqs28 toqk s28 uoq28 vss nmos_lvt nfin=2
Roqs28 uoq28 noq {14.1k*rscale}
Noqs29 toqk s29 uoq29 vss nmos_lvt nfin=2
Roqs29 uoq29 noq {12.4k*rscale}
Noqs30 toqk s30 uoq30 vss nmos_lvt nfin=2
Roqs30 uoq30 noq {10.9k*rscale}

* OQ OUTPUT STAGES
Rcoq1 vdd coq_n {4k*rscale}            $ 0.4 V swing at the full tail, CML high level vdd
Rcoq2 vdd coq_p {4k*rscale}
Ncoq1 coq_n moq_p hoq vss nmos_lvt nfin=48        $ weak inversion for the most gain from the mixer's load drop
Ncoq2 coq_p moq_n hoq vss nmos_lvt nfin=48
Rcoqt hoq vss {4k*rscale}              $ about 2 x Iref from the mixer's common mode, saves a device
Rooq1 vdd oq_n {4k*rscale}             $ same as the first stage, now limiting
Rooq2 vdd oq_p {4k*rscale}
Nooq1 oq_n coq_p goq vss nmos_lvt nfin=48
Nooq2 oq_p coq_n goq vss nmos_lvt nfin=48
Nooqt goq vbn vss vss nmos_lvt nfin=8

* WIRES
Cw1 q1b vss {0.15f*wire_local*cscale}
Cw2 q0b vss {0.15f*wire_local*cscale}
Cw3 a_p vss {0.15f*wire_local*cscale}
Cw4 a_n vss {0.15f*wire_local*cscale}
Cw5 b_p vss {0.15f*wire_local*cscale}
Cw6 b_n vss {0.15f*wire_local*cscale}
Cw7 xr_p vss {0.15f*wire_local*cscale}
Cw8 xr_n vss {0.15f*wire_local*cscale}
Cw9 yr_p vss {0.15f*wire_local*cscale}
Cw10 yr_n vss {0.15f*wire_local*cscale}
Cw11 x_p vss {0.15f*wire_local*cscale}
Cw12 x_n vss {0.15f*wire_local*cscale}
Cw13 y_p vss {0.15f*wire_local*cscale}
Cw14 y_n vss {0.15f*wire_local*cscale}
Cw16 moi_p vss {0.15f*wire_local*cscale}
Cw17 moi_n vss {0.15f*wire_local*cscale}
Cw18 toib vss {0.15f*wire_local*cscale}
Cw19 toik vss {0.15f*wire_local*cscale}
Cw20 noi vss {0.15f*wire_local*cscale}
Cw22 coi_p vss {0.15f*wire_local*cscale}
Cw23 coi_n vss {0.15f*wire_local*cscale}
Cw24 hoi vss {0.15f*wire_local*cscale}
Cw25 goi vss {0.15f*wire_local*cscale}
Cw26 uoi0 vss {0.15f*wire_local*cscale}
Cw27 uoi1 vss {0.15f*wire_local*cscale}
Cw28 uoi2 vss {0.15f*wire_local*cscale}
Cw29 uoi3 vss {0.15f*wire_local*cscale}
Cw30 uoi4 vss {0.15f*wire_local*cscale}
Cw31 uoi5 vss {0.15f*wire_local*cscale}
Cw32 uoi6 vss {0.15f*wire_local*cscale}
Cw33 uoi7 vss {0.15f*wire_local*cscale}
Cw34 uoi8 vss {0.15f*wire_local*cscale}
Cw35 uoi9 vss {0.15f*wire_local*cscale}
Cw36 uoi10 vss {0.15f*wire_local*cscale}
Cw37 uoi11 vss {0.15f*wire_local*cscale}
Cw38 uoi12 vss {0.15f*wire_local*cscale}
Cw39 uoi13 vss {0.15f*wire_local*cscale}
Cw40 uoi14 vss {0.15f*wire_local*cscale}
Cw41 uoi15 vss {0.15f*wire_local*cscale}
Cw42 uoi16 vss {0.15f*wire_local*cscale}
Cw43 uoi17 vss {0.15f*wire_local*cscale}
Cw44 uoi18 vss {0.15f*wire_local*cscale}
Cw45 uoi19 vss {0.15f*wire_local*cscale}
Cw46 uoi20 vss {0.15f*wire_local*cscale}
Cw47 uoi21 vss {0.15f*wire_local*cscale}
Cw48 uoi22 vss {0.15f*wire_local*cscale}
Cw49 uoi23 vss {0.15f*wire_local*cscale}
Cw50 uoi24 vss {0.15f*wire_local*cscale}
Cw51 uoi25 vss {0.15f*wire_local*cscale}
Cw52 uoi26 vss {0.15f*wire_local*cscale}
Cw53 uoi27 vss {0.15f*wire_local*cscale}
Cw54 uoi28 vss {0.15f*wire_local*cscale}
Cw55 uoi29 vss {0.15f*wire_local*cscale}
Cw56 uoi30 vss {0.15f*wire_local*cscale}
Cw57 moq_p vss {0.15f*wire_local*cscale}
Cw58 moq_n vss {0.15f*wire_local*cscale}
Cw59 toqb vss {0.15f*wire_local*cscale}
Cw60 toqk vss {0.15f*wire_local*cscale}
Cw61 noq vss {0.15f*wire_local*cscale}
Cw63 coq_p vss {0.15f*wire_local*cscale}
Cw64 coq_n vss {0.15f*wire_local*cscale}
Cw65 hoq vss {0.15f*wire_local*cscale}
Cw66 goq vss {0.15f*wire_local*cscale}
Cw67 uoq0 vss {0.15f*wire_local*cscale}
Cw68 uoq1 vss {0.15f*wire_local*cscale}
Cw69 uoq2 vss {0.15f*wire_local*cscale}
Cw70 uoq3 vss {0.15f*wire_local*cscale}
Cw71 uoq4 vss {0.15f*wire_local*cscale}
Cw72 uoq5 vss {0.15f*wire_local*cscale}
Cw73 uoq6 vss {0.15f*wire_local*cscale}
Cw74 uoq7 vss {0.15f*wire_local*cscale}
Cw75 uoq8 vss {0.15f*wire_local*cscale}
Cw76 uoq9 vss {0.15f*wire_local*cscale}
Cw77 uoq10 vss {0.15f*wire_local*cscale}
Cw78 uoq11 vss {0.15f*wire_local*cscale}
Cw79 uoq12 vss {0.15f*wire_local*cscale}
Cw80 uoq13 vss {0.15f*wire_local*cscale}
Cw81 uoq14 vss {0.15f*wire_local*cscale}
Cw82 uoq15 vss {0.15f*wire_local*cscale}
Cw83 uoq16 vss {0.15f*wire_local*cscale}
Cw84 uoq17 vss {0.15f*wire_local*cscale}
Cw85 uoq18 vss {0.15f*wire_local*cscale}
Cw86 uoq19 vss {0.15f*wire_local*cscale}
Cw87 uoq20 vss {0.15f*wire_local*cscale}
Cw88 uoq21 vss {0.15f*wire_local*cscale}
Cw89 uoq22 vss {0.15f*wire_local*cscale}
Cw90 uoq23 vss {0.15f*wire_local*cscale}
Cw91 uoq24 vss {0.15f*wire_local*cscale}
Cw92 uoq25 vss {0.15f*wire_local*cscale}
Cw93 uoq26 vss {0.15f*wire_local*cscale}
Cw94 uoq27 vss {0.15f*wire_local*cscale}
Cw95 uoq28 vss {0.15f*wire_local*cscale}
Cw96 uoq29 vss {0.15f*wire_local*cscale}
Cw97 uoq30 vss {0.15f*wire_local*cscale}
Cw98 oi_p vss {0.15f*wire_local*cscale}
Cw99 oi_n vss {0.15f*wire_local*cscale}
Cw100 oq_p vss {0.15f*wire_local*cscale}
Cw101 oq_n vss {0.15f*wire_local*cscale}
.ends
