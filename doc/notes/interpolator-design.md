# Interpolator design

Each interpolator is two current-summing mixers that share one quadrant select and one input
filter. The I' mixer drives oi and the Q' mixer drives oq, which is the I' mixer at code + 32.
Both outputs are CML with the high level at vdd, and the four phase converters of the lane sit
behind them.

## Quadrant select and input filter

PMOS pass gates first set the polarity of I and Q from quad1 and then pick the quadrant's own
phase (x) and the phase 90 degrees later (y) from quad0. PMOS is used because the CML levels sit
near vdd. Each of x and y then passes a 13 kohm series resistor, a 20 kohm differential shunt and
40 fF to vss. The filter turns the divider's edges into a near sine of 120 ps or more (20 to
80 %) at every corner and brings the swing down to a third, which keeps the mixer pairs in their
linear range.

| code field | ports | meaning |
|---|---|---|
| quadrant | quad1 quad0 | code / 32; x = I, Q, -I, -Q and y = Q, -I, -Q, I for quadrants 0 to 3 |
| step k | s0 ... s30 | thermometer, k lines high, code mod 32 |

## Mixer

The weights come from one vbn tail per mixer (4 x Iref), shared between two pairs in weak
inversion. The base pair compares the quadrant's phase with the common mode of the filter nodes
and carries 32 units of the tail. The step pair compares the next phase with the quadrant's phase
and carries one unit for each step line that is high. With gm following the tail current, the
output is (32 - k) parts of the quadrant's phase and k parts of the next one. When the step pair
would reach 32 units the quadrant's phase cancels exactly, so the last code of a quadrant runs
into the first code of the next with an ordinary step. A pair with no unit carries no current,
so no fixed weight is left over at k = 0.

The unit resistors are graded, from 185 kohm at s0 to 235 kohm near s9 and 70 kohm at s30,
because the step pair at low current would otherwise take more than its share and crowd the phase
into the first codes. The grading comes from a phase table at the typical corner.

The Q' mixer is the same circuit with y as the quadrant's phase and -x as the next one. Two gain
stages of 4 kohm and 2 x Iref each follow every mixer and bring the output to CML levels.

| item | value at the typical corner |
|---|---|
| devices | 106 (20 in the quadrant select) |
| supply current | 0.8 mA (mixer tails 2 x 0.2 mA, output stages 4 x 0.1 mA) |
| mixer input, 20 to 80 % | see the results table |
| output swing | 0.25 to 0.32 V single-ended across the codes (0.08 to 0.14 V at the slow corner) |

## Bench

The bench (interpolator.cir) drives the block from 2 GHz quadrature trapezoids at CML levels
with 80 ps edges and 800 ohm of source resistance, like a divider output. The outputs drive the
four cml_to_cmos converters of the lane and a mux4 whose data gates are held static, so the
phases see their real gate load. The sweep steps through all 128 codes in one transient. Each
code is set 250 ps before its expected crossing, the first code of a quadrant 1.5 ns before,
the next one 1.25 ns and the two after 0.75 ns. The phase of each code is the rising crossing of
p0 at vdd / 2 after the last rising crossing of the differential I input. A second deck
(interpolator_standin.cir) measures the oi differential crossings with CML input pairs in place
of the converters, for netlists that do not hold cml_to_cmos.

The divider block was not used as the source. On an 8 GHz bench clock it stayed balanced with
its outputs at one level, with and without initial conditions on its first stage.

## Results

Measured with the code sweep through the converters, bench sources as above, wire_local = 1.

| figure | limit | slow | typical | fast |
|---|---|---|---|---|
| largest step | at most 8 ps | SS_STEP | TT_STEP | FF_STEP |
| range | at least 125 ps | SS_RANGE | TT_RANGE | FF_RANGE |
| mixer input, 20 to 80 % | at least 110 ps at the fast corner | SS_RISE | TT_RISE | FF_RISE |

Inside a quadrant the steps run between about 3 and 4.6 ps. The largest steps sit at the first
two codes of each quadrant.
