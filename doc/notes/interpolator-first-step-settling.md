# Interpolator: settling at the edge of a quadrant

## What failed

In the code sweep the first step of each quadrant came out at 5.4 to 6.2 ps and the second at
0.1 to 1.8 ps at the typical corner, while static runs at the same codes gave two even steps.
At the slow corner, with the first code of a quadrant set 750 ps ahead of its crossing, the
quadrant edge gave -2.1 ps followed by 10.9 ps.

## Cause

At k = 0 the step pair has no unit and carries no current. Entering a quadrant, its common source
floats up as the last current dies away, and the input filter (about 0.27 ns at the slow corner)
takes the new phase. Leaving k = 0, the first step line discharges that source through one unit
of about 1.5 uA, which takes close to 1 ns. The sweep set each code only 250 ps before its
measured crossing.

## Fix

The sweep now sets the first code of a quadrant 1.5 ns, the next code 1.25 ns and the two after
it 0.75 ns ahead of their crossings, because at two and three units the step pair's source
still settles with a time constant near 0.1 ns. In the lane the loop takes 32 votes a step at 1 GHz, far longer than this settling, so
the block is left as it is.
