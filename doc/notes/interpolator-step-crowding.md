# Interpolator: steps crowded into the first codes

## What failed

With the base and step pairs in place and uniform unit resistors, the typical corner gave steps
of 5 to 7 ps over the first twelve codes of a quadrant and 2 ps over the last ones. An earlier
run with a shunt that cut the input filter's resistance to 0.5 kohm gave an S-shaped curve with
10 ps steps in mid-quadrant and a 75 ps (20 to 80 %) mixer input.

## Cause

Two effects. With 75 ps edges the filtered inputs were still trapezoids, and a weighted sum of
trapezoids crosses zero in a jump when the flat tops meet. Then, with near-sine inputs, the step
pair at low current has its common source higher than the base pair, so each unit carries more
than its share, and its gm per ampere is higher in weak inversion. Both give the early codes too
much weight.

## Fix

The filter was set to 13 kohm with a 20 kohm shunt and 40 fF, which gives 115 ps (20 to 80 %) at
the fast corner in the code sweep. The unit resistors are graded from a phase table taken at the
typical corner, from 185 kohm at the first step line up to 235 kohm near the tenth and down to
70 kohm at the last, so that each code adds an equal phase. The first three values were raised
afterwards against static runs at all three corners, which took the first steps of a quadrant
from 5.6 to 4.8 ps at the slow corner. The grading does not move the quadrant edge, which stays
continuous because the base pair and the full step pair still match.

The filter capacitors were moved across the pairs (25 fF each) and the mixer resistors scaled
to a quarter for more gain (see the note "Interpolator: output offset behind the real
divider"). The units were then graded again from the bench's step table at the typical corner,
from 74 kohm at the first step line down to 11 kohm at the last, with 2.24 kohm for the base.
