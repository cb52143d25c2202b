# Tank supply regulator at every corner and temperature

## Failure

The regulator of commit 4df1e00 (design notes on the tank supply regulator, attempts 1 and 2, and on its start levels) was held at typical alone. At 0.665 V with slow devices at 0 C its output sat at 0.618 V, 47 mV under vdd, with the pass device's gate down at 0.29 V, and 70 mV more supply moved the output by 7 mV (fourth design review, R34). Its reference is an sram diode, which falls about 28 mV from 0 to 100 C at every process, so the output fell 34 mV (ss) and 38 mV (ff) over temperature while the band is chosen once at power-up (R35).

## What limits the old loop

We swept the regulator alone at 0.665 V at tt, ss and ff, each at 0 C and 100 C, with a 1 kohm load (about the tank's mean current) and an op at vdd and vdd + 20 mV for the DC supply rejection. The old design gave:

| | tt 0 C | tt 100 C | ss 0 C | ss 100 C | ff 0 C | ff 100 C |
|---|---|---|---|---|---|---|
| level, V | 0.606 | 0.570 | 0.618 | 0.584 | 0.596 | 0.560 |
| headroom, mV | 59 | 95 | 47 | 81 | 69 | 105 |
| DC supply rejection, dB | -23 | -26 | -14 | -19 | -30 | -30 |

Two things set the rejection. Below about 75 mV of headroom the 360-fin pass device leaves saturation. And the error amplifier's gain is small with 7 nm devices (a single five-transistor stage), so the feedback node stood 1 to 6 mV off the reference at this load and 19 mV off at no load. Stacking two devices in the amplifier's input pair and load took the input pair's drain out of saturation and made the rejection worse at 0.665 V, so the amplifier stayed a single stage and the fixes went into the level, its temperature drift and the pass device.

These sweeps, and the ones below, were op runs made by hand under /work/scratch with the kit's model cards, the corner's passive scales and the cell netlist of the working tree (schematic), not bench runs.

## Design

- The level is set to about 0.58 V, which leaves 75 to 100 mV across the pass device at 0.665 V. That is the running level of the old design at ss and 100 C, where the start-up loop gain row is held, so the tank keeps its swing there.
- A sink on the feedback node copies the reference core's current, which rises with temperature. The drop it makes across the upper feedback resistor (15.5k) grows by about as much as the diode falls, so the output holds 0.565 to 0.592 V at every process from 0 to 100 C. The lower resistor (79k) sets the diode's share. The sink's gain onto the output is near 3, so its gate takes the core's level through 200k and 5 pF (160 kHz).
- The reference filter went from 0.8 MHz to 160 kHz (10 pF), below the band from 4 MHz up that the tank's jitter counts.
- The pass device went from 360 to 1080 fins, under 1 uA a fin, so it stays saturated with 75 mV across it.
- The error amplifier's input pair went from 8 to 16 slvt fins a side, which puts it deeper in weak inversion for gm at the same tail current.

| | tt 0 C | tt 100 C | ss 0 C | ss 100 C | ff 0 C | ff 100 C |
|---|---|---|---|---|---|---|
| level, V | 0.576 | 0.580 | 0.591 | 0.592 | 0.565 | 0.573 |
| DC supply rejection, dB | -38 | -46 | -41 | -32 | -39 | -59 |

A 0.3 mA load step moves the output 2 mV (ss, 0 C) to 4 mV (ss, 100 C), and it settles without overshoot at tt, ss and ff. The supply ramp deck (2 us ramp, 600 ohm) reaches 0.575 V (tt), 0.585 V (ss), 0.562 V (ff), 0.589 V (ss, 0 C) and 0.565 V (ff, 100 C), rising through 0.55 V 8 to 13 us after the ramp starts, where the old regulator took 2 to 3 us, because the new filters settle at 160 kHz.

## Operating point

With the filters, an op reached through a 3 us optran run landed on a second solution near 0.3 V, and a 30 us optran run stopped with a time step too small at some corners and temperatures once the bias mirror's capacitor went to vdd (design note on the bias mirror gate capacitor). The start deck and the noise deck therefore run a plain op from .nodeset levels of the running state at typical, which converged at tt, ss and ff at 0 and 100 C and at 0.645 to 0.755 V. The load of the start deck is a resistor (design note on the load of the regulator's start op).

## Noise

The regulator's output noise density from .noise on Sparse, at its op with 1 kohm, is 22, 20 and 20 nV/rtHz at 1, 4 and 10 MHz at typical, and 26 to 35 nV/rtHz at the slow corner. Before the filters the sink alone gave 93, 63 and 59 nV/rtHz at typical, because the core's noise reached the feedback node unfiltered. The supply bench prints these densities at each corner and end of temperature.

## Supply bench

The supply bench sets its own supply (0.665 V) and temperature (0 C and 100 C) at each corner, chooses the band by the power-up rule and tunes vtune at each end, and gives the worse end for its rows. Every run checks the tank's amplitude and a steady envelope before it gives a frequency. Runs: `signoff sim signoff/codat.toml supply --corner C` on the working tree of this redesign (schematic, FARM_NGSPICE=1).

| | tt 0 C | tt 100 C | ss 0 C | ss 100 C | ff 0 C | ff 100 C |
|---|---|---|---|---|---|---|
| band, vtune | 1, 0.072 V | 1, 0.092 V | 1, 0.116 V | 1, 0.136 V | 2, 0.133 V | 2, 0.161 V |
| pushing, GHz/V | 0.024 | 0.076 | 0.015 | 0.168 | 0.066 | 0.016 |
| wander with 20 mV of 1 Gb/s PRBS ripple, ps peak to peak | 1.91 | 0.70 | 1.89 | 0.93 | 1.01 | 0.29 |
| least headroom under ripple, mV | 78.8 | 75.8 | 62.7 | 61.9 | 90.2 | 84.3 |
| tank's mean current, mA | 0.627 | 0.696 | 0.578 | 0.623 | 0.701 | 0.786 |
| level under the running tank, V | 0.5763 | 0.5784 | 0.5916 | 0.5917 | 0.5650 | 0.5703 |
| op with a resistor at that current, V | 0.5757 | 0.5781 | 0.5919 | 0.5925 | 0.5642 | 0.5690 |
| output noise at 1, 4, 10 MHz, nV/rtHz | 33, 25, 25 | 37, 29, 28 | 34, 27, 26 | 37, 31, 29 | 34, 24, 23 | 39, 28, 27 |

At ff, 0.665 V and 0 C the power-up rule chooses band 2, whose curve bends near 8 GHz, and the bench's tuning search ended 0.65 % off after four steps. It now takes up to six.

The old regulator gave 0.198 GHz/V and 1.47 ps at typical (0.70 V, 25 C), the only place it was held. The level under the running tank lies within 0.8 mV of the loop's own level at the same current (design note on the load of the regulator's start op).
