# Edge sampler offset

ASAP7 has no mismatch model, so we size the sampler for an assumed threshold sigma of 25 mV for one fin, falling as the root of the fin count, and check it with seeded delvtrand runs. The first sizing had 96 input fins and a 16-fin nmos latch pair. Shifting one device at a time by 10 mV and reading the trip point on the slow ramp gave input-referred sensitivities of 1.0 for the input pair, 0.35 for the nmos latch pair, and 0.05 to 0.15 for the pmos latch pair and the reset devices. Summed over both devices of each pair, that is a sigma of 4.9 mV, and five seeded runs gave 5.8 mV rms at typical and 6.3 mV at the slow corner, above the 5 mV budget.

We widened the input pair to 192 fins and the nmos latch pair to 48 fins, with the tail at 48 fins to keep the discharge time. The same one-device sensitivities then give 3.5 mV. The sensitivity of the nmos latch pair rose with its width. At 96 fins it was 0.6, so its share stayed at about 1.5 mV a device, and we kept 48 fins.

The five seeded runs still give 5.1 mV rms at typical, 5.7 mV at the slow corner and 5.0 mV at the fast corner, with a worst seed of 8.5 mV. The per-seed offsets agree with the sum of the sensitivities times the seeded shifts to within the 1 mV step of the ramp, and the two largest come from single draws of about 2.5 sigma on one input device and one latch device. Five seeds give the rms only to about 30%, so the seeded figure stays above 5 mV while the sizing argument gives 3.5 mV. The input pair now loads the mux output with about 12 fF a side.

The edge sampler now has a 288-fin input pair and an nmos latch pair of nmos_slvt (note on the edge sampler offset attempts, attempt 2). The datapath step's five seeded runs give 4.33 mV rms at typical, 4.76 mV at the slow corner and 4.13 mV at the fast corner, with a worst seed of 7 mV (schematic, commit 7761eea), and the input pair loads the mux output with about 18 fF a side. The lane bench has not yet run through on it, so the offset stays on the pending list (note on the edge sampler offset attempts, section Lane).
