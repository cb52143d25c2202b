# Bias reference start with uic

The first constant-gm bias reference (commit 849ff27) held its mirror gate with 100 fF to vdd, which was meant to keep supply steps off the mirror. On the clock bench at the slow corner the divider did not divide (0.02 V of swing, no divider frequency), and the bias block drew 32 uA against the 76 uA of its operating point.

Every bench deck starts its transient with uic. The supply nodes carry no initial condition, so at the first point the capacitor saw 0 V on vdd and the gate's start level on the other plate. When vdd stepped to its level the gate followed it up by 0.665 V, the mirror turned off and the core fell into its zero-current state. The start-up device then had to discharge the gate through one fin, which takes longer than the deck's 1.5 ns before its window.

The capacitor now goes from the gate to vss. With that change alone the same divider deck at the slow corner divided again with 0.361 V of swing and 76 uA in the bias block (schematic, a standalone rerun of the divider deck that the clock bench wrote at commit 849ff27, with its own header and the cell netlist changed only in this capacitor). Any capacitor to vdd in a block that the benches start from its operating point has the same hazard.

The start marker gives every bias node its operating level but not vdd, so a capacitor straight to vdd still lifts the gate. The capacitor now goes back to vdd through a plate node of its own, which takes supply ripple off the mirror (note on the bias mirror gate capacitor).
