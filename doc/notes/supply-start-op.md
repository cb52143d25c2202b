# Supply start run at vdd + 20 mV

The supply bench measures the tank's frequency against vdd from runs at nominal vdd and 20 mV either side, and each run starts its regulator and bias nodes from an op run of benches/supply_start.cir at its own vdd. At typical on commit 884ca39 the op run at vdd + 20 mV gave no operating point. ngspice fell back to its transient op, stopped with a time step too small on xbias.core and printed nan for every node, so the bench stopped before any of its figures.

The same deck converges at offsets of -20, 0, +10 and +30 mV (standalone reruns of the deck that the bench wrote, with its own header), with the bias core at 0.315 V and vtank at 0.594 to 0.597 V. At +20 mV it failed again with each of `.option gminsteps=20`, `srcsteps=20`, `itl1=500` and `gmin=1e-15`, and with a nodeset of 0.3 V on the two constant-gm cores, which also broke the nominal case. The bias reference's core has a zero-current state beside its running one, and its start-up inverter makes the dc solution hard to reach from the solver's starting point at some supply levels.

With `.option noopiter`, which goes straight to gmin stepping, the same deck converges at -20, 0, +10 and +20 mV (vtank 0.5938, 0.5954, 0.5959 and 0.5963 V, vbn 0.421 to 0.428 V) but not at +30 mV, so it moves the failure rather than removing it. `.option reltol=1e-4` also converged at +20 mV. Neither is in the bench.

## Fix

The same failure came back at other corners. With the cells of commit 45b7b7f, the plain op failed in 16 of 45 cases of the start deck (corners tt, ss, ff, ss_fast_passives and ff_slow_passives, supply offsets of -20, 0 and +20 mV, tank loads of 0.5, 1 and 1.5 mA), among them ff_slow_passives at nominal supply. A transient of the bias and regulator from a supply ramp settles at every one of those corners without oscillation, so the dc solution exists and only the solver's start is at fault.

The start deck now reaches its op through ngspice's transient operating point (`optran 0 0 0 0.2n 3u 0.3u`), a 3 us run from zero with the supplies ramped over 0.3 us, as the blocks power up. With it all 45 cases converged (standalone runs of the deck with the same headers, FARM_NGSPICE=1). Two coarser settings were tried first and rejected: a 1 ns step with a 0.5 us ramp failed in 7 of the 45 cases, and a 1 ns step with the ramp set to 1 failed in 9.

With the op started this way, and the regulator then started from the levels the running tank settles to (note on the regulator's start levels), the supply bench at typical on commit b76bb06 gave 0.198 GHz/V of pushing, 1.47 ps of timing error under the PRBS ripple and 0.595 V at start (schematic, FARM_NGSPICE=1).
