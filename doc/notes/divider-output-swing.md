# Divider output swing at the slow corner

The divider keeps 0.302 V of swing at the slow corner (divider bench, sign-off run of commit
4bbe56a), short of the 0.33 V that it should keep at every corner to leave a margin over its
0.3 V budget (Design review of the lane plan, row R20). We tried to win it with the output capacitors and left the divider as it was,
because the same change makes the interpolator non-monotonic at the fast corner.

## Where the swing goes

The least swing is on I and Q, the outputs of the two buffers with 1.4 kohm loads and 70 fF
filter capacitors. At the slow corner they swing from 0.260 V to 0.563 V. The low level is held
near 0.25 V by the headroom of the buffer pair, so more current does not lower it. The high level
is set by the load resistor charging 70 fF and about 20 fF of interpolator and converter load,
which does not settle to vdd within the 250 ps half period.

## Capacitor trial

Start runs of the interpolator bench (4 ns, codes 0 and 64, schematic) at the slow corner, with
the master buffer's loads raised from 4 to 4.4 kohm, because m swung only 0.325 V:

| I and Q capacitors | I and Q swing | high level | low level |
|---|---|---|---|
| 70 fF | 0.302 V | 0.563 V | 0.260 V |
| 50 fF | 0.329 V | 0.582 V | 0.253 V |
| 35 fF | 0.342 V | 0.593 V | 0.250 V |

With 35 fF the divider bench and the interpolator sweep of commit ea77c24 were run at the three
corners (schematic, cell netlist of the sign-off run of commit 4bbe56a with this divider).

| figure | slow | typical | fast |
|---|---|---|---|
| divider swing | 0.342 V | 0.408 V | 0.455 V |
| divider rise, 20 to 80 % | 69.6 ps | 60.6 ps | 47.6 ps |
| interpolator largest step | 4.63 ps | 4.90 ps | 5.87 ps |
| interpolator most negative step | 3.29 ps | 2.90 ps | -2.72 ps |
| interpolator range | 495.8 ps | 496.3 ps | 502.4 ps |

At the fast corner the steps run from 2.5 ps at the ends of a quadrant to 5.9 ps in its middle,
each quadrant spans 128 ps, and the phase falls back by 2.3 to 2.7 ps at every quadrant edge,
also at the codes settled for 3 ns. The interpolator's input filter is a single pole. Fed with
48 ps edges, its output is a train of exponential segments rather than a near sine, and the
grading of the step units, set for the old edges, no longer gives even steps.

## Decision

The divider keeps its 70 fF capacitors and 4 kohm master loads. An RC edge that settles faster
at the slow corner settles faster again, by the 1.83 of the combined resistor and capacitor
spread, at the fast corner, so no ideal capacitor gives both the slow corner's swing and the fast
corner's edges. A fix needs an edge-shaping element that does not spread with the corner (the MOS
capacitor of the note "Divider output edges"), or a second-order input filter in the
interpolator, and either one reaches the chain deck, the training and the lane.

## Second attempt, with the quadrant edge mended

The interpolator's base tails now carry more than 16 units (note on the interpolator step at the quadrant edge), which moves the fast corner's quadrant edge up by about 0.33 ps for each per cent. That margin lets the divider take smaller capacitors after all. With 45 fF on I and Q, the master buffer's loads at 4.4 kohm and the base tails at 2.04 kohm (10 % above 16 units), the clock bench (tank, divider and the 128-code sweep, schematic) gave:

| figure | typical | slow | fast |
|---|---|---|---|
| divider swing | 0.408 V | 0.334 V | 0.455 V |
| interpolator largest step | 6.74 ps | 6.82 ps | 6.24 ps |
| interpolator least step | 3.15 ps | 3.44 ps | 0.60 ps |

With 45 fF and the base tails at 2.12 kohm the fast corner's least step was -0.60 ps, so the base tails went down to 2.04 kohm with the capacitors. The chain deck on the new divider moved each captured flip by 5 to 6 codes modulo a tank period (79.5 and 95.5 at the slow corner, 93.5 and 112.5 at the fast corner), which the training's span of plus or minus 18 codes around code 92 still holds, and the capture flip-flops kept 49.3 and 55.6 ps of setup or hold.

In the CI run of commit 68fb7be, which carried this change, the vote scan of the blocks bench at the slow corner stopped with a time step too small at the capture flip-flop of stream A (xlane.xcapture_a.n_m2_d, 9.39 ns into the run), so the blocks bench gave no figure at that corner. The capture clock of stream A comes from the master buffer whose loads were raised. The change is not adopted: the divider keeps 70 fF and 4 kohm, and the base tails stay at 2.12 kohm. A fix needs the capture path to simulate cleanly with the faster master edge first.

## Third attempt, on the chain deck's Sparse rerun

The stop of the second attempt's vote scan is a KLU failure that Sparse 1.3 runs through (note on the chain deck solver), and the chain bench now runs such a deck again on Sparse 1.3. We ran the second attempt's values again on top of that change (45 fF on I and Q, master buffer loads of 4.4 kohm, base tails of 2.04 kohm), on the clock bench at the three corners (schematic, commit 22c661c with the chain solver change of commit 50390a7 and these values in a working copy, `CODAT_WORKERS=1 signoff sim signoff/codat.toml clock --corner C`).

Every clock row is met at every corner, and each figure equals the second attempt's to the digits given there.

| figure | limit | slow | typical | fast |
|---|---|---|---|---|
| divider swing | at least 0.33 V | 0.334 V | 0.408 V | 0.455 V |
| interpolator largest step | at most 8 ps (slow) | 6.82 ps | 6.74 ps | 6.24 ps |
| interpolator least step | at least 0 | 3.44 ps | 3.15 ps | 0.60 ps |
| interpolator range | at least 125 ps (slow) | 493.0 ps | 493.2 ps | 499.0 ps |
| divider rise, 20 to 80 % | | 83.8 ps | 74.1 ps | 58.7 ps |

The tank's tuning range at the slow corner (7.32 to 8.95 GHz) equals the sign-off run's, because the tank deck does not reach the divider. The stopped scan deck of the second attempt passed its stop on Sparse 1.3 and reached 10 ns (note on the chain deck solver).

The chain step alone at the slow corner (steps chain_tune divider interpolator chain of the blocks bench, same working copy) ran through on KLU, with captured flips at 79.5 and 95.5, as in the second attempt, and 49.33 ps of capture margin against the 25 ps of the capture timing row. The whole blocks bench at the slow corner, with the training and vote scan on this divider, was not run, so the training lock and scan flip rows, and the driver and model rows at that corner, are not known for it. The change is not adopted until that bench has run at the slow corner. The divider keeps 70 fF and 4 kohm, and the base tails stay at 2.12 kohm.

## Third attempt on the blocks bench

The third attempt's values (45 fF on I and Q, master buffer loads of 4.4 kohm, interpolator base tails of 2.04 kohm) were run on commit 056ed80 in a copy of the tree, schematic, with FARM_NGSPICE=1. The clock bench ran at the three corners (`CODAT_WORKERS=1 signoff sim signoff/codat.toml clock --corner C`) and the blocks bench at the slow corner (`CODAT_WORKERS=2 signoff sim signoff/codat.toml blocks --corner ss`). Every step computed its own figures, and none was taken from the step store.

The clock bench met every row at every corner, and each figure equals the earlier runs of this attempt.

| row | figure | limit | slow | typical | fast |
|---|---|---|---|---|---|
| divider_swing | divider_swing_v | at least 0.33 V | 0.3337 V | 0.4076 V | 0.4554 V |
| interpolator_monotonic | interpolator_step_min_ps | at least 0 | 3.437 ps | 3.146 ps | 0.597 ps |
| interpolator_step_clock_path | interpolator_step_max_ps | at most 8 ps (slow) | 6.818 ps | 6.741 ps | 6.242 ps |
| | interpolator_range_ps | | 492.98 ps | 493.16 ps | 499.04 ps |
| | divider_rise_ps | | 83.8 ps | 74.1 ps | 58.7 ps |

The blocks bench at the slow corner ran every step up to the vote scan, and the scan failed. Its deck stopped with a time step too small on KLU at 9.3945 ns (node xlane.xcapture_a.n_m2_d, as in the second attempt), and the Sparse 1.3 rerun of the same deck stopped at 11.391 ns (node vtap1#branch), of the deck's 21.72 ns. The bench therefore exited with a failed step and gave no scan flip figure. The chain step itself ran through on KLU, and no other deck needed a rerun.

| row | figure | limit | slow |
|---|---|---|---|
| capture_timing | chain_capture_margin_ps | at least 25 ps | 49.33 ps |
| training_lock_a, _b | training_locked_a, _b | 1 | 1, 1 |
| model_lock_a, _b | training_lock_error_a_codes, _b_codes | -2 to 2 codes | -0.5, -0.5 |
| scan_flip_a, _b | chain_scan_flip_error_a, _b | at most 1 | no figure |
| pad_swing | pad_swing_vppd | at least 0.3 V | 0.467 V |
| even_odd | even_odd_ps | at most 3 ps | 3.98 ps (pending row) |
| even_odd_mismatch | even_odd_seeds_ps | at most 3 ps | 1.91 ps |
| interpolator_step | interpolator_step_max_ps | at most 8 ps | 6.818 ps |
| interpolator_range | interpolator_range_ps | at least 125 ps | 492.98 ps |
| tank_reaches_low, _high | tank_fmin_ghz, tank_fmax_ghz | at most 8, at least 8 GHz | 7.32, 8.95 GHz |
| statistical_eye_width | stat_eye_width_ui | at least 0.4 UI | 0.776 UI |
| crosstalk_cost | crosstalk_height_loss_pct | at most 15 % | 4.29 % |
| divider_swing | divider_swing_v | at least 0.33 V | 0.3337 V |

The captured flips sat at 79.5 and 95.5 and the training trained codes 79 and 95, as in the chain step alone.

## Where the scan stops

The stopped scan deck was run again to 10 ns on KLU (FARM_NGSPICE=1) with its own header, cell netlist, codes and streams, each time with one change in a copy.

| change | result on KLU |
|---|---|
| none | stops at 9.3945 ns |
| master buffer loads back at 4 kohm | stops at 9.3945 ns |
| I and Q capacitors back at 70 fF | stops at 9.3945 ns |
| divider and base tails as in the product (70 fF, 4 kohm, 2.12 kohm) | stops at 9.3945 ns |
| every code change 5 ps later | stops at 9.3995 ns |
| every code change 50 ps later | stops at 9.4445 ns |
| stream A's code change at 9.3945 ns left out | stops at 9.3945 ns |
| stream B's code change at 9.3945 ns left out | stops at 9.3945 ns |
| both code changes at 9.3945 ns left out | runs to 10 ns |

So the stop does not come from the divider's sizes. It comes at the code sources' breakpoint of the scan's fourth step, where stream A goes to code 79 and stream B to code 95. Either change alone stops the run, and the deck runs on where that step has no breakpoint. The Sparse rerun went past this step and stopped at the next one, where stream B crosses into the next quadrant. The product's divider trains codes 105 and 121 at the slow corner, so its scan steps through other codes. A blocks bench at the slow corner on commit 19cc6ff, which carries the product's divider (FARM_NGSPICE=1, CODAT_WORKERS=3), ran its scan on KLU without a stop and gave scan flip errors of 0.5 and 0.5 codes, 50.33 ps of capture margin and 0.302 V of divider swing, with every row met but even_odd (3.98 ps, pending).

## Decision

The third attempt is not adopted. The scan flip rows, which hold at the slow corner today, give no figure on it. The divider keeps 70 fF and 4 kohm, and the base tails stay at 2.12 kohm. A fix for the scan deck's stop at a code step lies in the chain bench, not in the divider, and the divider can then be run again at the slow corner.

## Adopted, with code edges that set no breakpoints

The scan's stop came from the breakpoints of the code sources (note on the chain deck solver, section on code edges without breakpoints). The register outputs that drive the code lines are now smooth tanh steps that set none, and the stopped deck of this attempt, built again with the scan reach of three codes, ran through on KLU with them and stopped at 9.3945 ns without them. The third attempt is adopted: 45 fF on I and Q, master buffer loads of 4.4 kohm, interpolator base tails of 2.04 kohm.

Runs on that tree (schematic, fast ngspice build, each bench at one corner from an empty folder, `CODAT_WORKERS=3 signoff sim signoff/codat.toml BENCH --corner C`, all side by side):

| row or figure | limit | slow | typical | fast |
|---|---|---|---|---|
| divider_swing (clock bench) | at least 0.33 V | 0.3337 V | 0.4076 V | 0.4554 V |
| interpolator least step (clock bench) | at least 0 | 3.440 ps | 3.131 ps | 0.591 ps |
| interpolator largest step (clock bench) | at most 8 ps | 6.819 ps | 6.743 ps | 6.251 ps |
| capture margin (lane bench) | at least 25 ps | 49.33 ps | 54.30 ps | 55.58 ps |
| trained codes A, B (lane bench) | | 79, 95 | 87, 103 | 94, 112 |
| scan flip errors A, B (lane bench) | at most 1 | 0.5, 0.5 | 0.5, 0.5 | 0.5, 0.5 |
| chain and scan reruns on Sparse 1.3 | | 0, 0 | 0, 0 | 0, 0 |
| PRBS errors, far-end eye height (lane bench) | 0 | 0, 176.4 mV | 0, 223.4 mV | 0, 268.5 mV |
| model peak-distortion margin (lane bench) | at least 0 | 26.1 mV | 25.8 mV | 36.0 mV |

Every row of the lane bench (16 at each corner), of the clock bench (3 at each corner) and of the blocks bench at the slow corner was met but even_odd (3.98 ps, pending as before). The interpolator's figures moved by at most 0.01 ps from the clock bench runs of this attempt with PWL code sources above. The CI run of commit f7d312b on a clean clone, with the stock ngspice, printed the same figures for every row of the table to the digits given.

The other figures of that CI run, the last on the single-band tank on vdd (schematic unless the model is named):

| figure | typical | slow | fast |
|---|---|---|---|
| PRBS7 errors through pads and channel | 0 in 1056 bits | 0 in 1056 bits | 0 in 1056 bits |
| far-end eye width, fixed-rate fold | 0.93 UI | 0.91 UI | 0.93 UI |
| energy, tank and divider included | 1.07 pJ/bit | 0.76 pJ/bit | 1.46 pJ/bit |
| model against transistors, eye height of the same bits | +1.2 % | +0.4 % | +3.1 % |
| peak-distortion eye height of the same pulses (model) | 200.3 mV | 151.0 mV | 239.6 mV |
| rms difference of the far-end waveforms (model against schematic) | 5.11 mV | 3.77 mV | 10.26 mV |
| statistical eye width at 1e-12, aggressors on (model) | 0.795 UI | 0.778 UI | 0.804 UI |
| statistical eye height at 1e-12, aggressors on (model) | 196.9 mV | 147.9 mV | 238.3 mV |
| eye height lost to crosstalk (model) | 3.05 % | 4.27 % | 2.46 % |
| tap code chosen by the model | 15 | 15 | 13 |
| unit interval of the model (pulse deck's measured period) | 62.25 ps | 62.32 ps | 62.20 ps |
| pad swing into 100 ohm, tap off | | 0.472 Vppd | |
| even-odd, stated mismatch, before trim | 3.37 ps | 3.98 ps | 2.86 ps |
| even-odd, 8 seeds at 5 mV sigma, worst | | 1.91 ps | |
| interpolator range | 493 ps | 493 ps | 499 ps |
| tank range, tank-net wires doubled | 7.14 to 8.95 GHz | 7.32 to 8.95 GHz | 6.84 to 8.89 GHz |
| captured flip A, B (chain deck) | 87.5, 103.5 | 79.5, 95.5 | 93.5, 112.5 |
| RTL lock against the captured flip, A, B (model) | -0.5, -0.5 | -0.5, -0.5 | +0.5, -0.5 |
| tank of the chain deck | 8.024 GHz | 8.021 GHz | 8.027 GHz |
| lane bit rate (fitted clock) | 15.96 Gb/s | 15.97 Gb/s | 15.97 Gb/s |
| tank timing error against the fitted clock, peak to peak | 1.78 ps | 1.51 ps | 2.04 ps |
| lane settled (of 150 settling bits) | 112 bits | 98 bits | 112 bits |

At the fast corner B's flip lay 19 codes above A's, against the plan's 16 plus or minus 3, and B's 8-code search still reached it. The statistical eye lay 11 to 16 % below the transistor eye, close to the peak-distortion eye, because 1056 bits of PRBS7 with uncorrelated aggressors never line up the worst pattern (note on the peak-distortion bound). The faster divider edges of this attempt took the interpolator's largest step at the slow corner from 4.51 ps (CI run of commit b76aedc) to 6.82 ps.
