# Edge sampler kickback on the mux output

With the sampler clocked on the mux output, the high level of the mux moved 0.13 V above vdd at one phase of the tank period, and half the differential eye height read 0.49 V at typical instead of the 0.41 V that the mux gives with the sampler held in reset. The eye width did not change (118 ps either way). The 192-fin input pair couples the reset of its drain nodes to vdd, and their discharge at the decision, into the 400 ohm mux loads.

The reset edge comes when the sampler's tank node falls, which is the hold edge of the retimer on the same stream. Both drain nodes reset together, so that part of the kick is mostly common mode, and the lane deck will show whether the retimer's decisions move. We have left the sizing as it is, because the input pair sets the offset. The mux swing that the bench prints is the eye at the retimer input and includes the kick, so the swing of the mux alone is the lower figure, 0.41 V at typical.

With a 288-fin input pair (the sampler of the note on the edge sampler offset attempts, not yet in the lane), half the eye height in the mux bench reads 0.519 V at typical, against 0.493 V with 192 fins (note on the edge sampler offset attempts).
