# Tank capacitance over its budget

The tank runs with no tail, an lvt cross-coupled pair of 140 fins a device and an nmos_lvt varactor of 8000 fins a node, with its gate on the tank node and its source and drain on the tuning node behind 1 kohm. The pair size is set by start-up: at the slow corner, with vtune at 0 V (the lowest tank resistance), the loads in place and the pair's gates held at the 0.326 V common mode, the differential tank resistance is 647 ohm and the pair's gm gives a loop gain of 3.8. A pair of 100 fins gives 2.9, below the 3 that start-up needs.

We measured the fixed part of the node capacitance from the frequency, with the varactor cut to one fin and a linear 300 fF added to each node. The figure is an effective capacitance, so it also holds the frequency pull of the pair's harmonic currents, which grows with the swing.

| corner | fixed part, all loads | tank alone | clock loads and wires | varactor, vtune = vdd to 0 | needed for 8.0 GHz |
|---|---|---|---|---|---|
| typical | 136 fF | 52 fF | 85 fF | 180 to 361 fF (2.0 : 1) | 396 fF |
| slow | 119 fF | 37 fF | 82 fF | 168 to 310 fF (1.85 : 1) | 360 fF |
| fast | 165 fF | 73 fF | 92 fF | 192 to 438 fF (2.3 : 1) | 440 fF |

The fixed part is above the 100 fF budget at every corner. The clock loads alone, with the tank-net wires doubled, take 82 fF at the slow corner, which leaves 18 fF for a pair that also has to start the tank. The driver's clock devices (420 slvt fins of main tail and 135 of tap clock devices a node) are the largest share. A 100-fin lvt pair would save 12 fF at the slow corner and an slvt pair of 110 fins 5 fF, but the first does not start reliably and the second gives 1.5% less swing, which the driver's even-odd timing needs.

The varactor absorbs the overrun. Its range is wide enough that 8.0 GHz sits inside the tuning range at every corner with 8.5% or more to spare at the low end and 11% at the high end, with the tank-net wires doubled.

## Where the fixed part goes

We split the fixed part by load group at the operating point, small-signal, with the varactor cut to one fin, 300 fF of linear capacitance added to each node and the tank-net wires doubled. The node capacitance follows from the resonance of the differential admittance with the inductor and its series resistance. Each group is taken as the difference between two runs, one with the group on the tank and one without. These figures are lower than the effective ones above, because they hold neither the harmonic pull nor the devices' capacitance averaged over the swing, but they add up and show the shares.

| group | slow | fast |
|---|---|---|
| driver clock devices, retimers and tap latches, with their tank-net wires | 65.4 fF | 73.2 fF |
| divider, capture clock path and edge samplers, with their tank-net wires | 21.7 fF | 24.3 fF |
| tank alone (140-fin pair and its own wires) | 21.4 fF | 27.6 fF |
| all | 108.6 fF | 125.1 fF |

Runs: `CODAT_WORKERS=1 signoff sim studies/tank_band.toml fixed --corner ss` (and ff), commit db56a11, schematic. The same runs give the start-up gain of the tank with the full varactor from the admittance and the pair's gm: 3.81 at the slow corner with vtune at 0 V (647 ohm differential loss), as found above, and 6.01 at the fast corner. The same run at the typical corner found no operating point for the case with every load on, so typical is not in the table.

## What the loads and the pair require

The loads are set by the architecture. The final mux's clock devices, the two retimers and their tap latches, the divider and both edge samplers take their clocks from the tank nodes, and no clock buffer may follow the oscillator. They take 87 fF a node at the slow corner and 98 fF at the fast corner, small-signal, before the pair is counted. The pair's share is 0.15 fF a fin at the slow corner (one nmos and one pmos fin on each node, from the runs below) and 0.20 fF at the fast corner (the tank alone over its 140 fins). Start-up needs a loop gain of at least 3 at the slow corner, which takes about 104 fins on the banded tank with band high on fast passives (design note on the tank band switch), or 16 fF at the slow corner and 20 fF at the fast corner. The fixed part therefore cannot fall below about 103 fF at the slow corner and 118 fF at the fast corner, small-signal, and the effective figures lie 10 to 40 fF higher. The 100 fF budget is out of reach with the loads that the specification puts on the tank, whatever the pair.

## Attempts to shrink the fixed part

Each attempt resizes the pair of the banded tank (6400-fin varactor, band capacitors off at band low, design note on the tank band switch) and measures the fixed part as above and the start-up gain at the operating point, at the weaker vtune end (0 V). The banded tank at band low carries 8.2 fF a node of switch capacitance more than the tank (116.8 fF against 108.6 fF at the slow corner). Start-up is checked at the slow corner at band low and on slow devices with fast passives at band high, the two cases with the least gain in the band that each corner uses.

| attempt | pair | fixed part, slow, all loads | fixed part, slow, tank alone | start-up gain, slow, band low | start-up gain, slow devices with fast passives, band high | outcome |
|---|---|---|---|---|---|---|
| reference | 140 lvt fins | 116.8 fF | 29.6 fF | 4.14 | 3.84 | |
| 1 | 116 lvt fins | 113.1 fF | 26.0 fF | 3.56 | 3.29 | saves 3.6 fF, not adopted |
| 2 | 104 lvt fins | 111.3 fF | 24.2 fF | 3.25 | 3.00 | saves 5.5 fF with no start-up margin, not adopted |
| 3 | 84 slvt fins | 111.2 fF | 22.0 fF | 3.22 | 2.98 | saves 5.6 fF, start-up below 3 at band high, not adopted |

Runs: `CODAT_WORKERS=1 signoff sim studies/tank_band.toml pairN_band0 --corner ss` and `pairN_band1 --corner slow_fast_passives` for N = 116 and 104, commit 4eaca35, and `pair84slvt_band0` and `pair84slvt_band1` at commit c238117. The reference row is bench fixed_band at the slow corner (commit 4eaca35) and bench band at slow_fast_passives (commit a3b95f1).

None of the attempts brings the fixed part near 100 fF. The largest saving that keeps start-up at 3 is 5.5 fF, a twelfth of the overrun at the fast corner, and it leaves no margin. The slvt pair gives no more gain for its capacitance than the lvt pair, because it moves the common mode and the loads' capacitance with it. Against the reference, the tank alone falls by 7.6 fF but the divider, capture and sampler group rises by 2.2 fF. The tank stays with its 140-fin lvt pair.
