# Even-odd bit width, attempt 3

The driver's main tails are gated by the tank nodes, so the even-odd difference under the stated mismatch is the hand-over's offset divided by the slope of ckp - ckn at its crossing. The second attempt raised that slope with a 10000-fin varactor and brought the slow corner from 3.98 to 3.78 ps, against at most 3 ps. This attempt enlarges the cross-coupled pair for a larger swing and cuts the varactor back so that the tank still reaches 8.0 GHz at the fast corner.

## Analysis

In the second attempt the tails-only case fell by 0.65 ps at the slow corner, but the 5 % imbalance and the pair's offsets grew from 0.15 to 0.61 ps on top of it (note "Even-odd bit width, attempt 2", section Results). The stated figure is therefore what has to be compared between tanks, not the tails-only case.

We ran the slow corner's stated cases on several tanks. Each run is the driver step's own tuning, stated settings and even-odd cases (without the seeds and the swing points), on the corner header of the second attempt's run with the tank's sizes substituted in its cell netlist, at commit b566412. The fast corner's highest frequency is from the tank step run the same way, with the tank-net wires doubled. All figures are schematic.

| pair fins | varactor fins | vtune (V) | A (V) | slope over A omega | tails only (ps) | stated (ps) | vtune of the stated cases (V) | stated cases (GHz) | ff tank_fmax_ghz |
|---|---|---|---|---|---|---|---|---|---|
| 140 | 8000 | 0.114 | 0.686 | 0.86 | 3.83 | 3.98 | | | 8.89 |
| 140 | 9000 | 0.194 | 0.685 | 1.03 | 3.42 | 3.78 | 0.253 | 8.00 | |
| 140 | 10000 | 0.273 | 0.684 | 1.17 | 3.18 | 3.78 | 0.342 | 7.99 | 8.34 |
| 140 | 10500 | 0.314 | 0.684 | 1.17 | 3.15 | 3.88 | 0.398 | 7.99 | |
| 170 | 9500 | 0.267 | 0.703 | 1.19 | 3.05 | 3.67 | 0.365 | 7.99 | 8.20 |
| 200 | 9000 | 0.262 | 0.716 | 1.21 | 2.94 | 3.60 | 0.397 | 8.00 | 8.02 |
| 200 | 10000 | 0.352 | 0.715 | 1.18 | 2.93 | 3.67 | 0.665 | 7.90 | |
| 260 | 8000 | 0.261 | 0.735 | 1.27 | 2.72 | 3.58 | 0.505 | 7.94 | 7.60 |

The first row is the product's tank. Its driver figures are from the note "Driver benches on the lane-loaded tank" and its peak from the second attempt's note, and its highest frequency is from the tank step run the same way. In the last two rows the stated cases could not be retuned to 8.0 GHz, so their stated figure is not taken at the stated conditions.

- At 140 fins the varactor alone does not get below 3.78 ps. 9000 and 10000 fins give the same stated figure, and 10500 fins, near the fastest crossing, gives 3.88 ps. Above 9000 fins the imbalance and the pair's offsets add at least as much as the tails-only case gains.
- A larger pair drives the nodes harder into the rails, which raises the differential peak and squares the waveform. The stated figure falls to 3.67 ps at 170 fins and 3.60 ps at 200 fins.
- The pair's capacitance grows with its swing and most at the fast corner, and it takes the tuning range. At 260 fins the tank no longer reaches 8.0 GHz at the fast corner. With 200 fins and 10000 varactor fins the stated cases run out of range even at the slow corner.

## Change

The pair grows from 140 to 200 lvt fins a device (Nn1, Nn2, Np1, Np2), and the varactor goes from 8000 to 9000 fins a node. This is the largest pair, in the steps above, whose tank still reaches 8.0 GHz at the fast corner and whose stated cases still tune at the slow corner.

## Results

The figures below are from the schematic. They come from the tank and driver steps of the blocks bench, run alone in a clone of commit b566412 with only the tank changed, by

```
OMP_NUM_THREADS=1 signoff sim eo.toml blocks --corner tt,ss,ff -j 3 --out build/eo_attempt3
```

where eo.toml is the wire study's configuration with a single bench, blocks, whose command is `python3 studies/block_steps.py tank driver`. The chain step does not run, so the driver's data pairs keep the decks' own drive (high level vdd, 0.3 V swing) rather than the chain retimer's levels.

| corner | vtune (V) | tank (GHz) | A (V) | slope over A omega | tails only (ps) | sinusoid prediction (ps) | even_odd_ps | vtune of the stated cases (V) | stated cases (GHz) | imbalance | even_odd_seeds_ps | pad_swing_vppd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.332 | 7.99 | 0.777 | 1.30 | 2.40 | 3.07 | 3.37 | 0.619 | 7.853 | 4.9 to 5.1 % | 1.30 | 0.529 |
| ss | 0.262 | 7.99 | 0.716 | 1.21 | 2.94 | 3.34 | 3.60 | 0.397 | 7.995 | 5.1 % | 1.61 | 0.469 |
| ff | 0.445 | 8.02 | 0.833 | 1.32 | 2.11 | 2.86 | 3.15 | 0.735 | 7.613 | 4.2 to 4.3 % | 1.04 | 0.523 |

The tank step of the same run, with the tank-net wires doubled, gives the following rows. The product's tank, run the same way, is given beside it.

| corner | tank_fmin_ghz | tank_fmax_ghz | tank_node_max_v | tank_node_min_v | tank_diff_peak_v | tank_current_ma | product tank_fmax_ghz | product tank_current_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 6.607 | 8.214 | 0.744 | -0.044 | 0.763 | 1.46 | 8.948 | 1.10 |
| ss | 6.846 | 8.339 | 0.694 | -0.033 | 0.699 | 1.09 | 8.953 | 0.84 |
| ff | 6.260 | 8.021 | 0.791 | -0.055 | 0.822 | 2.07 | 8.886 | 1.54 |

The even-odd row is still missed. At the slow corner the figure is 3.60 ps against at most 3 ps, the best of the three attempts (3.98, 3.78 and 3.60 ps on the lane-loaded tank). The stated cases there hold their 5 % imbalance and run at 7.995 GHz.

Every tank row holds, with little to spare:

- tank_reaches_low holds at every corner, the lowest frequency being 6.85 GHz at the slow corner.
- tank_reaches_high holds at every corner, but the fast corner reaches only 8.021 GHz, 0.26 % above 8.0 GHz.

The other figures of the driver step are as follows:

- even_odd_seeds_ps is 1.61 ps at the slow corner against at most 3 ps.
- pad_swing_vppd is 0.469 Vppd at the slow corner against at least 0.3 Vppd, and 0.387 Vppd at rscale 0.85.
- The driver's tuning at the fast corner ends 0.30 % high, which the search accepts within its 0.5 %, and the nominal case runs at 8.021 GHz.
- The stated cases cannot be retuned at the typical and fast corners. At typical they end 1.8 % low after the bench's Newton steps. At fast vtune reaches vdd and the tank stays 4.8 % low with 4.2 % imbalance instead of 5 %. The even-odd figures of those two corners are therefore not taken at the stated conditions.
- The tails-only case lies 12 % below the sinusoidal prediction at the slow corner, 22 % at typical and 26 % at fast, so the 20 % check fails at the typical and fast corners. Dividing 30 mV by the measured crossing slope predicts it within 7 % at every corner.

## Product

The product keeps the 8000-fin varactor and the 140-fin pair in commit b566412. Adopting this tank would cost the following:

- The fast corner's highest frequency falls from 8.89 to 8.02 GHz, so the margin of tank_reaches_high drops from 11 % to 0.3 %. That is about 0.5 % of the node capacitance, some 2 fF a node, left for any capacitance on the tank nets beyond the doubled wires.
- The stated cases lose their tuning at the typical and fast corners, since the tank can no longer absorb the imbalance capacitance of 102 and 144 fF.
- The tank draws 30 to 35 % more current (1.09 mA against 0.84 mA at the slow corner).

The limit stays. The row is missed by 0.60 ps at the slow corner after three attempts, and the fast corner's tuning range leaves no room for a larger pair. The row stays pending, and a trim of the tail offset remains the way to meet it.
