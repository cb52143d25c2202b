.subckt interpolator i_p i_n q_p q_n quad1 quad0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30
+ oi_p oi_n oq_p oq_n vbn vdd vss

* QUADRANT DECODE
Nq1p q1b quad1 vdd vdd pmos_lvt nfin=1           $ static select, smallest device
Nq1n q1b quad1 vss vss nmos_lvt nfin=1
Nq0p q0b quad0 vdd vdd pmos_lvt nfin=1
Nq0n q0b quad0 vss vss nmos_lvt nfin=1

* POLARITY BY QUAD1
* PMOS pass gates are used because the CML levels sit near vdd, where an NMOS gate has no drive.
Npi1 a_p quad1 i_p vdd pmos_lvt nfin=2            $ on-resistance small against the filter resistor
Npi2 a_p q1b i_n vdd pmos_lvt nfin=2
Npi3 a_n quad1 i_n vdd pmos_lvt nfin=2
Npi4 a_n q1b i_p vdd pmos_lvt nfin=2
Npq1 b_p quad1 q_p vdd pmos_lvt nfin=2
Npq2 b_p q1b q_n vdd pmos_lvt nfin=2
Npq3 b_n quad1 q_n vdd pmos_lvt nfin=2
Npq4 b_n q1b q_p vdd pmos_lvt nfin=2

* PHASE SELECT BY QUAD0
* x carries the quadrant's own phase and y the phase 90 degrees later.
Nsx1 xr_p quad0 a_p vdd pmos_lvt nfin=2           $ same as the polarity gates
Nsx2 xr_p q0b b_p vdd pmos_lvt nfin=2
Nsx3 xr_n quad0 a_n vdd pmos_lvt nfin=2
Nsx4 xr_n q0b b_n vdd pmos_lvt nfin=2
Nsy1 yr_p quad0 b_p vdd pmos_lvt nfin=2
Nsy2 yr_p q0b a_n vdd pmos_lvt nfin=2
Nsy3 yr_n quad0 b_n vdd pmos_lvt nfin=2
Nsy4 yr_n q0b a_p vdd pmos_lvt nfin=2

* INPUT FILTER
Rfx1 xr_p x_p {13k*rscale}                $ with the shunt, a third of the swing reaches the pairs
Rfx2 xr_n x_n {13k*rscale}
Rfy1 yr_p y_p {13k*rscale}
Rfy2 yr_n y_n {13k*rscale}
Rshx x_p x_n {20k*rscale}                 $ keeps the pairs in their linear range
Rshy y_p y_n {20k*rscale}
Cfx1 x_p vss {40f*cscale}                  $ near sine, 20 to 80 % above 110 ps at the fast corner
Cfx2 x_n vss {40f*cscale}
Cfy1 y_p vss {40f*cscale}
Cfy2 y_n vss {40f*cscale}

* COMMON-MODE REFERENCE
Rcm1 x_p cm {20k*rscale}                 $ low enough that pair gate leakage leaves no offset
Rcm2 x_n cm {20k*rscale}
Rcm3 y_p cm {20k*rscale}
Rcm4 y_n cm {20k*rscale}
Ccm cm vss {50f*cscale}                    $ quiet at 2 GHz

* OI MIXER LOADS
Rloi1 vdd moi_p {2k*rscale}             $ 0.2 V common-mode drop at the full tail
Rloi2 vdd moi_n {2k*rscale}

* OI MIXER PAIRS
* The base pair takes the quadrant's phase against the common mode and the step pair the next
* phase against the quadrant's phase. With equal tails the quadrant's phase cancels, so the
* weights run from the quadrant's phase to the next one with no jump at the quadrant edge.
Noib1 moi_n x_p toib vss nmos_lvt nfin=32       $ weak inversion, so gm follows the tail
Noib2 moi_p cm toib vss nmos_lvt nfin=32
Noik1 moi_n y_p toik vss nmos_lvt nfin=32
Noik2 moi_p x_p toik vss nmos_lvt nfin=32

* OI MIXER WEIGHTS
* One tail is shared by the base pair, through 32 units, and the step pair, through one unit
* for each step line that is high. The unit resistors are graded against the base so that
* the steps come out even, because the step pair's lower current raises its source and its
* gm per ampere and would otherwise crowd the phase into the first codes.
Noit noi vbn vss vss nmos_lvt nfin=16                $ 4 x Iref
Noif toib vdd foi vss nmos_lvt nfin=32          $ 32 unit switches, always on
Roif foi noi {130k*rscale/32}
Nois0 toik s0 uoi0 vss nmos_lvt nfin=1       $ one unit, well below its resistor
Rois0 uoi0 noi {185k*rscale}          $ graded, see above
Nois1 toik s1 uoi1 vss nmos_lvt nfin=1
Rois1 uoi1 noi {200k*rscale}
Nois2 toik s2 uoi2 vss nmos_lvt nfin=1
Rois2 uoi2 noi {195k*rscale}
Nois3 toik s3 uoi3 vss nmos_lvt nfin=1
Rois3 uoi3 noi {192k*rscale}
Nois4 toik s4 uoi4 vss nmos_lvt nfin=1
Rois4 uoi4 noi {204k*rscale}
Nois5 toik s5 uoi5 vss nmos_lvt nfin=1
Rois5 uoi5 noi {215k*rscale}
Nois6 toik s6 uoi6 vss nmos_lvt nfin=1
Rois6 uoi6 noi {224k*rscale}
Nois7 toik s7 uoi7 vss nmos_lvt nfin=1
Rois7 uoi7 noi {231k*rscale}
Nois8 toik s8 uoi8 vss nmos_lvt nfin=1
Rois8 uoi8 noi {234k*rscale}
Nois9 toik s9 uoi9 vss nmos_lvt nfin=1
Rois9 uoi9 noi {235k*rscale}
Nois10 toik s10 uoi10 vss nmos_lvt nfin=1
Rois10 uoi10 noi {232k*rscale}
Nois11 toik s11 uoi11 vss nmos_lvt nfin=1
Rois11 uoi11 noi {227k*rscale}
Nois12 toik s12 uoi12 vss nmos_lvt nfin=1
Rois12 uoi12 noi {219k*rscale}
Nois13 toik s13 uoi13 vss nmos_lvt nfin=1
Rois13 uoi13 noi {210k*rscale}
Nois14 toik s14 uoi14 vss nmos_lvt nfin=1
Rois14 uoi14 noi {200k*rscale}
Nois15 toik s15 uoi15 vss nmos_lvt nfin=1
Rois15 uoi15 noi {188k*rscale}
Nois16 toik s16 uoi16 vss nmos_lvt nfin=1
Rois16 uoi16 noi {177k*rscale}
Nois17 toik s17 uoi17 vss nmos_lvt nfin=1
Rois17 uoi17 noi {166k*rscale}
Nois18 toik s18 uoi18 vss nmos_lvt nfin=1
Rois18 uoi18 noi {155k*rscale}
Nois19 toik s19 uoi19 vss nmos_lvt nfin=1
Rois19 uoi19 noi {144k*rscale}
Nois20 toik s20 uoi20 vss nmos_lvt nfin=1
Rois20 uoi20 noi {134k*rscale}
Nois21 toik s21 uoi21 vss nmos_lvt nfin=1
Rois21 uoi21 noi {125k*rscale}
Nois22 toik s22 uoi22 vss nmos_lvt nfin=1
Rois22 uoi22 noi {117k*rscale}
Nois23 toik s23 uoi23 vss nmos_lvt nfin=1
Rois23 uoi23 noi {109k*rscale}
Nois24 toik s24 uoi24 vss nmos_lvt nfin=1
Rois24 uoi24 noi {102k*rscale}
Nois25 toik s25 uoi25 vss nmos_lvt nfin=1
Rois25 uoi25 noi {95k*rscale}
Nois26 toik s26 uoi26 vss nmos_lvt nfin=1
Rois26 uoi26 noi {89k*rscale}
Nois27 toik s27 uoi27 vss nmos_lvt nfin=1
Rois27 uoi27 noi {84k*rscale}
Nois28 toik s28 uoi28 vss nmos_lvt nfin=1
Rois28 uoi28 noi {79k*rscale}
Nois29 toik s29 uoi29 vss nmos_lvt nfin=1
Rois29 uoi29 noi {74k*rscale}
Nois30 toik s30 uoi30 vss nmos_lvt nfin=1
Rois30 uoi30 noi {70k*rscale}

* OI OUTPUT STAGES
Rcoi1 vdd coi_n {4k*rscale}            $ 0.4 V swing at the full tail, CML high level vdd
Rcoi2 vdd coi_p {4k*rscale}
Ncoi1 coi_n moi_p hoi vss nmos_lvt nfin=48        $ weak inversion for the most gain from 0.2 V of load drop
Ncoi2 coi_p moi_n hoi vss nmos_lvt nfin=48
Ncoit hoi vbn vss vss nmos_lvt nfin=8           $ 2 x Iref
Rooi1 vdd oi_n {4k*rscale}             $ same as the first stage, now limiting
Rooi2 vdd oi_p {4k*rscale}
Nooi1 oi_n coi_p goi vss nmos_lvt nfin=48
Nooi2 oi_p coi_n goi vss nmos_lvt nfin=48
Nooit goi vbn vss vss nmos_lvt nfin=8

* OQ MIXER LOADS
Rloq1 vdd moq_p {2k*rscale}             $ 0.2 V common-mode drop at the full tail
Rloq2 vdd moq_n {2k*rscale}

* OQ MIXER PAIRS
Noqb1 moq_n y_p toqb vss nmos_lvt nfin=32       $ weak inversion, so gm follows the tail
Noqb2 moq_p cm toqb vss nmos_lvt nfin=32
Noqk1 moq_n x_n toqk vss nmos_lvt nfin=32
Noqk2 moq_p y_p toqk vss nmos_lvt nfin=32

* OQ MIXER WEIGHTS
Noqt noq vbn vss vss nmos_lvt nfin=16                $ 4 x Iref
Noqf toqb vdd foq vss nmos_lvt nfin=32          $ 32 unit switches, always on
Roqf foq noq {130k*rscale/32}
Noqs0 toqk s0 uoq0 vss nmos_lvt nfin=1       $ one unit, well below its resistor
Roqs0 uoq0 noq {185k*rscale}          $ graded, see above
Noqs1 toqk s1 uoq1 vss nmos_lvt nfin=1
Roqs1 uoq1 noq {200k*rscale}
Noqs2 toqk s2 uoq2 vss nmos_lvt nfin=1
Roqs2 uoq2 noq {195k*rscale}
Noqs3 toqk s3 uoq3 vss nmos_lvt nfin=1
Roqs3 uoq3 noq {192k*rscale}
Noqs4 toqk s4 uoq4 vss nmos_lvt nfin=1
Roqs4 uoq4 noq {204k*rscale}
Noqs5 toqk s5 uoq5 vss nmos_lvt nfin=1
Roqs5 uoq5 noq {215k*rscale}
Noqs6 toqk s6 uoq6 vss nmos_lvt nfin=1
Roqs6 uoq6 noq {224k*rscale}
Noqs7 toqk s7 uoq7 vss nmos_lvt nfin=1
Roqs7 uoq7 noq {231k*rscale}
Noqs8 toqk s8 uoq8 vss nmos_lvt nfin=1
Roqs8 uoq8 noq {234k*rscale}
Noqs9 toqk s9 uoq9 vss nmos_lvt nfin=1
Roqs9 uoq9 noq {235k*rscale}
Noqs10 toqk s10 uoq10 vss nmos_lvt nfin=1
Roqs10 uoq10 noq {232k*rscale}
Noqs11 toqk s11 uoq11 vss nmos_lvt nfin=1
Roqs11 uoq11 noq {227k*rscale}
Noqs12 toqk s12 uoq12 vss nmos_lvt nfin=1
Roqs12 uoq12 noq {219k*rscale}
Noqs13 toqk s13 uoq13 vss nmos_lvt nfin=1
Roqs13 uoq13 noq {210k*rscale}
Noqs14 toqk s14 uoq14 vss nmos_lvt nfin=1
Roqs14 uoq14 noq {200k*rscale}
Noqs15 toqk s15 uoq15 vss nmos_lvt nfin=1
Roqs15 uoq15 noq {188k*rscale}
Noqs16 toqk s16 uoq16 vss nmos_lvt nfin=1
Roqs16 uoq16 noq {177k*rscale}
Noqs17 toqk s17 uoq17 vss nmos_lvt nfin=1
Roqs17 uoq17 noq {166k*rscale}
Noqs18 toqk s18 uoq18 vss nmos_lvt nfin=1
Roqs18 uoq18 noq {155k*rscale}
Noqs19 toqk s19 uoq19 vss nmos_lvt nfin=1
Roqs19 uoq19 noq {144k*rscale}
Noqs20 toqk s20 uoq20 vss nmos_lvt nfin=1
Roqs20 uoq20 noq {134k*rscale}
Noqs21 toqk s21 uoq21 vss nmos_lvt nfin=1
Roqs21 uoq21 noq {125k*rscale}
Noqs22 toqk s22 uoq22 vss nmos_lvt nfin=1
Roqs22 uoq22 noq {117k*rscale}
Noqs23 toqk s23 uoq23 vss nmos_lvt nfin=1
Roqs23 uoq23 noq {109k*rscale}
Noqs24 toqk s24 uoq24 vss nmos_lvt nfin=1
Roqs24 uoq24 noq {102k*rscale}
Noqs25 toqk s25 uoq25 vss nmos_lvt nfin=1
Roqs25 uoq25 noq {95k*rscale}
Noqs26 toqk s26 uoq26 vss nmos_lvt nfin=1
Roqs26 uoq26 noq {89k*rscale}
Noqs27 toqk s27 uoq27 vss nmos_lvt nfin=1
Roqs27 uoq27 noq {84k*rscale}
Noqs28 toqk s28 uoq28 vss nmos_lvt nfin=1
Roqs28 uoq28 noq {79k*rscale}
Noqs29 toqk s29 uoq29 vss nmos_lvt nfin=1
Roqs29 uoq29 noq {74k*rscale}
Noqs30 toqk s30 uoq30 vss nmos_lvt nfin=1
Roqs30 uoq30 noq {70k*rscale}

* OQ OUTPUT STAGES
Rcoq1 vdd coq_n {4k*rscale}            $ 0.4 V swing at the full tail, CML high level vdd
Rcoq2 vdd coq_p {4k*rscale}
Ncoq1 coq_n moq_p hoq vss nmos_lvt nfin=48        $ weak inversion for the most gain from 0.2 V of load drop
Ncoq2 coq_p moq_n hoq vss nmos_lvt nfin=48
Ncoqt hoq vbn vss vss nmos_lvt nfin=8           $ 2 x Iref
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
Cw15 cm vss {0.15f*wire_local*cscale}
Cw16 moi_p vss {0.15f*wire_local*cscale}
Cw17 moi_n vss {0.15f*wire_local*cscale}
Cw18 toib vss {0.15f*wire_local*cscale}
Cw19 toik vss {0.15f*wire_local*cscale}
Cw20 noi vss {0.15f*wire_local*cscale}
Cw21 foi vss {0.15f*wire_local*cscale}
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
Cw62 foq vss {0.15f*wire_local*cscale}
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
