# Driver tap step linearity

The tap branch has one code switch for each binary weight, shared by a ckp clock device and a ckn clock device, and two tap pairs that subtract the previous bit. The first sizing used tap pairs of 200 fins and clock devices of 11 fins a step. At the slow corner, with ckp held at vdd, code 1 gave 2.4 % of the main tail and code 15 gave 25.0 %. The steps above code 8 averaged only 1.3 %, so the top steps were half the size of the first one.

The clock devices sit in triode with 0.665 V on the gate, so their current follows the voltage of the tap pair's common source. The small tap pairs needed more gate drive as the code rose, which pulled that node from 0.29 V at code 1 down to 0.17 V at code 15 and took current out of every step.

We doubled the tap pairs to 400 fins, which holds the node up, and cut the clock devices to 9 fins a step and the switches to 13 fins a step to bring code 15 back to a quarter of the main tail. The DC sweep at the slow corner now gives the ratios below. The step is 2.0 % at the bottom and 1.5 % at the top, and the codes are monotonic. The lane takes its tap code from the pad pulse of each code, so the remaining compression does not need a correction table.

| tap code | 1 | 2 | 4 | 8 | 15 |
|---|---|---|---|---|---|
| tap current over main current (%) | 2.0 | 4.0 | 7.8 | 14.8 | 25.5 |

The larger tap pairs load each tap latch with about 20 fF of gate.
