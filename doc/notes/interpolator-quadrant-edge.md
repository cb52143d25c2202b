# Interpolator step at the quadrant edge

The interpolator stepped back by 1.17 ps at the fast corner at the first code of every quadrant (0, 32, 64 and 96) in the sign-off run of commit e0361ef, so its phase was not monotonic there. The steps at that code were 3.89 ps at typical and 2.27 ps at slow, against 3.1 to 3.8 ps for the codes just below it.

## Cause

At code 31 the step pair carries 31 units against the base pair's 16, which is half of 32, so the output sits 1/32 of a quadrant short of the next phase. The graded unit resistors even out the steps inside a quadrant, but the step pair's gm per unit rises against the base pair's at the fast corner, so code 31 already lies past the phase that code 32 gives. The whole overshoot shows as a negative step at the quadrant edge. The interior steps at the fast corner average 4.07 ps, so the 31 of them reach 1.2 ps beyond the quadrant's 125 ps.

## Fix

The base tail resistor (Roif and Roqf) is made smaller, so the base pair carries a little more than 16 units and every step of the quadrant shrinks by the same fraction. The whole of that shrinkage returns at the quadrant edge, where it is most needed. Each change was run on the clock bench (tank, divider and the 128-code sweep) at the fast corner.

| attempt | Roif, Roqf | least step at ff | largest step at ff |
|---|---|---|---|
| before | 2.24 kohm | -1.17 ps (sign-off run of commit e0361ef) | 6.53 ps |
| 1 | 2.17 kohm (3 % more base current) | -0.20 ps | 6.45 ps |
| 2 | 2.12 kohm (5.4 % more base current) | 0.54 ps | 6.41 ps |

Attempt 2 is adopted. Each 1 % of base current moves the edge step by about 0.33 ps, about half of the first-order estimate from the phase of the weighted sum of two sines, because the pairs are in weak inversion and their gm does not follow the tail current in proportion. The typical and slow corners gain the same 1.7 ps at the quadrant edge, where their steps were 3.89 and 2.27 ps, so the largest step stays below 8 ps.

The clock bench with attempt 2 at the other corners (schematic, same commit as the fast-corner run):

| corner | least step | largest step |
|---|---|---|
| typical | 3.23 ps | 5.77 ps |
| slow | 3.23 ps | 4.51 ps |
| fast | 0.54 ps | 6.41 ps |

The crossed fast, hot, low-supply corner, where the step was -0.34 ps before, was not run again.

The divider's smaller I and Q capacitors (second attempt in the note on the divider output swing) give the interpolator faster input edges, which took the fast corner's quadrant edge back to -0.60 ps with attempt 2. With the base tails at 2.04 kohm (10 % above 16 units) the clock bench gave a least step of 3.15, 3.44 and 0.60 ps and a largest step of 6.74, 6.82 and 6.24 ps at the typical, slow and fast corners. That divider was adopted with its third attempt (note on the divider output swing), so the base tails are 2.04 kohm.

## Four-band tank

On the four-band tank at the slow corner (band 1, vtune near 0.13 V) the first code of quadrants 1 and 2 came 0.8 and 1.25 ps later than on the two-band tank, and the largest step was 8.07 ps against at most 8 ps (clock bench at ss on commit a8312ae, schematic). The base tails went from 2.04 to 2.06 kohm, 1 % less base current, which moves each quadrant edge by about 0.33 ps the other way. With the divider's 32-fin second-stage hold pairs of the same commit the clock bench on commit b76bb06 gave 7.84 ps at ss and a least step of 0.22 ps at ff, at the first code of a quadrant (note on the divider's second stage at slow devices with fast passives).
