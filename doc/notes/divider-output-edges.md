# Divider output edges

The interpolator needs near-sinusoidal I and Q with at least 110 ps from 20 to 80 % at the fast corner, and the divider outputs must keep 0.3 V of swing at the slow corner. A pure 2 GHz sine has 102 ps from 20 to 80 %, so any longer edge comes from a waveform closer to a triangle, which an RC gives only by trading away amplitude.

We first loaded the second-stage latches themselves. With 60 fF on each output the latch still divided, but the slow corner kept 0.31 V while the fast corner gave 70 ps. At 100 fF the fast corner reached 101 ps and the slow-corner latch lost its swing (0.22 V) and stopped dividing.

The outputs now come from a CML buffer on each of I and Q, so the latches stay fast and only the buffer load is filtered. The buffer runs 10 x Iref into 1.4 kohm, which would give about 0.45 V unfiltered at the slow corner, and 70 fF per output takes that down to the filtered swing.

## Corner spread of the time constant

With an ideal capacitor the output time constant takes both the resistor and the capacitor spread, so it is 1.83 times longer at the slow corner than at the fast one. The fast corner wants a long time constant for its edges and the slow corner a short one for its swing, so no single capacitor meets both ends.

| output load | fast corner, 20 to 80 % | slow corner, swing |
|---|---|---|
| 80 fF ideal | 100 ps | 0.29 V |
| 100 fF ideal | 112 ps | 0.26 V |
| nmos_lvt MOS capacitor, 1400 fins | 118 ps | 0.33 V |

These rows come from the divider with a 10 fF stand-in load and an ideal 8 GHz sine clock. The MOS capacitor has nearly no corner spread, so it met both limits. It was dropped because its drain, source and bulk all sit on vss, and during the gmin stepping that the full bench needs (interpolators and flops), ngspice reported a singular matrix at the capacitor's internal drain or thermal node. The warning came and went with unrelated changes to the deck, and the bench runner treats it as fatal. Moving the source and drain to their own node through a small resistor, or to the output with the gate at vdd, did not remove it.

The divider therefore uses 70 fF ideal capacitors, sized for the 0.3 V swing at the slow corner. More buffer current with a smaller load resistor does not help, because the slow corner's output then runs out of headroom below the buffer pair.

## Result

The divider bench clocks the divider from the tank tuned near 8 GHz, with two interpolators and the two launch converters with their eight flops as loads.

| corner | swing (min over outputs) | I/Q 20 to 80 % | quadrature error | divider current |
|---|---|---|---|---|
| slow | 0.311 V | 110 ps | 0.37 ps | 1.51 mA |
| typical | 0.408 V | 101 ps | 0.42 ps | 1.96 mA |
| fast | 0.476 V | 87 ps | 0.42 ps | 2.52 mA |

At the fast corner the interpolator's input filter (4 kohm and 8 fF) stretches the edges to 109 ps at its mixer input, 1 ps short of the 110 ps that the interpolator asks for. With every wire load doubled the slow-corner swing stays at 0.310 V.

The I and Q capacitors are 45 fF now, with the master buffer's loads at 4.4 kohm and the interpolator's base tails at 2.04 kohm: the third attempt of the note on the divider output swing, adopted once the chain decks' code sources stopped setting breakpoints.
