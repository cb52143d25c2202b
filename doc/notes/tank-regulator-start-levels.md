# Start levels of the tank's regulator

## Failure

With the four-band tank the blocks bench at the slow corner gave a largest interpolator step of 10.69 ps against at most 8 ps, where the two-band tank had given 7.74 ps (blocks bench at ss on commit 45b7b7f, lane bench at ss on commit d545e73, schematic, FARM_NGSPICE=1). The extra came at the first code of each quadrant, where the phase was up to 3.9 ps later than on the two-band tank.

The tank drifted through the sweep. Over the 21 ns of each sweep run its frequency rose from 7.92 to 8.08 GHz, against 7.96 to 7.98 GHz on the two-band tank. Every bench started the regulator and bias from the op of benches/supply_start.cir, which loads the regulator with a fixed 1 mA, but the running tank draws several times that. In a copy of the sweep deck the regulator's output fell from 0.611 V to 0.585 V in 12 ns and still falling. With the tank, regulator and bias alone (60 ns, same corner) it settled at 0.582 V with a time constant near 5 ns, and the tank's frequency settled with it. The two-band tank at the slow corner ran at vtune near 0 V, where the varactor is flat, so the same sag hardly moved it. In band 1 at about 0.13 V the varactor is steep, and the tank's common mode follows the regulated supply. Starting the varactor's tuning node at vtune and the band plates at their levels did not change the drift.

## Fix

A deck whose params give the tank's vtune and band now starts the regulator and bias from the levels that the tank settles them to (simulate.settled_levels). A 25 ns run of the tank on its regulator and bias, with the clock loads' gate capacitance on the tank nodes (benches/tank_settle.cir), starts from the op and the levels are averaged over its last 2 ns. At the slow corner in band 1 the output starts at 0.585 V in place of 0.611 V. The run costs about 10 s of CPU a distinct vtune and band.

On the clock bench at the slow corner the sweep's tank then holds 8.006 to 8.009 GHz after its first nanoseconds, and the largest step fell to 8.07 ps (clock bench at ss on commit a8312ae, schematic). The late first codes remained at quadrants 1 and 2, 0.8 and 1.25 ps later than on the two-band tank, which the interpolator's base tails take up (note on the interpolator step at the quadrant edge).
