# Even-odd bit width, attempt 1

The driver's main tails are gated by the tank nodes themselves, so the pad hands over from stream A to stream B where the two tail currents are equal. With matched tails that is the differential zero of the tank. A threshold 15 mV lower on the ckp tails and 15 mV higher on the ckn tails moves the hand-over to ckp - ckn = -30 mV at both crossings of a period. For a sinusoidal tank of differential peak A at angular frequency omega, the A half period grows and the B half period shrinks, and the even-odd difference is 4 asin(30 mV / A) / omega. A rail-to-rail CMOS tank at 0.665 V gives A = 0.665 V and 3.6 ps at 8 GHz, above the 3 ps row. Sizing does not help, because the offset belongs to each device and the slope belongs to the tank.

## Bench

benches/even_odd.cir holds the tank and the driver with stream A at one and stream B at zero, so that the pad toggles every half period. Data and tap-latch levels come from CML-level sources behind 50 ohm, and the pads carry 150 fF a leg and 100 ohm across. The tank starts from a kick and settles within 0.4 ns. We measure from 1 ns to 2.5 ns, which is twelve periods. The even-odd figure is the mean width of the pad's high half periods less that of its low half periods, taken between successive differential zero crossings. vtune is set for 8.0 GHz with the driver on the tank, or at the end of the range nearest to it. The tank has no load but the driver and its wires.

Offsets are set with the BSIM-CMG instance parameter delvtrand through `alter` on the flattened device names, which keeps the block files free of mismatch parameters. A positive delvtrand raises the drain current, and at the tails it acts exactly like the same rise in gate voltage. The amplitude imbalance is an extra capacitor on one tank node. The nodes clip at the rails, so it takes 52 fF at the slow corner, 90 fF at typical and 142 fF at fast (before cscale). That much capacitance also pulls the tank 4 to 6 % low, so the imbalanced cases run with their own vtune, as the lane would retune the tank. Both are found by Newton steps on runs of the deck, to 5 % imbalance and the nominal frequency.

## Worst direction

We found the worst direction by raising each device group by 15 mV alone and reading the signed even-odd at the slow corner, with the tank of 9500-fin varactors. A positive figure means a longer A half period.

| change | even-odd (ps) |
|---|---|
| ckp tails (main and tap clocks) +15 mV | +1.86 |
| ckn tails (main and tap clocks) +15 mV | -1.86 |
| tank nn1 (drain ckp) +15 mV | -0.06 |
| tank nn2 (drain ckn) +15 mV | +0.06 |
| tank np1 (drain ckp) +15 mV | +0.10 |
| tank np2 (drain ckn) +15 mV | -0.10 |
| ckn loaded, 5 % imbalance | +0.23 |
| ckp loaded, 5 % imbalance | -0.22 |

Each figure is taken against the nominal run, which gives 0.02 ps. The first tank of this bench, with 80-fin negative-gm devices, gave the same signs. The stated pattern therefore raises delvtrand on the ckp tails, nn2 and np1, lowers it on the ckn tails, nn1 and np2, and loads ckn. The deck runs it and its mirror image. The tank's own devices move the hand-over very little, because an offset in the cross-coupled pair shifts both nodes together.

## Results

The tank has 140-fin negative-gm devices and 8000-fin varactors.

| corner | vtune (V) | tank (GHz) | A (V) | slope at the crossing over A omega | tails only (ps) | sinusoid prediction (ps) | stated mismatch, worst sign (ps) | vtune of the stated cases (V) | 8 seeds, sigma 5 mV, worst (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.024 | 8.00 | 0.692 | 0.81 | 4.20 | 3.45 | 4.25 | 0.088 | 1.95 |
| tt | 0.075 | 7.99 | 0.758 | 0.79 | 3.81 | 3.15 | 3.52 | 0.163 | 1.71 |
| ff | 0.141 | 7.98 | 0.818 | 0.79 | 3.37 | 2.92 | 2.97 | 0.243 | 1.47 |

The row is not met. The figure at the slow corner is 4.25 ps against at most 3 ps. The worst of the eight seeds stays under 3 ps at every corner.

The tails-only case lies 22 % above the sinusoidal prediction at the slow corner, 21 % at typical and 15 % at fast, so the 20 % check fails at the slow and typical corners. The hand-over itself behaves as analysed. Dividing 30 mV by the measured slope of ckp - ckn at its zero crossing predicts the tails-only case within 10 %. What departs from the analysis is the tank's waveform, which crosses zero at only 0.8 times A omega. At typical the stated cases come out below the tails-only case, because their retuned vtune moves the varactor to where the crossing is faster.

## Varactor and slope

The MOS varactor is strongly non-linear near the bottom of its range, and the tank's differential voltage then crosses zero slowly. The same tank with linear 25 fF loads in place of the driver gave a slope ratio of 0.80 at vtune = 0 and 1.07 at vtune = 0.2 V, so the varactor, not the driver, sets the slope. Three versions of the tank were run at the slow corner.

| tank | vtune for 8 GHz (V) | slope ratio | tails only (ps) | stated mismatch (ps) |
|---|---|---|---|---|
| 80-fin pair, 8000-fin varactors | 0.000, 8.07 GHz | 0.79 | 4.77 | 5.17 |
| 140-fin pair, 9500-fin varactors | 0.138 | 0.88 | 3.75 | 3.92 |
| 140-fin pair, 8000-fin varactors | 0.024 | 0.81 | 4.20 | 4.25 |

The first row's stated figure was taken before the imbalanced cases were retuned. With 9500-fin varactors the tails-only case lay within 13 % of the prediction at every corner (3.75, 3.14 and 2.56 ps against 3.47, 3.16 and 2.92 ps), and the stated figure was 3.92, 3.33 and 2.89 ps at the slow, typical and fast corners. The hand-over wants the tank to cross zero as fast as it can, with 8 GHz well up in the varactor's range.

## Next attempt

The tails alone give most of the stated figure, and they follow the analysis once the tank's slope is known. A tank that crossed zero like a sinusoid of its full swing would bring the tails-only case at the slow corner to the predicted 3.45 ps, which still leaves the row above 3 ps. The row stays pending, and a trim of the tail offset remains the way to meet it.
