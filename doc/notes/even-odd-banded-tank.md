# Even-odd on the banded, regulated tank

On the banded tank on its own regulator the even-odd difference at the slow corner is 5.64 ps with the stated mismatch (blocks bench at ss, schematic, commit 884ca39), against 3.98 ps on the tank that ran from vdd (CI run of commit f7d312b), so 1.66 ps worse.

The bench splits the figure. The tails' stated offset alone gives 5.04 ps, and the tank's stated imbalance (5 % either way) the rest. The tank now runs from about 0.59 V rather than the slow corner's 0.665 V vdd, and its differential peak is 0.57 V. Its crossing slope is also only 0.83 of a sine's of that peak (tank_slope_ratio), so the same tail offset becomes a larger time error at the crossing. The first-order estimate from the crossing slope (5.06 ps) agrees with the measured tails' part.

The blocks bench at ss on commit 45b7b7f (four bands, FARM_NGSPICE=1) gave 4.59 ps in band 1. The CI runs of commits 10bdb20 and 4df1e00 (clean clone, stock ngspice) gave 4.94 ps at the slow corner, and the lane bench of the second 4.58 and 4.28 ps at the typical and fast corners. The tank's differential peak in that run's even-odd deck was 0.620, 0.575 and 0.630 V at the typical, slow and fast corners.

The CI run of commit 39b549e (clean clone, stock ngspice, schematic), on the regulator redesigned for every corner, gave 5.01, 4.83 and 4.77 ps at the typical, slow and fast corners (lane bench, bands 1, 1 and 2). The tank's differential peak in that run's even-odd deck was 0.590, 0.584 and 0.589 V, and the far-end eye heights were 202, 163 and 240 mV. Against the run of commit 4df1e00 the slow corner gained 0.11 ps with 9 mV more swing, while the typical and fast corners lost 0.43 and 0.49 ps with 30 and 41 mV less (fourth design review, R38).

The fix is not in yet. A regulated level closer to vdd gives back swing at the cost of headroom for ripple rejection, and the duty trim that follows this work removes the tails' part in the field. The row stays on signoff/pending.
