# CML to CMOS converter

The converter is an slvt input pair on a 3 kohm tail resistor with a PMOS mirror load, followed by two inverters. The tail resistor sets about 60 uA at typical from the CML common mode, since the block has no bias input. The mirror output swings around the first inverter's threshold, and the first inverter is sized 3 : 2 (PMOS : NMOS fins) so that its threshold sits at the middle of that swing. The duty cycle then stays within 1.3 % of 50 % at every corner, for a near-sine input and for a trapezoid with 40 ps edges.

With 4-fin input pairs and a first inverter of 2 and 2 fins the duty cycle was 52.9 % to 53.6 % over the corners. Before that, an output inverter of 2 and 1 fins needed about 200 ps to charge 10 fF, so its output barely reached the rails at 2 GHz.

## Flop loads in the benches

Eight launch flops hang on the two launch converters. Their operating point is fragile. With D tied low, the operating point of the converter bench failed at typical and fast. With D tied to its own QN it converged there, but in the divider bench it still failed at the fast corner, where the clock pins sit at mid-rail while I and Q are equal. The divider bench therefore starts from its initial conditions without an operating point (uic), and the flops toggle through their own QN so that each clock pin sees its real switching load.

## Result

The converter bench drives one converter into a mux's phase gates and one into four flop clocks from a near-sine input, and a third into a mux from a trapezoid.

| corner | duty, mux | duty, flops | duty, trapezoid | delay | current |
|---|---|---|---|---|---|
| slow | 49.6 % | 48.8 % | 50.8 % | 36 ps | 0.060 mA |
| typical | 50.4 % | 49.6 % | 51.0 % | 28 ps | 0.077 mA |
| fast | 51.0 % | 50.2 % | 51.2 % | 23 ps | 0.105 mA |
