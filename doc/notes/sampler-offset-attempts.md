# Edge sampler offset attempts

The edge sampler now has the sizing of attempt 2 below, a 288-fin input pair and an nmos latch pair of nmos_slvt at 48 fins. The tail, the pmos latch pair, the reset devices and the buffers are as before, so the devices on the tank node are unchanged. The offset from the datapath step's five fixed seeds is 4.33 mV rms at typical, 4.76 mV at the slow corner and 4.13 mV at the fast corner, against 5.14, 5.68 and 5.02 mV for the sizing before the change (section Product sampler). The lane bench has not yet run through on it (section Lane), so the offset stays on the pending list.

## Method

The figures of the attempts come from studies/sampler_offset.py at commit 54187a6, run through a configuration with the same corners and cells as studies/sampler_offset.toml, with the sampler schematic of each attempt. The one-device shifts of the sizing before the change and of the probes below were made with an earlier form of the script that wrote the same shifted decks. Through studies/sampler_offset.toml itself, the seeds at typical give 5.14 mV rms on the sizing before the change and attempt 2 gives 34.1 ps of decision time at typical, as in the tables. The seeded runs use the bench's own seeds 1 to 5 and the same delvtrand draws as the datapath step, so that a figure here is what the blocks bench prints as sampler_offset_sigma_mv. A seed draws each device's shift in the order of the netlist and scales it by the root of the fin count. Attempts that keep the device order see the same normal draws, so the seeds compare sizings on equal terms.

The one-device sensitivities come from shifting one device by +12 and -12 mV (the input pair by +8 and -8 mV) and halving the difference of the two trip points, each read on the bench's 1 mV ramp. They are good to about 0.04. The decision time is read with the bench's square wave moved half a tank period later, so that each decision sees the full 10 mV, and is the worst delay from the rise of ckn through ckp to the output crossing vdd/2. The mux figures are from the mux bench with the sampler on its output, at the interpolator levels of the clock bench at each corner (0.691 and 0.360 V at typical, 0.590 and 0.182 V at the slow corner, 0.734 and 0.420 V at the fast corner).

| run | command |
|---|---|
| seeds | `signoff sim studies/sampler_offset.toml sampler -D sampler=SCHEMATIC -D run="seeds 1 5" --corner C --out DIR` |
| one-device shift | `... -D run="shift Nln1 12 Nln1 -12"` |
| nominal bench (offset, hysteresis, valid window) | `... -D run=nominal` |
| decision time | `... -D run=timing` |
| mux bench | `... -D run="mux 0.690705 0.359838"` |

## Where the offset comes from

Shifting one device of the sizing before the change gave these input-referred sensitivities at typical.

| devices | fins | shift sigma, mV | sensitivity | sigma of the pair, mV |
|---|---|---|---|---|
| input pair | 192 | 1.80 | 1.00 | 2.55 |
| nmos latch pair | 48 | 3.61 | 0.44 | 2.25 |
| reset of o_p and o_n | 24 | 5.10 | 0.125 | 0.90 |
| pmos latch pair | 24 | 5.10 | 0.083 | 0.60 |
| reset of x_p and x_n | 24 | 5.10 | 0.083 | 0.60 |
| latch buffers | 4 | 12.5 | below 0.04 | below 0.7 |

That adds up to 3.6 mV. The seeded offsets were 3, 7, 8, 1 and 3 mV (5.14 mV rms), and each lies within 0.3 mV of the sum of the sensitivities times the seed's shifts. Seed 2 draws 15.3 mV between the two nmos latch devices, which gives 6.7 mV on its own. Seed 3 draws 2.6 sigma on one input device and 3.3 sigma on one reset device of the x nodes, 5.4 and 1.4 mV. The two seeds carry most of the rms, so both the input pair and the latch pair had to come down.

Before the seeded attempts we shifted the nmos latch device alone on five other sizings, to find what moves its sensitivity. None of these is a design attempt.

| sizing | nmos latch sensitivity |
|---|---|
| tail 96 fins, reset devices 12 fins (same fins on ck) | 0.52 |
| tail 32 fins | 0.42 |
| input pair 288 fins | 0.42 |
| nmos latch pair of nmos_rvt | 0.60 |
| nmos latch pair of nmos_slvt | 0.375 |
| nmos latch pair of nmos_slvt, input pair 288 fins, 3 fF on o_p and o_n | 0.35 |

The latch's share falls with its threshold and rises with the tail's width. A wider input pair or more capacitance on the latch nodes hardly moves it. The added capacitance also cost 2.4 ps of decision time.

## Attempt 1: nmos latch pair of nmos_slvt

The nmos latch pair was changed from nmos_lvt to nmos_slvt at the same 48 fins. The mismatch assumption (25 mV for one fin) is the same for every threshold flavour, so only the sensitivity changes, from 0.44 to 0.375, and the latch pair's sigma falls from 2.25 to 1.9 mV.

The seeds gave 2.5, 6, 8, 1.5 and 3 mV, 4.85 mV rms at typical. Seed 3 stays at 8 mV, because it comes from the input pair and the reset devices, and the slow corner read 11% above typical before the change. We did not carry this attempt to the other corners.

## Attempt 2: attempt 1 with a 288-fin input pair

The input pair was widened from 192 to 288 fins on top of attempt 1. The input pair's sigma falls to 2.1 mV, and the nmos latch sensitivity stays at 0.375. The one-device shifts at typical give 0.06 for the pmos latch pair and 0.08 for both reset pairs, and the sum over all pairs is 3.0 mV, against 3.6 mV before.

Figures in parentheses are those of the sizing before the change.

| corner | seed offsets, mV | rms, mV | worst, mV | decision time, ps | valid window, ps | hysteresis, mV |
|---|---|---|---|---|---|---|
| tt | 3, 6, 6.5, 0.5, 2.5 | 4.33 | 6.5 | 34.1 (34.3) | 113.25 (113.25) | within the step |
| ss | 3, 7, 7, 0, 2.5 | 4.76 | 7 | 44.5 (44.9) | 109 (109.25) | within the step |
| ff | 2.5, 5, 7, 1, 2 | 4.13 | 7 | 27.6 (27.6) | 115.5 (115.5) | within the step |

The nominal offset is zero at every corner. The gates of the input pair load the mux output with about 18 fF a side, scaled from the 12 fF of 192 fins. In the mux bench the eye width does not move, and half the eye height at the retimer input rises, because the larger pair couples more of its reset and decision into the 400 ohm mux loads.

| corner | mux eye width, ps | half the eye height, V |
|---|---|---|
| tt | 123.0 (123.0) | 0.519 (0.493) |
| ss | 121.1 (121.1) | 0.421 (0.404) |
| ff | 122.1 (122.1) | 0.611 (0.581) |

The eye widths at typical and at the slow corner are 1 ps below those of the attempt 2 table with either sampler, so that change comes from the tree since commit 54187a6 and not from the sampler. The larger pair raises half the eye height by 0.017 to 0.030 V, as in attempt 2.

The note on the edge sampler kickback finds the reset part of the kick mostly common mode, and only the lane deck shows whether the retimer's decisions move with the larger kick.

Seeds 6 to 20 on attempt 2 at typical gave -4, 0, -2.5, -2, -1, -2, 0.5, 7.5, 1, 5, 1.5, -1.5, 8, 0 and 1 mV, 3.50 mV rms, and the 20 seeds together 3.72 mV. The sum of the sensitivities times each seed's shifts predicts every one of the 20 offsets within 0.5 mV, so the rms of many seeds would come close to the 3.0 mV of the sensitivities. The sizing before the change gave 4.29 mV rms on seeds 6 to 20 and 4.51 mV on all 20, against its 3.6 mV. Twenty seeds give the rms to about 16%.

Attempt 2 meets the budget at the three corners on the bench's seeds, keeps the decision time and the valid window, and leaves the devices on the clock as they were. It replaced the sampler of spice/edge_sampler.sp at commit 7761eea.

## Product sampler

These runs are of spice/edge_sampler.sp at commit 7761eea, through studies/sampler_offset.toml with the commands of section Method, at each corner (schematic, FARM_NGSPICE=1). The figures in parentheses are those of the sizing before the change at the same commit, run with the previous spice/edge_sampler.sp given as the sampler schematic. The seeded runs are the datapath step's own five seeds on the datapath step's sampler deck, so the rms is the figure that the lane bench prints as sampler_offset_sigma_mv.

| corner | seed offsets, mV | rms, mV | worst, mV | decision time, ps | valid window, ps | hysteresis, mV |
|---|---|---|---|---|---|---|
| tt | 3, 6, 6.5, 0.5, 2.5 (3, 7, 8, 1, 3) | 4.33 (5.14) | 6.5 (8) | 34.07 (34.30) | 113.5 (113.25) | -0.49 (-0.49) |
| ss | 3, 7, 7, 0, 2.5 (4, 8, 8.5, 0.5, 3) | 4.76 (5.68) | 7 (8.5) | 44.54 (44.86) | 109.0 (109.0) | -0.49 (-0.49) |
| ff | 2.5, 5, 7, 1, 2 (3, 6, 8.5, 1.5, 2.5) | 4.13 (5.02) | 7 (8.5) | 27.56 (27.61) | 115.25 (115.5) | -0.49 (-0.49) |

The nominal offset is zero at every corner, and the seeded hysteresis stays within the ramp's step. The seed offsets are those of the attempt 2 table, so the tree's other changes since commit 54187a6 do not reach the sampler's own bench. The valid window moves by one 0.25 ps step of its read or less, and the decision time falls by up to 0.3 ps.

The mux bench ran with the sampler on its output at the interpolator levels of section Method.

| corner | mux eye width, ps | half the eye height, V |
|---|---|---|
| tt | 122.1 (122.1) | 0.519 (0.493) |
| ss | 120.1 (120.1) | 0.421 (0.404) |
| ff | 122.1 (122.1) | 0.611 (0.581) |

The eye widths at typical and at the slow corner are 1 ps below those of the attempt 2 table with either sampler, so that change comes from the tree since commit 54187a6 and not from the sampler. The larger pair raises half the eye height by 0.017 to 0.030 V, as in attempt 2.

## Valid window figure

The square wave of the sampler bench used to change within 4 ps after each rise of ckn through ckp, which is where the sampler decides, so the decisions that the valid window was read from saw only part of the 10 mV. In seeded runs with 3 mV of offset or more the output often never toggled on the square wave, and the window then read a full 125 ps. The nominal sampler toggled at every corner, so the figure was a real window, but it did not follow the decision time (3 fF on the latch nodes added 2.4 ps of decision time and moved the window by 0.25 ps).

Each edge of the square wave now starts midway between two decisions, 93.75 ps into the tank period, which is the wave that the decision time in the tables above was read with. The valid window is read only where the output follows the input. It fails when the input changes within a quarter period of a decision, when the input does not reverse between every two decisions, when a decision read 100 ps after the clock does not change with the input, when the output crosses vdd/2 other than once a period, and when the output never leaves its valid levels. The seeded runs give offsets only, because a seed with nearly 10 mV of offset may rightly miss decisions of the 10 mV square wave.

The nominal sampler before the change (192-fin pair) gave these windows. The slow corner's figure on the old wave comes from the datapath step of a blocks bench run on commit 056ed80 with the divider of the third swing attempt (note on the divider output swing), which the sampler deck does not carry (FARM_NGSPICE=1), and those at typical and fast from the table of attempt 2 (sizing before the change). The new wave at the slow corner comes from the datapath step of a blocks bench run on commit 19cc6ff (FARM_NGSPICE=1), and at typical and fast from run_sampler of benches/bench_datapath.py alone, with the corner files of clock bench runs at those corners (FARM_NGSPICE=1).

| corner | sampler_valid_ps, square wave at the decisions | sampler_valid_ps, square wave midway |
|---|---|---|
| ss | 109.25 ps | 109.0 ps |
| tt | 113.25 ps | 113.25 ps |
| ff | 115.5 ps | 115.5 ps |

At the slow corner the offset (0.0 mV), the hysteresis (-0.49 mV) and the five seeded offsets (4, 8, 8.5, 0.5 and 3 mV, 5.68 mV rms) are the same on both waves. The figure still gates no row. The timing run of studies/sampler_offset.py moves the old square wave half a tank period later and refuses the bench deck in its new form, and it was not run again.

## Lane

The change reaches every deck that carries the sampler. In both schematics the sampler's clock drives the gates of the 48-fin tail and of the four 24-fin reset devices and its own 2 fF wire, so the load on the tank node is unchanged, and the tank step of the blocks bench needs no new run for it. The tail node now carries the sources of the wider pair, which reach the clock only through the tail device's gate-drain overlap. The mux output sees the larger gate load and kick, and the chain deck takes the sampler's own flip as the model's phase reference, so the chain, model, training, lane and datapath steps must run on the new sampler.

The lane bench at commit 7761eea (`FARM_NGSPICE=1 CODAT_WORKERS=2 signoff sim signoff/codat.toml lane --corner ss`) stopped within a minute, before any deck with the sampler had run, for two reasons outside the sampler:

- The tank on band 0 does not reach 8.0 GHz. The chain's tuning read 8.2984 to 9.8386 GHz and the divider's 8.3235 to 9.8560 GHz over vtune 0 to 0.665 V, so the chain, interpolator and datapath steps did not run.
- ngspice refused the even-odd deck of the driver step, which had lost its .control line, so the retimer, model, training, lane and scan steps did not run. The pattern of the supply start marker lets the whitespace after supply_start run over the end of the line, so a marker followed by a line of one word takes that word (.control) as its instance prefix. The retimer deck of the datapath step has its marker in the same place. A pattern that matches spaces and tabs only, on the marker's own line, reads every marker of the bench decks correctly (no prefix, or xlane. in the chain and lane decks), checked on the decks' text alone. The bench code is not changed with the sampler.

The lane bench at typical (`FARM_NGSPICE=1 CODAT_WORKERS=1`, same commit) stopped the same way, with the chain's tuning at 8.0584 to 9.7924 GHz and the divider's at 8.2273 to 10.0425 GHz. So no row of the lane bench has been seen on the new sampler, including the sampler offset row, the capture timing and the scan flips. The datapath step's sampler figures (offset, hysteresis, valid window and the five seeds) come from the same functions and deck through the study (section Product sampler).

The decision time moves by 0.3 ps or less on the sampler bench, against capture setups and holds of 48 to 64 ps in the chain deck (note on the edge-sample capture), so we expect the capture margin to hold, but it has not been run. Whether the retimer's decisions move with the larger kick on the mux output is still open.
