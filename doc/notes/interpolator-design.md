# Interpolator design

Each interpolator is two current-summing mixers that share one quadrant select and one input
filter. The I' mixer drives oi and the Q' mixer drives oq, which is the I' mixer at code + 32.
Both outputs are CML with the high level at vdd, and the four phase converters of the lane sit
behind them.

## Quadrant select and input filter

PMOS pass gates first set the polarity of I and Q from quad1 and then pick the quadrant's own
phase (x) and the phase 90 degrees later (y) from quad0. PMOS is used because the CML levels sit
near vdd. The gates are pmos_slvt with 8 fins, because the divider's low level (0.21 V at the
typical corner, 0.25 V at the slow corner) reaches them with little overdrive. Each of x and y
then passes a 13 kohm series resistor into a 20 kohm shunt and 25 fF, both across the pair. The
filter turns the divider's edges into a near sine of 110 ps or more (20 to 80 %) and keeps the
mixer pairs in their linear range. Because no filter capacitor goes to vss, the common mode of x
and y follows the divider within tens of picoseconds, also in a lane run that starts from 0 V.

| code field | ports | meaning |
|---|---|---|
| quadrant | quad1 quad0 | code / 32 rounded down; x = I, Q, -I, -Q and y = Q, -I, -Q, I for quadrants 0 to 3 |
| step k | s0 ... s30 | thermometer, k lines high, code mod 32 |

## Mixer

The weights come from one vbn tail per mixer (4 x Iref), shared between two pairs in weak
inversion. The base pair compares x_p with x_n and carries 16 units of current. The step pair
has two 16-fin devices on each side, y_p with x_n against y_n with x_p, so it sees half of
y - x, and it carries one unit for each step line that is high. With gm following the current,
the output is (32 - k) parts of x and k parts of y. When the step pair would reach 32 units the
quadrant's phase cancels exactly, so the last code of a quadrant runs into the first code of the
next with an ordinary step. A pair with no unit carries no current, so no fixed weight is left
over at k = 0. Every pair is driven differentially, so neither the common mode of the divider
nor the 4 GHz ripple that the pass gates add to it reaches the output.

The unit resistors are graded, from 74 kohm at s0 down to 11 kohm at s30, because the step pair
at low current would otherwise take more than its share and crowd the phase into the first
codes. The grading comes from the step table of the bench at the typical corner.

The Q' mixer is the same circuit with y as the quadrant's phase and -x as the next one. Two gain
stages of 4 kohm follow every mixer and bring the output to CML levels. The first stage runs from
a 4 kohm tail resistor and the second from a 2 x Iref tail.

| item | value at the typical corner |
|---|---|
| devices | 106 (20 in the quadrant select) |
| mixer current, code 0 | 51 uA (3 kohm loads) |

## Bench

The bench (interpolator.cir) drives the block from 2 GHz quadrature sources that copy the
divider's output at each corner, as measured on the divider's own bench with two interpolators as
load.

| corner | high level | swing a leg | 20 to 80 % rise |
|---|---|---|---|
| slow | 0.566 V | 0.311 V | 110 ps |
| typical | 0.610 V | 0.408 V | 101 ps |
| fast | 0.681 V | 0.476 V | 87 ps |

Each leg is a fast pulse behind 800 ohm and a capacitor sized for the rise. The outputs drive the
four cml_to_cmos converters of the lane and a mux4 whose data gates are held static, so the
phases see their real gate load. The sweep steps through all 128 codes in one transient. Each
code is set 250 ps before its expected crossing, the first code of a quadrant 1.5 ns before,
the next one 1.25 ns and the two after 0.75 ns. The phase of each code is the rising crossing of
p0 at vdd / 2 after the last rising crossing of the differential I input. A second deck
(interpolator_standin.cir) measures the oi differential crossings with CML input pairs in place
of the converters, for netlists that do not hold cml_to_cmos.

The tank and divider were not used as the source. With them the sweep would cost more than
four CPU minutes a corner, and the tank's frequency would have to be tuned to exactly 8 GHz at
each corner for the code schedule to hold.

## Results

Measured with the code sweep through the converters, bench sources as above, wire_local = 1.

| figure | limit | slow | typical | fast |
|---|---|---|---|---|
| largest step | at most 8 ps | 5.6 ps | 4.4 ps | 4.6 ps |
| range | at least 125 ps | 499 ps | 496 ps | 498 ps |
| mixer input, 20 to 80 % | at least 110 ps at the fast corner | 114 ps | 117 ps | 121 ps |
| output swing a leg, code 0 | | 0.22 V | 0.37 V | 0.42 V |
| source leg, 20 to 80 % | | 102 ps | 97 ps | 88 ps |
| CPU time of the bench | | 219 s | 229 s | 268 s |

At the typical corner the steps run between 3.5 and 4.4 ps with the same pattern in every
quadrant. At the slow corner they run between 3.3 and 4.5 ps inside a quadrant, but the sweep
gives -0.4 ps at the first code of quadrants 1 to 3 and 5.5 ps at the next. Code 0, which
settles for 3 ns, gives 1.1 ps and 4.2 ps there, and static runs give 1.3 ps from code 31 to
code 32, so the pair is the settling of the step pair's
source described in the note on settling at the edge of a quadrant, not a static fault. The range
is the span of all 128 codes, which covers the whole 500 ps period less one step. The source legs
come out 8 ps faster than the divider at the slow corner, because the capacitor's divisor was set
at the typical corner. The fast-corner bench takes a little more than four CPU minutes.

## Lane check

The chain deck was run for 2.5 ns at the typical corner with vtune = 0.15 V, the whole lane
driven by the tank and divider from a start at 0 V (uic), with interpolator A at the code below
and B at code + 16. Figures are taken after 1.5 ns.

| code | oia_p | oia_n | mean oia_p - oia_n | pa0 | pa0 duty | pa0 after I |
|---|---|---|---|---|---|---|
| 0 | 0.323 to 0.698 V | 0.323 to 0.698 V | 1.5 mV | rail to rail | 51 % | 171.5 ps |
| 40 | 0.327 to 0.695 V | 0.327 to 0.695 V | -0.3 mV | rail to rail | 51 % | 325.9 ps |
| 80 | 0.327 to 0.693 V | 0.328 to 0.694 V | -1.5 mV | rail to rail | 51 % | 479.6 ps |
| 120 | 0.328 to 0.693 V | 0.328 to 0.693 V | 1.1 mV | rail to rail | 51 % | 141.3 ps |

The phases step by 154, 154 and 162 ps for 40 codes, against 156 ps nominal. At code 0 the same
deck, still at vtune = 0.15 V, also ran at the slow corner (divider period 488 ps, legs 0.26 to
0.56 V) and the fast corner (period 519 ps, legs 0.21 to 0.67 V). oia swung 0.38 to 0.62 V and
0.31 to 0.74 V a leg, and pa0 switched rail to rail with 48 % and 51 % duty. A 2.5 ns lane run
took 56 to 58 s, as before the change.
