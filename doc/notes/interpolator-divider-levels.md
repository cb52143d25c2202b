# Interpolator: output offset behind the real divider

## What failed

In the lane at the typical corner, with code 0 and the real divider as the source, oi sat with a
DC offset larger than its swing and the converter behind it stayed high. After 1.5 ns the
divider legs swung from 0.21 to 0.61 V, while the filter nodes sat at 0.22 to 0.33 V (x_p) and
0.20 to 0.30 V (x_n), and oia_p and oia_n swung 0.54 to 0.64 V and 0.39 to 0.49 V. The block
bench had used trapezoids from vdd - 0.38 V to vdd, a higher common mode than the divider gives,
which hid the fault.

## Cause

The lane starts without an operating point (uic), so every filter node starts at 0 V. Each node
had 40 fF to vss, and the common-mode reference added 50 fF behind 5 kohm, all charged through
the PMOS pass gates. Those gates sit with their gates at vss and conduct weakly whenever a
divider leg is at its low level, so the common mode of x rose by only about 0.1 V a nanosecond.
We traced x in the lane from 0.10 V at 1 ns to 0.26 V at 1.5 ns and 0.30 V at 2.5 ns, against
0.46 V settled. The mixer current is the x common mode less a gate-source voltage across the
degeneration resistors, so it was near zero, and while x ramped, the base pair saw the lag of
the separately filtered reference as an offset. The reference follows the input's common mode
only once everything has settled.

Two further faults showed once the start was fixed. With the filter capacitors moved across
the pairs, the single-ended comparisons (x_p against the reference, y_p against x_p) passed the
4 GHz common-mode ripple of the rectifying pass gates to the output, and p0 came out at 57 to
59 % duty at the typical corner. At the slow corner the divider's low level is 0.25 V, and the
mixer carried only about 16 uA at code 0, so the output swung 0.04 to 0.07 V a leg.

## Fix

| change | reason |
|---|---|
| filter capacitors across each pair (25 fF), none to vss | the common mode of x and y follows the divider within tens of picoseconds |
| base pair x_p against x_n, at 16 units with 16-fin devices | no reference node, so no common mode or ripple reaches the output |
| step pair of four 16-fin devices, y_p with x_n against y_n with x_p | half of y - x, fully differential, so the quadrant's phase still cancels at 32 units |
| pass gates pmos_slvt, 8 fins | the low level of the divider passes with little overdrive |
| mixer resistors a quarter, unit switches 2 fins, loads 3 kohm | about three times the mixer current and gain |
| first gain stage on a 4 kohm tail resistor, always-on base switches removed | keeps the count at 106 devices |

The unit resistors were then graded once more from the typical-corner step table of the new
bench. The bench now takes the divider's measured high level, swing and rise at each corner.

Static runs of the final block, with RC-shaped sources of common mode 0.35 to 0.55 V and swing
0.25 to 0.5 V a leg (high level at most vdd), are listed below. The converter behind oi switched
rail to rail in every case.

| corner | sources | code | oi swing a leg | p0 duty |
|---|---|---|---|---|
| slow | divider levels | 0 | 0.24 V | 48 % |
| slow | divider levels | 31 | 0.18 V | 48 % |
| slow | 0.35 V common mode, 0.25 V swing | 0 | 0.16 V | 47 % |
| slow | 0.35 V common mode, 0.5 V swing | 0 | 0.25 V | 48 % |
| slow | 0.54 V common mode, 0.25 V swing | 0 | 0.25 V | 49 % |
| typical | divider levels | 0, 31 | 0.35 to 0.37 V | 50 % |
| typical | 0.35 V common mode, 0.25 V swing | 0 | 0.32 V | 50 % |
| fast | divider levels | 0, 31 | 0.42 V | 50 % |
| fast | 0.35 V common mode, 0.25 V swing | 0 | 0.40 V | 51 % |
