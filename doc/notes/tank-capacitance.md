# Tank capacitance over its budget

The tank runs with no tail, an lvt cross-coupled pair of 140 fins a device and an nmos_lvt varactor of 8000 fins a node, with its gate on the tank node and its source and drain on the tuning node behind 1 kohm. The pair size is set by start-up: at the slow corner, with vtune at 0 V (the lowest tank resistance), the loads in place and the pair's gates held at the 0.326 V common mode, the differential tank resistance is 647 ohm and the pair's gm gives a loop gain of 3.8. A pair of 100 fins gives 2.9, below the 3 that start-up needs.

We measured the fixed part of the node capacitance from the frequency, with the varactor cut to one fin and a linear 300 fF added to each node. The figure is an effective capacitance, so it also holds the frequency pull of the pair's harmonic currents, which grows with the swing.

| corner | fixed part, all loads | tank alone | clock loads and wires | varactor, vtune = vdd to 0 | needed for 8.0 GHz |
|---|---|---|---|---|---|
| typical | 136 fF | 52 fF | 85 fF | 180 to 361 fF (2.0 : 1) | 396 fF |
| slow | 119 fF | 37 fF | 82 fF | 168 to 310 fF (1.85 : 1) | 360 fF |
| fast | 165 fF | 73 fF | 92 fF | 192 to 438 fF (2.3 : 1) | 440 fF |

The fixed part is above the 100 fF budget at every corner. The clock loads alone, with the tank-net wires doubled, take 82 fF at the slow corner, which leaves 18 fF for a pair that also has to start the tank. The driver's clock devices (420 slvt fins of main tail and 135 of tap clock devices a node) are the largest share. A 100-fin lvt pair would save 12 fF at the slow corner and an slvt pair of 110 fins 5 fF, but the first does not start reliably and the second gives 1.5% less swing, which the driver's even-odd timing needs.

The varactor absorbs the overrun. Its range is wide enough that 8.0 GHz sits inside the tuning range at every corner with 8.5% or more to spare at the low end and 11% at the high end, with the tank-net wires doubled.
