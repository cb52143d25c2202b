# Load of the regulator's start op

## Failure

The regulated level under the running tank lay 16 mV (tt) and 28 mV (ss, 100 C) below the level of the regulator's own op at the tank's mean current (fourth design review, R41). A loop with gain holds its level whatever the load's waveform, so we looked for the tank's 8 GHz current disturbing the error amplifier or the reference core.

## Cause

Nothing disturbs the loop. The op that gave the loop's own level was not loaded. benches/supply_start.cir drew the tank's current with a current source, and its op starts from optran with the supplies ramped over 0.3 us. With that ramp, ngspice 45 leaves a current source at zero in the op that follows. At ss and 100 C with the regulator of commit 4df1e00, a 1 mA source read 0 A in the op (`print i(vil)` on a 0 V source in series), and the output sat at 0.611 V. With the ramp time set to 0 the same op drew 1 mA and gave 0.5715 V. A resistor that draws the running tank's 0.585 mA gave 0.5835 V, and the tank on the regulator settled at 0.5836 V after 35 ns. The 16 to 28 mV were therefore the load regulation of the old loop from no load to the tank's current, not an error under the running tank.

These runs were made by hand under /work/scratch with the corner's model cards and the cell netlist of that commit (schematic), not by a bench.

## Fix

The start deck and the regulator's noise deck load the output with a resistor (tank_load, 1 kohm, about 0.57 mA at typical), which the ramp leaves alone. The supply bench prints, at both ends of temperature, the level under the running tank beside the op with a resistor that draws the tank's measured mean current, and holds their difference to 5 mV (row tank_supply_level). The benches still start from a short run of the tank on its regulator (benches/tank_settle.cir), because the tank's current depends on band, vtune and corner.

With the redesigned regulator (design note on the tank supply regulator at every corner) the optran run had to grow from 3 us to 30 us. Its filters at 160 kHz need about 15 us to settle, and an op that starts from an unsettled state lands on a second solution near 0.3 V.
