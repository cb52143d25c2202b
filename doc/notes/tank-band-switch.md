# Tank band switch

The single-band tank cannot reach 8.0 GHz when the passives and the transistors sit at opposite extremes. On the tank bench with the tank-net wires doubled, its range is 8.20 to 10.08 GHz on slow devices with fast passives and 6.08 to 7.83 GHz on fast devices with slow passives (Crossed corners, section Rows). The varactor's own ratio, 1.85 : 1 on slow devices and 2.3 : 1 on fast ones, is not enough to cover both, so we split the tuning into two bands with a static band input. The banded tank is a subcircuit of its own (tank_band), and the tank that the lane uses is unchanged.

## Design

Each tank node carries a 120 fF capacitor to a plate. The two plates are joined by an 800-fin nmos_lvt switch whose gate is the band input. With band high, the switch and a 4-fin pull-down on each plate hold the plates at 0 V and the capacitors join the tank. With band low, a 1-fin pmos_lvt on each plate lifts it to vdd. The switch's gate is then at 0 V while both of its terminals swing about vdd, so it stays off over the whole tank swing, and each node sees 120 fF in series with the plate's own capacitance. The varactor is cut from 8000 to 6400 fins a node, so that band low reaches 8.0 GHz on fast devices with slow passives.

| device | size | reason |
|---|---|---|
| varactor Nv1, Nv2 | 6400 fins | 80 % of the single-band varactor. Band low must reach 8.0 GHz with at least 1 % to spare on fast devices with slow passives, where the single-band tank tops out at 7.83 GHz. |
| band capacitor Cb1, Cb2 | 120 fF (times cscale) | Band high must reach down to 8.0 GHz on slow devices with fast passives, where cscale is 0.85 and the capacitor gives 102 fF. A larger step would pull band high's top end below 8.0 GHz there. The bands leave a gap below 8.0 GHz on slow devices with slow passives (7.66 to 7.83 GHz), which does no harm because 8.0 GHz lies inside band low. |
| switch Nsw | 800 fins | 9.1 ohm at the slow corner, which gives the capacitor branch a Q near 35 at 8 GHz. Its off capacitance, 8.5 fF a plate, is what band low adds to the fixed part. |
| pull-downs Nbd1, Nbd2 | 4 fins | Set the plates' common mode only. The switch carries the differential current. |
| pull-ups Nbu1, Nbu2 | 1 fin | 11 kohm at the slow corner, the smallest loss a pull-up can give. With band low it loads each node with about 0.08 mS, 3 % of the tank's loss. |

The switch figures come from a hand deck of one nmos_lvt of 100 fins at the slow corner (SS cards, 100 C), run outside the project's benches: with the gate at 0.665 V and drain and source at 0 V it gave 72.6 ohm at 8 GHz, and with the gate at 0 V and both terminals at 0.665 V it gave 1.06 fF from the drain to the other terminals. A 1-fin pmos_lvt with its gate at 0 V gave 92.8 uS.

A switched varactor segment was not taken. A segment whose tuning node is switched between 0 V and vdd spans the same capacitance as the same fins on vtune, so the whole varactor would still set both ends of the range, and the single-band tank already misses at both passives corners with its whole varactor swept.

## Band choice in the product

The band would be a register bit, reset to band low, written once at power-up before training. With band low and vtune held at 0 V, the divider's 2 GHz output is counted against the reference clock over a fixed window. A count above that of 8.0 GHz means that band low cannot reach 8.0 GHz, and band high is written. In the runs below that rule picks band high on slow devices with fast passives alone, and leaves at least 1.8 % of tuning range on each side of 8.0 GHz at every corner. The RTL and the register map do not have this bit yet.

## Results

Runs of studies/tank_band.toml, bench band, one corner a run, with `CODAT_WORKERS=1 signoff sim studies/tank_band.toml band --corner CORNER --out DIR`. Every figure is from the schematic on the tank bench (benches/tank.cir with the banded tank in place of the tank, the lane's clock loads, tank-net wires doubled). The margin is the smaller distance from 8.0 GHz to an end of the chosen band, as a fraction of 8.0 GHz. The start-up gain is the small-signal loop gain at the operating point, at the weaker vtune end (0 V at every corner run).

| corner | band low (GHz) | band high (GHz) | band by the power-up rule | margin | differential peak (V) | node max, min (V) | current (mA) | start-up gain, band low / high |
|---|---|---|---|---|---|---|---|---|
| tt | 7.642 to 9.371 | 6.811 to 7.952 | low | 4.5 % | 0.750 | 0.732, -0.044 | 1.07 | not run |
| ss | 7.832 to 9.387 | 6.742 to 7.663 | low | 2.1 % | 0.685 | 0.682, -0.033 | 0.81 | 4.14 / 3.28 |
| ff | 7.327 to 9.284 | 6.749 to 8.186 | low | 8.4 % | 0.808 | 0.778, -0.055 | 1.49 | 6.43 / 5.95 |
| slow_cold | 7.853 to 9.357 | 6.758 to 7.648 | low | 1.8 % | 0.696 | 0.687, -0.035 | 0.76 | not run |
| fast_hot_low | 7.626 to 9.577 | 6.980 to 8.385 | low | 4.7 % | 0.715 | 0.696, -0.045 | 1.20 | 5.28 / 4.79 |
| slow_fast_passives | 8.790 to 10.591 | 7.833 to 9.029 | high | 2.1 % | 0.670 | 0.672, -0.023 | 0.84 | 4.55 / 3.84 |
| fast_slow_passives | 6.499 to 8.159 | 5.837 to 6.955 | low | 2.0 % | 0.799 | 0.776, -0.051 | 1.55 | not run |

The ranges of slow_fast_passives and ss are from commit a3b95f1, those of ff, slow_cold, fast_hot_low and fast_slow_passives from commit db56a11, and those of tt from commit 4f98401 (band low as at commit a3b95f1 to the last digit). The later commits change only the start-up runs (their order after both bands' ranges, their start from the tank nodes at mid-supply and their checks). The start-up gains at ss and slow_fast_passives are from commit a3b95f1 (the same bench at commit 4eaca35 gave 4.14 and 3.28 again at ss), and those at ff and fast_hot_low from commit db56a11. At slow_cold and fast_slow_passives, and at tt, Newton found no operating point for the start-up case with every load on, so the start-up gain with every load is not known there. The divider's latches sit balanced with their clock at the common mode, and the case converges once the divider, its capture clock path and the edge samplers are left out. A pseudo-transient operating point was tried at slow_cold and was rejected, because it settled in a latched state with the pmos devices of the pair cut off (pmos gm of 1.2 uS against 1.5 mS for the nmos). The study now refuses such a state.

Start-up gain without the divider, its capture clock path and the edge samplers (bench band_start_without_divider at commit 520f409, `CODAT_WORKERS=1 signoff sim studies/tank_band.toml band_start_without_divider --corner CORNER --out DIR`):

| corner | band low | band high | with every load, band low / high |
|---|---|---|---|
| ss | 4.67 | 3.59 | 4.14 / 3.28 |
| tt | 6.10 | 5.16 | not run |
| slow_cold | 5.15 | 3.92 | not run |
| fast_slow_passives | 6.68 | 5.81 | not run |

At the slow corner the left-out group costs 11 % of the gain at band low and 9 % at band high. Scaled by the same share, slow_cold would keep about 4.6 at band low, its chosen band, but that figure is an estimate. The same bench at slow_fast_passives stopped because band low's resonance at vtune = vdd lies above the 11 GHz end of the sweep without those loads. That corner's gains with every load on are in the table above.

With the band chosen, 8.0 GHz lies inside the varactor range at the three locked corners and at the four crossed ones. The study itself prints the band with the wider margin, which differs from the power-up rule only at fast_hot_low, where both bands reach (band low by 4.7 %, band high by 4.8 %). The tank rows (lowest frequency at most 8.0 GHz, highest at least 8.0 GHz, in the chosen band) hold at every corner run. In the chosen band the differential peak stays within 2.5 % of the single-band tank's and the current within 5 % (single-band figures in Crossed corners, section Block figures). The start-up gain at the slow corner rises from 3.81 to 4.14, because the smaller varactor loses less. Band high costs gain through the lower frequency, since the inductor's parallel resistance falls with the square of frequency, and it is used only with fast passives, where it keeps 3.84.

## Before it replaces the tank

- The lane, the even-odd bench and the crossed-corners study must run on the banded tank. The varactor's operating point at 8.0 GHz moves, which changes the tank's crossing slope and so the even-odd figure (Design review of the lane plan, row R17).
- Band low adds about 8.5 fF a node of switch capacitance to the fixed part, which is already over its budget (design note on tank capacitance).
- The band bit and its power-up check must be added to the register block and the training sequencer.
- The change of the tank block's ports is a change of the architecture and needs its own review.
