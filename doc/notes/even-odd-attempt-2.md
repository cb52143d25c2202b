# Even-odd bit width, attempt 2

The driver hands over from stream A to stream B where ckp - ckn crosses the tails' threshold difference, so the even-odd difference under the stated mismatch is set by how fast the tank crosses zero. The benches of this attempt carry the lane's own loads on the tank (divider, retimers and tap latches, edge samplers, driver). On that tank the first attempt's design (140-fin lvt pair, 8000-fin varactor) gives 3.98 ps at the slow corner, against at most 3 ps.

## Change

The varactor grows from 8000 to 10000 fins a node. Nothing else in the tank changes.

The MOS varactor has its gate on the tank node and its source and drain on the tuning node, so its capacitance is high only while the node sits more than a threshold above vtune. With vtune near zero, both nodes still hold the varactor on at the crossing (common mode 0.32 V), and the differential capacitance is largest exactly where the hand-over wants a fast slope. With vtune near 0.3 V the varactor is off at the crossing and on near each node's peak, so the waveform is slowed at its peaks and sharpened at its crossings. A larger varactor puts 8.0 GHz at a higher vtune.

We tuned each size to 8.0 GHz on the loaded even-odd deck at the slow corner and ran the tails-only cases (15 mV on every ckp tail, -15 mV on every ckn tail, both signs). The fast corner's highest frequency is from the tank bench with the tank-net wires doubled.

| varactor fins | vtune at 8 GHz, ss (V) | differential peak (V) | slope at the crossing (mV/ps) | slope over A omega | tails only, ss (ps) | ff highest frequency (GHz) |
|---|---|---|---|---|---|---|
| 8000 | 0.114 | 0.686 | 29.7 | 0.86 | 3.83 | 8.89 |
| 9500 | 0.234 | 0.685 | 38.8 | 1.13 | 3.27 | |
| 10000 | 0.273 | 0.684 | 40.2 | 1.17 | 3.18 | 8.34 |
| 10500 | 0.314 | 0.684 | 40.0 | 1.16 | 3.15 | |
| 11000 | 0.358 | 0.683 | 39.0 | 1.14 | 3.20 | 8.10 |

The slope peaks between 10000 and 10500 fins, about 40 mV/ps, 17 % above a sine of the same peak. Each 1000 fins costs about 3 % of the fast corner's range. We took 10000 fins, which keeps 4 % above 8.0 GHz at the fast corner.

## Results

The figures below are from the schematic. They come from the tank and driver steps of the blocks bench, run alone in a clone of commit b566412 with only the varactor changed, by

```
OMP_NUM_THREADS=1 signoff sim eo.toml blocks --corner tt,ss,ff -j 3 --out build/eo_attempt2
```

where eo.toml is the wire study's configuration with a single bench, blocks, whose command is `python3 studies/block_steps.py tank driver`. The chain step does not run, so the driver's data pairs keep the decks' own drive (high level vdd, 0.3 V swing) rather than the chain retimer's levels. The even-odd deck always uses that drive, and the pad swing below is taken with it.

| corner | vtune (V) | tank (GHz) | A (V) | slope over A omega | tails only (ps) | sinusoid prediction (ps) | even_odd_ps | vtune of the stated cases (V) | imbalance capacitance (fF) | even_odd_seeds_ps | pad_swing_vppd |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.310 | 7.99 | 0.751 | 1.24 | 2.66 | 3.18 | 3.40 | 0.420 | 72.8 | 1.50 | 0.529 |
| ss | 0.273 | 7.99 | 0.684 | 1.17 | 3.18 | 3.49 | 3.78 | 0.342 | 41.7 | 1.78 | 0.464 |
| ff | 0.363 | 7.99 | 0.810 | 1.29 | 2.29 | 2.95 | 3.02 | 0.522 | 111.7 | 1.28 | 0.522 |

The tank step of the same run, with the tank-net wires doubled, gives the following rows.

| corner | tank_fmin_ghz | tank_fmax_ghz | tank_node_max_v | tank_node_min_v | tank_diff_peak_v | tank_current_ma |
|---|---|---|---|---|---|---|
| tt | 6.566 | 8.366 | 0.728 | -0.037 | 0.726 | 1.17 |
| ss | 6.735 | 8.354 | 0.674 | -0.025 | 0.654 | 0.89 |
| ff | 6.294 | 8.339 | 0.776 | -0.049 | 0.787 | 1.62 |

The even-odd row is still missed. At the slow corner the figure is 3.78 ps against at most 3 ps, which is 0.20 ps better than the 3.98 ps of the 8000-fin varactor on the same lane-loaded tank (note "Driver benches on the lane-loaded tank", section Results). At the typical and fast corners it got worse, from 3.37 to 3.40 ps and from 2.86 to 3.02 ps. Every other row of the two steps holds:

- tank_reaches_low and tank_reaches_high hold at every corner. The highest frequency is 8.34 GHz at the fast corner and 8.35 GHz at the slow one, about 4 % above 8.0 GHz.
- even_odd_seeds_ps is 1.78 ps at the slow corner against at most 3 ps.
- pad_swing_vppd is 0.464 Vppd at the slow corner against at least 0.3 Vppd (0.466 Vppd before). At rscale 0.85 it is 0.382 Vppd.
- The stated cases hold their 5 % imbalance (4.9 to 5.2 %) and their own tuning within 0.1 % of 8.0 GHz at the slow and typical corners. At the fast corner they run at 7.973 GHz, 0.34 % low.

The tails-only case now lies below the sinusoidal prediction, by 9 % at the slow corner, 17 % at typical and 23 % at fast, so the 20 % check of the tails-only case fails at the fast corner. The tank crosses zero faster than a sine of its peak, and dividing 30 mV by the measured crossing slope still predicts the tails-only case within 7 % at every corner.

Most of the tails-only gain is lost in the stated figure. We split the plus pattern at the slow corner with further schematic runs of the even-odd deck, made through the driver step's own case functions with the corner header and cell netlist of the run above, at its settings.

| case at the slow corner | even-odd (ps) |
|---|---|
| tails only, vtune 0.273 V | 3.18 |
| tails only, vtune 0.342 V (no imbalance, tank at 8.25 GHz) | 3.10 |
| 5 % imbalance alone | 0.26 |
| tails and 5 % imbalance | 3.48 |
| stated pattern (adds the tank pair's offsets) | 3.78 |

With the 8000-fin varactor the imbalance and the pair's offsets together added 0.15 ps to the tails-only case. With 10000 fins they add 0.61 ps. We read both as acting through the capacitance left at the crossing. The larger varactor is off there, so the extra capacitance on one node and the offset current of a pair device move the crossing further than before.

## Product

The product keeps the 8000-fin varactor and the 140-fin pair in commit b566412. The figures of that tank on the lane-loaded benches are the ones in the note "Driver benches on the lane-loaded tank", whose decks are unchanged at this commit when the chain step does not run. For its tank rows we ran the tank step of the product's tank in the same clone, with the same corner headers, and got a highest frequency of 8.95, 8.95 and 8.89 GHz at the typical, slow and fast corners (schematic).

Adopting 10000 fins would cost the following:

- The highest frequency with doubled tank-net wires falls from 8.89 to 8.34 GHz at the fast corner, so the margin of tank_reaches_high drops from 11 % to 4 %. The slow and typical corners lose as much.
- The even-odd figure rises at the typical and fast corners (3.40 and 3.02 ps against 3.37 and 2.86 ps), in exchange for 0.20 ps at the slow corner.
- The stated cases at the fast corner need vtune 0.522 V, against 0.735 V of range, and already run 0.34 % low.

The driver step took 733 to 843 CPU seconds a corner on a busy machine and the tank step 113 to 121 s.
