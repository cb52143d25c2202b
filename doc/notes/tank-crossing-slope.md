# Tank slope at the crossing

The driver hands over between its streams where ckp - ckn crosses the tails' threshold difference, so the even-odd timing follows the differential slope of the tank at its zero crossing, not its peak. The plan's estimate takes a sine, whose slope there is the differential peak times omega.

With the tank tuned to 8.0 GHz at the slow corner and the tank-net wires doubled, we measured a differential peak of 0.686 V and a crossing slope of 32.7 mV/ps, which is 5% below the 34.5 mV/ps of a sine of that peak. At the typical corner with single wires the slope is 33.9 mV/ps against 37.9 mV/ps for its 0.754 V peak, 11% below.

We put this down to the varactor. Its capacitance rises with the node voltage, so at a peak the low node sees little capacitance and the differential capacitance is small, while at the crossing both nodes sit at the 0.33 V common mode with more capacitance between them. The waveform is sharpened at its peaks and slowed at its crossings. With 30 mV of tail offset the slow-corner slope gives 4 x 30 mV / 32.7 mV/ps = 3.7 ps of even-odd difference, where the sine of the same peak gives 3.5 ps.

A stronger pair squares the waveform and does raise the crossing slope. At the slow corner, scaled to 8.0 GHz, pairs of 200 and 280 fins a device gave 34.9 and 37.9 mV/ps against 32.7 mV/ps at 140 fins, that is 3.4 and 3.2 ps of even-odd difference. The cost is capacitance that grows with the swing, 24 and 62 fF a node at the slow corner and more at the fast corner. With 280 fins and the varactor cut to 5600 fins, the slow corner's lowest frequency was 7.62 GHz and the fast corner's highest 7.85 GHz, so no varactor size covers 8.0 GHz at both corners. Neither pair brings the even-odd difference under 3 ps, so the pair stays at 140 fins, which keeps 8.5% of tuning margin, and the even-odd difference is left to the driver and a later trim.
