# Tank supply regulator, attempt 2

The first regulator (design notes on the tank supply regulator, attempt 1) costs the tank 70 mV of supply and about 11 % of its swing. Because the even-odd difference follows the crossing slope, we tried to give most of that back. The reference moved to 0.76 x vdd (240k/760k), so the regulator holds 0.95 x vdd, and the pass device doubled to 480 fins to carry the tank's current at 35 mV of dropout. Everything else stayed as in attempt 1.

## Runs

| Run | Commit | Command | Corner |
|---|---|---|---|
| regulator alone | 6b1ae02 | `signoff sim studies/supply_ripple.toml regulator --corner C`, through a copy of the configuration that holds the limits file's corners | tt, ss |
| tank ripple case | 6b1ae02 | `signoff sim studies/supply_ripple.toml tank_regulated --corner tt`, with `--vtune 0.12 --case data` in the bench's command | tt |

vtune 0.12 V is interpolated between the two runs of attempt 1 and puts the tank at 8.003 GHz.

## Results

| Figure | Attempt 1 (0.9 x vdd) | Attempt 2 (0.95 x vdd) |
|---|---|---|
| headroom at typical, mV | 71.9 | 34.9 |
| supply rejection at 30 MHz, tt, dB | -16.2 | -9.2 |
| supply rejection at 100 MHz, tt, dB | -23.5 | -15.9 |
| supply rejection at 30 MHz, ss, dB | -14.4 | -9.3 |
| tank supply, V | 0.628 | 0.664 |
| tank differential peak, V | 0.664 | 0.712 |
| ripple on the tank's supply, mV peak to peak | 1.94 | 4.44 |
| tank timing error against the fitted clock, ps peak to peak | 2.70 | 6.04 |
| tank timing error, ps rms | 0.73 | 1.56 |
| tank current, mA | 0.763 | 0.874 |
| regulator's own current, mA | 0.093 | 0.108 |
| least headroom across the pass device under ripple, mV | 60.8 | 23.7 |
| CPU seconds of the tank case | 345 | 316 |

The tank's differential peak of attempt 1 comes from its no-ripple case (commit 2395cfb, the tank_regulated bench with `--case none --stop-ns 10`), and that of attempt 2 from its PRBS case.

At 35 mV the pass device is in triode. Its output resistance is low, so more of the ripple reaches the tank before the output capacitor takes over, and the loop gain is lower. When vdd dips by 10 mV only 24 mV remains across it. The tank keeps 0.05 V more of its swing but wanders 2.2 times as far. Getting the rejection back would need roughly twice the output capacitance, which would double the block's area.

## Decision

Not adopted. The block went back to attempt 1. The far-end eye of the lane case with attempt 1 is 0.86 UI, and we keep that margin rather than 0.05 V of tank swing, because the even-odd row is to be met by a trim of the tail offset in any case.
