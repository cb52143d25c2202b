# Final 2:1 driver

The driver is a 2:1 CML multiplexer whose two main tails are gated by the tank nodes directly. While ckp is high the tail of stream A conducts and its data pair steers the current into the 50 ohm loads. While ckn is high stream B does the same. No clock buffer sits between the tank and the tails, so the tank carries the tails' gate capacitance as part of its own. A post-cursor tap subtracts the previous bit with a second pair of branches, clocked in the same way and weighted by tap[3:0].

| port | direction | level |
|---|---|---|
| a_p a_n | in | stream A data from its retimer, CML (high level vdd, 0.3 V swing) |
| b_p b_n | in | stream B data from its retimer, CML |
| at_p at_n | in | b(k-1) from B's tap latch, CML, subtracted while ckp is high |
| bt_p bt_n | in | a(k) from A's tap latch, CML, subtracted while ckn is high |
| ckp ckn | in | tank nodes, rail to rail at 8 GHz, common mode about 0.33 V |
| tap3 tap2 tap1 tap0 | in | tap weight, static CMOS, binary |
| pad_p pad_n | out | pads, 50 ohm to vdd inside the block |
| vdd vss | supply | |

## Sizing

The tails are slvt devices because they must pass the full current with only about 0.17 V across them at the slow corner, and a low threshold also keeps the dip at the hand-over shallow. The data pairs are lvt devices, which keeps the off side of a pair under 0.25 mA with 0.3 V of input swing while the common source sits near 0.17 V. The tap branch shares one code switch a weight between its ckp and ckn clock devices (see the note on tap step linearity).

| device | fins | reason |
|---|---|---|
| Nca, Ncb (main tails) | 420 slvt | 8.6 mA at ckp = vdd at the slow corner |
| Na1, Na2, Nb1, Nb2 (data pairs) | 800 lvt | full steering with 0.3 V in |
| Nta1, Nta2, Ntb1, Ntb2 (tap pairs) | 400 lvt | hold the tap source node up so the steps stay near linear |
| Nka0..3, Nkb0..3 (tap clocks) | 9, 18, 36, 72 slvt | code 15 gives a quarter of the main tail |
| Nsw0..3 (code switches) | 13, 26, 52, 104 slvt | 70 mV across them at full tap |

## Load on the tank

The tank sees the tails' gate capacitance, which follows the gate voltage. We drove ckp and ckn with ideal 8 GHz sinusoids from rail to rail in a scratch deck and took the fundamental of the pin current. The figures include the 2 fF wire on each tank pin.

| corner | tap off (fF a node) | full tap (fF a node) |
|---|---|---|
| ss | 25.4 | 27.3 |
| tt | 29.0 | 31.1 |
| ff | 34.1 | 36.4 |

The in-phase part of the pin current is under 3 % of the quadrature part, so the tails add little loss to the tank.

The data pairs load each retimer output with 41 fF on the side that is high and 21 fF on the side that is low, and the tap pairs load each tap-latch output with 9 to 20 fF (slow corner, ckp at vdd).

## Benches

The swing and pulse benches run the driver on the real tank (spice/tank.sp) with vtune set for 8.0 GHz with the driver on it, or at the end of the range nearest to it. The tank runs free, and its phase depends on the data activity during start-up and on rscale, so data are timed from runs of the same deck at the same rscale. Two timing runs give the tank's period and the phase of a rising crossing, and the CML-level data sources (behind 50 ohm, 17 ps edges) are placed so that stream A changes in the middle of B's half period and stream B in the middle of A's, as the retimers do. The tap-latch inputs carry the other stream half a period late. In the runs reported below the tank's crossings fall within 0.01 ps of the instants the data were placed for. The pads carry 150 fF a leg and 100 ohm across, both scaled by the corner like every other ideal part.

The pad swing is the mean mid-UI level of the ones less that of the zeros of a repeated 11110000 pattern, with the tap off. Mid-UI instants lie half-way between the tank's differential zero crossings. The tail currents are read from both main tails: the peak, the sum at mid-UI, the sum at the tank crossings and the average over whole periods.

## Results

Transistor figures from benches/bench_driver.py (benches/driver_swing.cir) on the schematic, tap off, with the tank of 140-fin negative-gm devices and 9500-fin varactors. With 8000-fin varactors the figures move by under 1 % (0.468 Vppd and 9.00 mA at the slow corner, 0.540 Vppd at typical, 0.527 Vppd at fast).

| corner | rscale | pad swing (Vppd) | tail peak (mA) | tails at mid-UI (mA) | tails at the crossing (mA) | UI average (mA) | pad common mode (V) | pad low level (V) |
|---|---|---|---|---|---|---|---|---|
| ss | 1.15 | 0.466 | 8.97 | 8.73 | 6.17 | 7.62 | 0.43 | 0.31 |
| ss | 0.85 | 0.384 | 9.52 | 9.39 | 6.23 | 8.04 | 0.47 | 0.38 |
| tt | 1.00 | 0.532 | 12.33 | 11.74 | 8.51 | 10.58 | 0.41 | 0.28 |
| ff | 0.85 | 0.521 | 16.11 | 15.46 | 12.27 | 14.31 | 0.41 | 0.28 |

The pad swing row (at least 0.3 Vppd at the slow corner) is met with 0.466 Vppd. With a fixed 100 ohm and 150 fF instead of scaled ones, the slow corner gives 0.440 Vppd at rscale 1.15 and 0.413 Vppd at rscale 0.85. The main tail carries 8.97 mA at the tank's peak at the slow corner against at least 7.5 mA, and 9.39 mA mid-UI at rscale 0.85 against at least 6.5 mA. At the crossing the two tails together carry 71 % of their mid-UI sum, and the UI average is 87 % of it.

With the tap at code 15 the slow corner keeps 8.68 mA in the main tail at the tank's peak, and the pad common mode falls to 0.37 V with a low level of 0.28 V.

The tails are gated by a rail-to-rail clock, so their current is not regulated and rises to 16.1 mA at the fast corner. The pad common mode stays near 0.41 V there.

## Pulse response and tap

bench_driver.pulse_responses simulates the pad pulse of a single A bit at each tap code that it is given, 32 samples a UI of the tank's own period, starting one UI before the bit, and bench_driver.write_pulse_table writes them into a text table. Each column is half the change of the differential pad voltage against the all-zero level, so that the pad waveform is the sum of the pulses of +1 and -1 symbols. The model step chooses the tap from these pulses through the channel by its statistical eye, simulating a few codes and then the chosen code and its neighbours exactly (note on the model's tap search). The table below was taken with every code simulated.

| corner | main cursor, tap off (V) | main cursor, code 15 (V) | tap at code 15 over main at code 0 | tap at code 15 over main at code 15 |
|---|---|---|---|---|
| ss | 0.231 | 0.207 | 21.8 % | 24.3 % |
| tt | 0.272 | 0.222 | 20.0 % | 24.6 % |
| ff | 0.276 | 0.202 | 18.6 % | 25.5 % |

Full tap lowers the pad common mode, which pushes the main pairs and tails further into triode and costs 10 % of the main cursor at the slow corner, 18 % at typical and 27 % at fast. The steps are monotonic at every corner.

## Even-odd timing

The even-odd row is not met. See the note on the first even-odd attempt for the analysis, the bench and the figures.
