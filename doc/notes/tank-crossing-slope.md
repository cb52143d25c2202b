# Tank slope at the crossing

The driver hands over between its streams where ckp - ckn crosses the tails' threshold difference, so the even-odd timing follows the differential slope of the tank at its zero crossing, not its peak. The plan's estimate takes a sine, whose slope there is the differential peak times omega.

With the tank tuned to 8.0 GHz at the slow corner and the tank-net wires doubled, we measured a differential peak of 0.686 V and a crossing slope of 32.6 mV/ps, which is 6% below the 34.5 mV/ps of a sine of that peak. At the typical corner with single wires the slope is 33.9 mV/ps against 37.9 mV/ps for its 0.754 V peak, 11% below.

The varactor causes it. Its capacitance rises with the node voltage, so at a peak the low node sees little capacitance and the differential capacitance is small, while at the crossing both nodes sit at the 0.33 V common mode with more capacitance between them. The waveform is sharpened at its peaks and slowed at its crossings. With 30 mV of tail offset the slow-corner slope gives 4 x 30 mV / 32.6 mV/ps = 3.7 ps of even-odd difference, where the sine of the same peak gives 3.5 ps.

A larger pair raises the swing only a little, because the nodes already reach the rails. At the slow corner, doubling the pair from 140 to 280 fins a device raised the crossing slope by about 8% and cost 20 fF or more a node, which the tuning range can't absorb. The pair stays at 140 fins and the even-odd difference is left to the driver and a later trim.
