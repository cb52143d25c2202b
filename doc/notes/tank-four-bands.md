# Tank bands in the lane

## Failure

The whole CI run on a clean clone of commit 65b56d1 stopped the lane bench at the slow and fast corners before any lane figure. At the slow corner the retimer's tuning step chose band high, whose range was 6.95 to 7.88 GHz, and could not reach 8.0 GHz (`signoff sim signoff/codat.toml lane --corner ss` on commit d545e73, FARM_NGSPICE=1, datapath step). The other tuning steps of the same run found vtune between 0.002 and 0.045 V in band low at both corners, at the very bottom of the band.

The two-band tank (7200-fin varactor, 130 fF band capacitor) met the band margin row with the tank-net wires doubled, but the lane runs its tank with the wires as drawn, and those put the tank 2.2 % higher. On the tank bench at the slow corner band low then ran 7.955 to 9.497 GHz and band high 6.749 to 7.611 GHz, so 8.0 GHz sat 0.6 % inside band low and a gap of 4 % lay between the bands. Small differences between the benches' loads, or between the two ngspice builds, moved the bottom of band low across 8.0 GHz. Two bands cannot hold 8.0 GHz with margin at both wire loads and at every corner, because the step between them (18 %) is larger than the tuning range of either band.

## Fix

The band is now a 2-bit field. Each tank node carries a 65 fF and a 130 fF switched capacitor, so the bands step by about 8 % while each band tunes 10 to 18 %, and neighbouring bands overlap by 3 % or more. With the finer steps the varactor goes back to 6400 fins a node. The power-up rule also changes. Every band is run at both ends of vtune, and the band that holds 8.0 GHz farthest from its ends is chosen (tuning.choose_band). In the product the same rule is a count of the divider's output against the reference clock at both ends of vtune in each band, eight counts in all, before training.

Band ranges on the tank bench (benches/tank.cir through bench_tank.tank_point, schematic, the tank of commit 45b7b7f, FARM_NGSPICE=1). The tt header carries the locked typical corner's values, and the others are the headers that signoff wrote for the runs at those corners. The chosen band is in bold.

| corner | wires | band 0 (GHz) | band 1 (GHz) | band 2 (GHz) | band 3 (GHz) | margin |
|---|---|---|---|---|---|---|
| tt | as drawn | 8.103 to 9.772 | **7.532 to 8.815** | 7.068 to 8.091 | 6.677 to 7.518 | 5.85 % |
| tt | doubled | 7.959 to 9.524 | **7.416 to 8.631** | 6.971 to 7.947 | 6.595 to 7.402 | 7.30 % |
| ss | as drawn | 8.240 to 9.747 | **7.496 to 8.575** | 6.921 to 7.739 | 6.458 to 7.106 | 6.30 % |
| ss | doubled | 8.051 to 9.438 | **7.353 to 8.361** | 6.807 to 7.581 | 6.365 to 6.982 | 4.52 % |
| ff | as drawn | 8.002 to 9.848 | 7.576 to 9.085 | **7.213 to 8.475** | 6.895 to 7.971 | 5.93 % |
| ff | doubled | 7.896 to 9.652 | **7.485 to 8.930** | 7.134 to 8.348 | 6.826 to 7.866 | 6.43 % |
| ss_fast_passives | as drawn | 9.132 to 10.870 | 8.510 to 9.862 | 8.001 to 9.088 | **7.571 to 8.470** | 5.36 % |
| ss_fast_passives | doubled | 8.975 to 10.609 | 8.383 to 9.665 | 7.895 to 8.933 | **7.481 to 8.344** | 4.30 % |
| ff_slow_passives | as drawn | **7.255 to 8.837** | 6.734 to 7.941 | 6.312 to 7.270 | 5.957 to 6.741 | 9.32 % |
| ff_slow_passives | doubled | **7.125 to 8.605** | 6.629 to 7.771 | 6.225 to 7.138 | 5.884 to 6.635 | 7.56 % |

Band margin and start-up gain from bench runs outside CI (schematic, FARM_NGSPICE=1):

| figure | value | run |
|---|---|---|
| band and margin, tank-net wires doubled | band 1, 4.21 % at ss | blocks bench at ss, commit 45b7b7f |
| band and margin at the crossings | band 3, 4.20 % at ss_fast_passives, and band 0, 7.59 % at ff_slow_passives | clock bench of signoff/crossed.toml, commit b76bb06 |
| start-up loop gain, every load on | 3.10 at ss in band 1 | blocks bench at ss, commit 45b7b7f |
| start-up loop gain at the crossings | 3.08 at ss_fast_passives in band 3, and no figure at ff_slow_passives, where the start deck's op stops | crossed-corners study, commit 7a98afe |
