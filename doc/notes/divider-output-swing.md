# Divider output swing at the slow corner

The divider keeps 0.302 V of swing at the slow corner (divider bench, sign-off run of commit
4bbe56a), short of the 0.33 V that it should keep at every corner to leave a margin over its
0.3 V budget (Design review of the lane plan, row R20). We tried to win it with the output capacitors and left the divider as it was,
because the same change makes the interpolator non-monotonic at the fast corner.

## Where the swing goes

The least swing is on I and Q, the outputs of the two buffers with 1.4 kohm loads and 70 fF
filter capacitors. At the slow corner they swing from 0.260 V to 0.563 V. The low level is held
near 0.25 V by the headroom of the buffer pair, so more current does not lower it. The high level
is set by the load resistor charging 70 fF and about 20 fF of interpolator and converter load,
which does not settle to vdd within the 250 ps half period.

## Capacitor trial

Start runs of the interpolator bench (4 ns, codes 0 and 64, schematic) at the slow corner, with
the master buffer's loads raised from 4 to 4.4 kohm, because m swung only 0.325 V:

| I and Q capacitors | I and Q swing | high level | low level |
|---|---|---|---|
| 70 fF | 0.302 V | 0.563 V | 0.260 V |
| 50 fF | 0.329 V | 0.582 V | 0.253 V |
| 35 fF | 0.342 V | 0.593 V | 0.250 V |

With 35 fF the divider bench and the interpolator sweep of commit ea77c24 were run at the three
corners (schematic, cell netlist of the sign-off run of commit 4bbe56a with this divider).

| figure | slow | typical | fast |
|---|---|---|---|
| divider swing | 0.342 V | 0.408 V | 0.455 V |
| divider rise, 20 to 80 % | 69.6 ps | 60.6 ps | 47.6 ps |
| interpolator largest step | 4.63 ps | 4.90 ps | 5.87 ps |
| interpolator most negative step | 3.29 ps | 2.90 ps | -2.72 ps |
| interpolator range | 495.8 ps | 496.3 ps | 502.4 ps |

At the fast corner the steps run from 2.5 ps at the ends of a quadrant to 5.9 ps in its middle,
each quadrant spans 128 ps, and the phase falls back by 2.3 to 2.7 ps at every quadrant edge,
also at the codes settled for 3 ns. The interpolator's input filter is a single pole. Fed with
48 ps edges, its output is a train of exponential segments rather than a near sine, and the
grading of the step units, set for the old edges, no longer gives even steps.

## Decision

The divider keeps its 70 fF capacitors and 4 kohm master loads. An RC edge that settles faster
at the slow corner settles faster again, by the 1.83 of the combined resistor and capacitor
spread, at the fast corner, so no ideal capacitor gives both the slow corner's swing and the fast
corner's edges. A fix needs an edge-shaping element that does not spread with the corner (the MOS
capacitor of the note "Divider output edges"), or a second-order input filter in the
interpolator, and either one reaches the chain deck, the training and the lane.
