# Tank start deck on the regulator at the crossed corners

## Failure

The crossed-corners study on the four-band tank (commit 7a98afe, FARM_NGSPICE=1, schematic) ran the start-up gain step at the four crossed corners. Its deck finds the tank's operating point with `op` and then runs an AC sweep of the admittance across the tank nodes. The op failed with a time step too small at `xsupply.core`, the gate of the reference core in the tank's regulator, in these decks:

| run | corner | band, vtune |
|---|---|---|
| crossed corners | slow_cold (ss, 0.665 V, 0 C, slow passives) | band 1, 0 V |
| crossed corners | fast_hot_low (ff, 0.665 V, 100 C, fast passives) | band 2, 0 V |
| crossed corners | fast_slow_passives (ff, 0.735 V, 0 C, slow passives) | band 0, 0 V |
| wire study, every wire doubled | tt | band 1, vdd |
| wire study, every wire doubled | ff | band 1, 0 V |

At slow_cold the divider step's tuning deck for band 0 at vtune 0 V also stopped in its transient op at the same node, so that corner has no divider, interpolator, chain or training figures. The deck starts the regulator at the levels that the running tank settles it to, and there the output is 0.619 V with the pass device's gate at 0.287 V, 46 mV below the 0.665 V supply. The same deck run on the stock ngspice build stopped in the same way, so the failure is not the build's.

At slow_fast_passives (band 3) and at the slow corner the same step passed, with loop gains of 3.08 and 3.10.

## Cause

The regulator's reference is a constant-gm core powered from the regulated output, with a start-up inverter that kicks it. Such a core has a second solution with no current, and the regulator's loop and the tank's unstable balance sit in the same Newton solve. With the regulator near the end of its headroom the solve falls away from the working point. We have not shown which of the three it is.

On a copy of the fast_slow_passives deck we tried, one at a time: tank nodes set to half the regulated level instead of half vdd, 2000 Newton iterations with 200 gmin and 200 source steps, a 1 Gohm shunt on every node, and the regulator and bias nodesets removed. None converged.

## Fix

Not found. The start-up gain therefore stands measured at the slow corner and at slow_fast_passives alone, and the crossed sign-off holds the band margin at both crossings but not the start-up gain. The regulator's level and headroom over process, supply and temperature, which this failure points at, are open on the pending list (tank_start_gain_crossings).
