# Edge sampler kickback on the mux output

With the sampler clocked on the mux output, the high level of the mux moved 0.13 V above vdd at one phase of the tank period, and half the differential eye height read 0.49 V at typical instead of the 0.41 V that the mux gives with the sampler held in reset. The eye width did not change (118 ps either way). The 192-fin input pair couples the reset of its drain nodes to vdd, and their discharge at the decision, into the 400 ohm mux loads.

The reset edge comes when the sampler's tank node falls, which is the hold edge of the retimer on the same stream. Both drain nodes reset together, so that part of the kick is mostly common mode, and the lane deck will show whether the retimer's decisions move. We have left the sizing as it is, because the input pair sets the offset. The mux swing that the bench prints is the eye at the retimer input and includes the kick, so the swing of the mux alone is the lower figure, 0.41 V at typical.

The edge sampler now has a 288-fin input pair (note on the edge sampler offset attempts). In the mux bench at the slow corner, half the eye height reads 0.421 V against 0.404 V with 192 fins, and the eye width is 120.1 ps with either (schematic, commit 7761eea). The lane deck has not yet run on it.
