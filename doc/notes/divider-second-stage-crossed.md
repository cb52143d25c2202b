# Divider second stage at slow devices with fast passives

The second divider stage loses its state at the crossed corner ss_fast_passives (ss devices, 100 C, vdd 0.665 V, rscale 0.85, cscale 0.85, lscale 0.9). Its hold pairs are too weak there to restore the state that each clock crossing takes from the latch going into hold. Widening the hold pairs from 24 to 32 fins keeps the stage dividing through the whole sweep. The change is in spice/divider.sp, and section Adopted gives the clock bench on it.

## Failure

The crossed-corner clock bench (signoff/crossed.toml, bench clock) was run on the tank branch at commit 45b7b7f. At ss_fast_passives it failed in its interpolator step, because the first sweep chunk found code 9 of both streams a whole divider period (498 and 496 ps) from its expected crossing. Earlier steps of the same run passed. The divider step gave 0.3012 V of divider swing, and the 4 ns start run of the interpolator step was clean.

In the sweep deck (schematic, 21.4 ns) the first stage's output h divides cleanly all through. I divides cleanly up to 8.89 ns, and after that its rising crossings come 747, 347, 62 and 326 ps apart. After 15.8 ns I does not cross at all and stays between -0.31 and -0.01 V.

## Runs

The sweep deck was run again in copies of its run folder with its own header, cell netlist and code file (`ngspice -b`, one thread, the OSDI init of the run). Each copy carried one change and also wrote the second stage's internal nodes. Unchanged, the deck repeats the crossings of I in the bench's wave.

The least held level is the smallest differential of the second-stage latch that is in hold (m2 while m1 is low, s2 while m1 is high), taken over each half period of m1. The table gives it in two 1 ns windows and as the least value after the first nanosecond.

| deck change | least held, 1 to 2 ns | least held, 8 to 9 ns | least held after 1 ns | I |
|---|---|---|---|---|
| none | 87.0 mV | 40.4 mV | below 5 mV from 9.83 ns | last regular rise at 8.89 ns |
| code sources held at their start values | 87.0 mV | 40.4 mV | below 5 mV from 9.75 ns | last regular rise at 8.89 ns |
| second-stage loads 1800 ohm (from 1600 ohm) | 103.1 mV | 63.8 mV | below 5 mV from 13.84 ns | last regular rise at 13.60 ns |
| second-stage hold pairs 28 fins (from 24) | 154.8 mV | 128.6 mV | 122.4 mV | divides all through |
| second-stage hold pairs 32 fins (from 24) | 174.1 mV | 165.8 mV | 151.3 mV | divides all through |

With 28-fin hold pairs the first sweep chunk found every code (largest step 6.355 ps, divider swing in the chunk 0.3088 V). Its second chunk was not run.

## Cause

When m1 crosses, the latch going into hold still has its input pair partly on, while the other latch has just opened and is already flipping. The holding latch therefore follows the new value part of the way, and its differential drops from about 0.32 V to the least held level before its hold pair restores it. The hold pair's loop gain is lowest with slow devices and the resistors at 0.85, so this corner has the least margin. At the locked slow corner, where the resistors are at 1.15, the least held level is 199.4 mV on the sweep deck of the blocks bench.

In the failing deck the margin shrinks by about 7 mV per nanosecond. Over the first 9 ns the tank is still settling (differential peak from 0.626 to 0.600 V, vtank from 0.630 to 0.608 V) and the slope of m1 at its crossings falls from 37.3 to 36.1 mV/ps. We did not isolate which of these sets the drift. Near 9.8 ns the stage falls into its symmetric state, with all four latch outputs between 0.47 and 0.50 V, where a simulation without noise can stay (note "Divider start-up").

The interpolator's code changes are not the cause, because with every code source held at its start value the stage fails at the same crossing. The divider step sees none of this, because its deck runs for 2.5 ns and measures from 1.5 ns, when the margin is still 87 mV.

## Fix tried

The hold pairs of both second-stage latches were widened from 24 to 32 fins, the size of their input pairs, as in the first stage. Tails, loads and the output buffers are unchanged.

The interpolator sweeps below were evaluated with the bench's own chunk and step-table functions, with the deck run left out. From the stored waves these functions give the stored figures of each run exactly, and the failure of the crossed run. The divider decks were run at the stored vtune without tuning again. Every figure is from the schematic. The locked corners come from existing runs, whose decks were run again with the change:

- ss, from the blocks bench on the tank branch (commit 45b7b7f, band 1, vtune 0.149113 V)
- ff, from the lane bench on commit d545e73, whose tank has a single band (band 0, vtune 0.004439 V)
- tt was not run

Interpolator sweep, 128 codes:

| corner | hold pairs | largest step | least step | range | divider swing in the sweep | least held, first chunk |
|---|---|---|---|---|---|---|
| ss_fast_passives | 24 fins | no figure (code 9, 498 ps) | | | | below 5 mV |
| ss_fast_passives | 32 fins | 7.672 ps | 3.024 ps | 492.89 ps | 0.3168 V | 151.3 mV |
| ss | 24 fins | 10.687 ps | 3.272 ps | 490.11 ps | 0.3557 V | 199.4 mV |
| ss | 32 fins | 10.750 ps | 3.219 ps | 490.04 ps | 0.3649 V | 243.9 mV |
| ff | 24 fins | 5.491 ps | 0.547 ps | 500.91 ps | 0.4177 V | 231.3 mV |
| ff | 32 fins | 5.604 ps | 0.391 ps | 500.95 ps | 0.4177 V | 273.9 mV |

At ff the changed divider started half a divider period (249 ps) later in the 4 ns start run, so the ff chunks were built again from a start run on the changed divider. At the other two corners the stored start runs were used, and every code crossed within the bench's tolerance.

Divider deck:

| corner | hold pairs | swing | high level | rise, 20 to 80 % | quadrature error | current |
|---|---|---|---|---|---|---|
| ss_fast_passives | 24 fins | 0.3012 V | 0.5785 V | 53.6 ps | 0.433 ps | 1.994 mA |
| ss_fast_passives | 32 fins | 0.3194 V | 0.5937 V | 52.7 ps | 0.391 ps | 1.993 mA |
| ss | 24 fins | 0.3583 V | 0.5825 V | 85.6 ps | 0.427 ps | 1.685 mA |
| ss | 32 fins | 0.3669 V | 0.5887 V | 89.1 ps | 0.429 ps | 1.687 mA |
| ff | 24 fins | 0.4192 V | 0.6758 V | 56.2 ps | 0.385 ps | 2.419 mA |
| ff | 32 fins | 0.4193 V | 0.6783 V | 57.1 ps | 0.364 ps | 2.421 mA |

At the crossed corner the change meets the interpolator step row (at most 8 ps) with 7.672 ps and the range row. At the locked corners it costs 3.5 ps of divider rise at ss and 0.156 ps of the least interpolator step at ff, which stays positive. The largest step at ss misses its 8 ps row with either divider in that run (10.687 ps before the change, 10.750 ps after it). The current does not change, and the stage gains 32 fins.

With 32-fin hold pairs the least held level at ss_fast_passives still falls from 174.1 mV over the first 17 ns, while the tank settles. The same deck run to 40 ns (its codes held after the sweep) showed that it levels off, with a least value of 150.7 mV at 30.7 ns, and I divided regularly all through.

## Adopted

The 32-fin hold pairs are in spice/divider.sp together with two other changes of the same commit: the benches start the tank's regulator from its settled levels (note on the regulator's start levels), and the interpolator's base tails are 2.06 kohm (note on the interpolator step at the quadrant edge). The clock bench on commit b76bb06 (schematic, FARM_NGSPICE=1, `signoff sim signoff/codat.toml clock --corner C` and `signoff sim signoff/crossed.toml clock --corner C`):

| corner | band | divider swing | largest step | least step | range |
|---|---|---|---|---|---|
| ss | 1 | 0.3656 V | 7.842 ps | 3.243 ps | 492.16 ps |
| ff | 2 | 0.4216 V | 5.610 ps | 0.218 ps | 499.62 ps |
| ss_fast_passives | 3 | 0.3166 V | 5.338 ps | 3.043 ps | 495.01 ps |
| ff_slow_passives | 0 | 0.4227 V | 7.153 ps | 2.846 ps | 491.83 ps |

The least step at ff, at the first code of a quadrant, is the figure with the least margin, 0.22 ps above zero. At the typical corner the same bench gave a largest step of 6.49 ps.

## Open items

- The lane and blocks benches with the change run in CI. Their trained codes, capture timing and scan flips on the changed divider were not run before.
- The divider deck is too short to show this failure, and no row bounds the held margin of the second stage.
