# Supply start run at vdd + 20 mV

The supply bench measures the tank's frequency against vdd from runs at nominal vdd and 20 mV either side, and each run starts its regulator and bias nodes from an op run of benches/supply_start.cir at its own vdd. At typical on commit 884ca39 the op run at vdd + 20 mV gave no operating point. ngspice fell back to its transient op, stopped with a time step too small on xbias.core and printed nan for every node, so the bench stopped before any of its figures.

The same deck converges at offsets of -20, 0, +10 and +30 mV (standalone reruns of the deck that the bench wrote, with its own header), with the bias core at 0.315 V and vtank at 0.594 to 0.597 V. At +20 mV it failed again with each of `.option gminsteps=20`, `srcsteps=20`, `itl1=500` and `gmin=1e-15`, and with a nodeset of 0.3 V on the two constant-gm cores, which also broke the nominal case. The bias reference's core has a zero-current state beside its running one, and its start-up inverter makes the dc solution hard to reach from the solver's starting point at some supply levels.

With `.option noopiter`, which goes straight to gmin stepping, the same deck converges at -20, 0, +10 and +20 mV (vtank 0.5938, 0.5954, 0.5959 and 0.5963 V, vbn 0.421 to 0.428 V) but not at +30 mV, so it moves the failure rather than removing it. `.option reltol=1e-4` also converged at +20 mV. Neither is in the bench.

This is not fixed yet, so the three supply rows stand on signoff/pending as not measured. Two fixes are open: start the levels from a short transient of the ramp deck (benches/supply_ramp.cir), which has no dc solve, or move the pushing runs to offsets at which the op converges and show that the slope does not depend on the choice.
