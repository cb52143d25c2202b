# Retimer aperture and swing at the slow corner

The first working retimer had 470 ohm loads and a 112-fin tail, about 0.85 mA at typical. It met its figures at typical (0.37 V swing, 29 ps aperture) but not at the slow corner, where the swing was 0.295 V and the aperture 30.9 ps. The output drives the 800-fin data pair of the driver, about 50 fF a side, so the output time constant was near 25 ps and set the aperture. The tail also loses current at the slow corner, where the bias reference gives 38 uA instead of 50 uA.

We scaled every device by 1.5 and the loads to 340 ohm, which gives a tail of 176 fins. The output pole moved up by about a third, and the swing gained from the slightly higher I x R. The retimer now draws about 1.25 mA at typical, which is more than the 0.7 mA first-cut budget. Four latches add about 2.2 mA to the lane, or 0.1 pJ/bit.
