# Tank supply regulator, attempt 1

The tank has no tail and runs straight from vdd, so its common mode, its swing and the varactor's bias all move with the supply. With 20 mV of 1 Gb/s PRBS square on vdd it wanders 24.7 ps peak to peak against the fitted clock on the tank-only deck of the supply ripple study. The tank itself draws only 0.99 mA at typical, so a low-dropout regulator of its own is cheap in current.

## Design

spice/tank_supply.sp is a PMOS-pass regulator that sets the tank's supply to 0.9 x vdd (0.63 V at typical).

- The reference is 0.72 x vdd from a 280k/720k divider with 0.8 pF, which filters it at 1 MHz. Below that the level follows vdd, which keeps the dropout a fixed fraction of the supply at every corner. The study's fitted clock spans 30 ns, so the wander it measures comes from the band above about 30 MHz.
- The error amplifier is an nmos_lvt pair of 8 fins on a tail of 8 fins from vbn (100 uA), with a pmos_lvt mirror of 8 fins. Its inputs sit at 0.5 V, which keeps the tail node at 0.16 V. The mirror is tied to vdd, so the pass gate follows vdd at high frequency and the pass device's gate drive holds when vdd moves.
- The pass device is a pmos_lvt of 240 fins, which carries the tank's current at 70 mV of dropout with its gate near the mirror's level.
- The feedback divider (20k/80k) gives 0.8 x vreg to the amplifier.
- 200 pF on the output sets the dominant pole and carries the ripple above the loop's bandwidth.

The regulator takes its bias from vbn, like every other tail of the lane, and has no start-up circuit of its own. Both study decks start its reference, feedback and gate nodes at their settled levels, because the reference filter takes microseconds to charge.

The supply ripple study selects the regulator through its benches regulator, tank_regulated and lane_data_regulated (make supply-ripple-regulated). The lane and block decks of the sign-off are unchanged, and the lane case runs a copy of the lane whose tank line is replaced by the regulator and the tank.

## Regulator alone

The regulator bench (studies/tank_supply.cir) loads the output with 840 ohm, which draws the tank's mean current, and steps a further 1 mA for 15 ns.

Run at commit 643866f with `signoff sim studies/supply_ripple.toml regulator --corner C`, through a copy of the study's configuration that holds the three corners of the limits file.

| Figure | tt | ss | ff |
|---|---|---|---|
| regulated level, V | 0.628 | 0.587 | 0.664 |
| headroom, vdd less the level, mV | 71.9 | 78.4 | 71.2 |
| own current (amplifier, dividers), mA | 0.089 | 0.065 | 0.121 |
| supply rejection at 10 MHz, dB | -13.5 | -8.8 | -15.8 |
| at 30 MHz, dB | -16.2 | -14.4 | -19.5 |
| at 100 MHz, dB | -23.5 | -24.1 | -24.4 |
| at 300 MHz, dB | -32.8 | -33.8 | -32.7 |
| at 1 GHz, dB | -43.2 | -44.6 | -42.4 |
| dip for a 1 mA load step, mV | 27.2 | 38.0 | 17.6 |

The step settles without overshoot at every corner, so the output pole dominates as intended. At the slow corner the level is still 7 mV short 20 ns after the step ends. Below 1 MHz the level follows vdd with the reference.

## Tank ripple case

Run at commit 159e019 with `signoff sim studies/supply_ripple.toml tank_regulated --corner tt` reduced to the PRBS case (the bench's command with `--case data`), on the codes of the sign-off lane run of commit b488965 (vtune 0.152 V, trained codes 83 and 98). The regulated tank runs at vtune 0.088 V, interpolated between two short scratch runs of the deck that were not kept (7.84 GHz at 0.06 V, 8.36 GHz at 0.152 V). Its no-ripple case below gives 8.000 GHz there. The plain tank was run the same way at commit 22c661c with the bench `tank --case data`.

| Figure | Tank on vdd | Tank on its regulator |
|---|---|---|
| tank frequency, GHz | 7.991 | 7.999 |
| tank timing error against the fitted clock, ps peak to peak | 24.67 | 2.70 |
| tank timing error, ps rms | 6.18 | 0.73 |
| ripple on the tank's supply, mV peak to peak | 20 | 1.94 |
| tank supply, V | 0.70 | 0.628 |
| tank current, mA | 0.99 (no-ripple case) | 0.763 |
| regulator's own current, mA | 0 | 0.093 |
| least headroom across the pass device, mV | 0 | 60.8 |
| CPU seconds | 354 | 345 |

The wander falls by a factor of 9.1. The ripple left on the tank's supply (1.94 mV against 20 mV) accounts for 2.4 ps of the 2.7 ps, so the clock loads, which stay on the rippled vdd in this deck, add little.

The 100 MHz sine case (commit cdd5523, the bench's command with `--case sine`, 294 CPU seconds) gives 2.52 ps peak to peak and 0.54 ps rms at 8.000 GHz, with 1.82 mV on the tank's supply. The tank on vdd gave 19.76 ps and 5.82 ps (Supply ripple, Tank).

At the slow corner (commit 5ed578e, the PRBS case through a copy of the configuration with the slow corner, vtune 0.06 V regulated and 0.095 V on vdd) the regulated tank wanders 7.82 ps peak to peak (1.80 ps rms) at 8.016 GHz against 19.35 ps (4.90 ps rms) at 7.920 GHz on vdd. Its supply carries 3.64 mV. Part of that is the regulator still settling from its start levels, since its own current reads 0.043 mA against 0.065 mA on the regulator bench, and the runs do not separate the two. The least headroom under ripple is 59.4 mV there.

## Lane case

Run at commit c96602f with `signoff sim studies/supply_ripple.toml lane_data_regulated --corner tt` (2045 CPU seconds), on the same codes at vtune 0.088 V. The trained codes and tap code are those that the sign-off found for the tank on vdd, and were not trained again for the regulated tank.

| Figure | No ripple, tank on vdd | PRBS square, tank on vdd | PRBS square, tank on its regulator |
|---|---|---|---|
| far-end eye width on the fitted clock, UI | 0.930 | 0.414 | 0.859 |
| far-end eye height, mV | 223 | 157 | 208 |
| far-end eye width on the tank's crossings, UI | 0.945 | 0.914 | 0.938 |
| bit errors, bits compared | 0 of 1056 | 0 of 1026 | 0 of 1027 |
| tank timing error against the fitted clock, ps peak to peak | 1.78 | 35.5 | 6.36 |
| tank timing error, ps rms | 0.39 | 9.23 | 1.56 |
| energy, pJ/bit | 1.069 | 1.071 | 1.000 |
| lane supply current, mA | 24.37 | | 22.81 |

The first column is the lane bench of the CI run of commit b488965, whose codes both regulated runs use. The second is the PRBS lane case of the supply ripple study (Supply ripple, Lane), run at commit 03e2234 on the codes of the sign-off run of commit e0361ef.

The far-end eye on the fitted clock opens from 0.41 UI to 0.86 UI, against at least 0.55 UI. The lane's tank still wanders 6.4 ps, more than the 2.7 ps of the tank deck. The rest of the lane stays on the rippled vdd, and its loads on the tank nodes (driver tails, divider and retimer clocks) move with it. The lane draws 1.6 mA less. The tank and its regulator account for about 0.15 mA of that (0.99 mA on vdd against 0.76 mA plus 0.09 mA), and the rest has not been broken down. The eye height is 15 mV below the lane without ripple, which the runs do not separate from the ripple on the driver.

## Tank on the regulator without ripple

The no-ripple case of the tank deck was run for 10 ns (`--case none --stop-ns 10` in the bench's command), at typical on the tank's 8.0 GHz vtune and at the slow corner at vtune 0, the low end of the range.

| Figure | tt, tank on vdd | tt, regulated | ss vtune 0, tank on vdd | ss vtune 0, regulated |
|---|---|---|---|---|
| commit | cdd5523 | 2395cfb | cdd5523 | cdd5523 |
| vtune, V | 0.152 | 0.088 | 0 | 0 |
| tank frequency, GHz | 8.000 | 8.000 | 7.465 | 7.679 |
| tank differential peak, V | 0.754 | 0.664 | 0.678 | 0.595 |
| tank supply, V | 0.70 | 0.628 | 0.665 | 0.594 |
| tank current, mA | 0.990 | 0.762 | 0.826 | 0.621 |
| regulator's own current, mA | 0 | 0.083 | 0 | see below |

The tank starts on the regulator at the slow corner with vtune at its low end. In that 10 ns run the regulator's output was still settling from its start levels (2.5 mV of drift with no ripple), so its own current reads below zero there. The regulator bench gives 0.065 mA at that corner.

The lowest frequency at the slow corner rises by 0.21 GHz on the regulated supply. The tank bench with the tank nets doubled reaches 7.32 GHz at the slow corner on vdd, 0.68 GHz below 8.0 GHz. With the regulator that margin would be about 0.46 GHz. This is an estimate from the two decks and was not run on the tank bench.

## Area

The 200 pF output capacitor sets the area. As an MOS capacitor at the full density of the fin array (about 31 fF/um2 at 0.045 fF per fin) it takes 6,500 um2, and about twice that as a practical decoupling array. The pass device, the amplifier and the 0.8 pF reference capacitor take well under 100 um2. ASAP7 has no resistor device, so the 1.1 Mohm of dividers are ideal, and they would take about 1,100 squares of a high-resistance layer.

## Costs to the tank

- The tank's supply drops by 72 mV at typical and 71 mV at the slow corner, so its differential peak falls by 12 % (0.754 V to 0.664 V at typical, 0.678 V to 0.595 V at the slow corner). The even-odd difference follows the crossing slope, so it will grow by about as much. The even-odd bench was not run on the regulated tank.
- The vtune for 8.0 GHz falls from 0.152 V to 0.088 V at typical, and the slow corner keeps an estimated 0.46 GHz at the low end of the range.
- The negative-gm pair has less gate drive. The tank started at the slow corner with vtune at 0 V, but the start-up loop gain of the tank bench was not measured on the regulated supply.
- Supply changes below 1 MHz reach the tank as before.
- The chain_tune step was not run on the regulated tank, so the lane case uses the vtune found on the tank deck.

## Decision

Adopted as the tank's supply in the study, after attempt 2 (design notes on the tank supply regulator, attempt 2) gave the tank twice the wander for 0.05 V more swing. The regulator is not wired into the lane or the block benches of the sign-off. Before it is, the chain_tune, tank and even-odd benches must run on the regulated tank at every corner.
