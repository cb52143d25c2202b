# Retimer levels deck

The pad swing and pad pulse decks drive the driver's data pairs at the high level and swing of the lane's retimer. Those levels came from the chain deck, which put the chain on the path of the statistical eye: a fault on a model row then reran the chain's tank tuning, divider, interpolator and chain runs before the pad pulses. The retimer levels deck (benches/retimer_levels.cir) measures them on its own.

The deck runs retimer A with its tap latch, its edge sampler and the driver behind it, wired as in the lane, on the tank with the lane's loads. The tank runs at the driver step's vtune, and the data timing follows the driver step's tank period and phase. Mux A's output is a source that steps through 11110000 at 8 Gb/s on each ckn rise, where training puts edge sampler A, behind the mux's load resistance of 400 ohm x rscale. A mux4 in the same deck, one window held open with a one on its input, sets the source's high and low levels, so the retimer sees the mux's swing at the corner (0.345 V at the slow corner). The deck runs for 4 ns and costs about 7 CPU seconds.

The first version read the levels from 1 ns in a 3 ns run and gave a swing of 0.298 V at the slow corner, against 0.333 V from the chain deck. The retimer's output drives the driver's 800-fin data pair through 340 ohm x rscale, and its low level was still falling by about 30 mV over each 500 ps run of the first two patterns while the tank and the bias settled. The deck now runs for 4 ns and reads the last two patterns, from 2 ns as the chain deck does.

| slow corner (ss, 0.665 V, 100 C, rscale 1.15) | high level (V) | swing (V) | pad swing (Vppd) |
|---|---|---|---|
| chain deck, blocks bench of commit 056ed80 | 0.650 | 0.333 | 0.472 |
| retimer levels deck, read from 2 ns | 0.651 | 0.332 | 0.472 |
| retimer levels deck, read from 1 ns (first version) | 0.651 | 0.298 | 0.463 |

All were run with the faster ngspice build on the corner files of that blocks bench run. The pad swing is pad_swing_vppd of the swing step driven at each pair of levels. At typical and at the fast corner the deck gives 0.688 V and 0.405 V, and 0.724 V and 0.451 V, where no chain deck was run to compare.
