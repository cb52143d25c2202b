# Bias mirror gate capacitor

The bias reference is a constant-gm core whose PMOS mirrors (Nmirror_d, Nmirror_c, Nmirror_o) share one gate node. Nmirror_o feeds the reference diode on vbn, and every tail in the lane mirrors vbn. The gate carries a 100 fF capacitor, Ccore.

## Failure

Ccore went from the gate to vss to keep a uic start from lifting the gate (note on the bias reference start with uic). The gate then holds still against vss, while the mirrors' sources move with vdd. Above the core's own bandwidth, where the gate stops following vdd (about 140 MHz at tt), the supply ripple lands on the mirrors' gate-source voltage. Nmirror_o runs at a gm/Id of 9.7 /V (50 uA at tt), so its current moves about 1% a millivolt, and vbn moves with it.

An AC run of the bias alone (vdd with ac 1, vbn loaded with 100 fF) gives the gain from vdd to vbn:

| corner | 1 MHz | 100 MHz | 500 MHz | 1 GHz | 3 GHz | 10 GHz |
|---|---|---|---|---|---|---|
| tt, capacitor to vss | 0.172 | 0.684 | 0.487 | 0.268 | 0.092 | 0.028 |
| tt, capacitor to vdd | 0.172 | 0.137 | 0.046 | 0.024 | 0.008 | 0.002 |
| ss, capacitor to vss | 0.319 | 0.658 | 0.324 | 0.171 | 0.058 | 0.018 |
| ss, capacitor to vdd | 0.318 | 0.235 | 0.076 | 0.039 | 0.013 | 0.004 |
| ff, capacitor to vss | 0.139 | 0.576 | 0.664 | 0.400 | 0.143 | 0.043 |
| ff, capacitor to vdd | 0.139 | 0.123 | 0.050 | 0.027 | 0.009 | 0.003 |

With the capacitor to vss the gain peaks between 100 and 500 MHz (0.77 at 180 MHz at tt), right where the 1 Gb/s PRBS ripple has its energy. The figure at 1 MHz is the core's own supply rejection and is the same either way.

## Cause

The capacitor on vdd was right for ripple. The uic start that made us move it is a property of how ngspice starts a capacitor. With uic, ngspice takes a capacitor's first charge from the .ic levels of its two nodes and counts a node without one as 0 V. The start marker (`*@ supply_start`) writes .ic lines for every node of the regulator and the bias, but vdd is a source node outside them and gets none. A capacitor from the gate straight to vdd therefore still starts with the gate's level across it, and when vdd is at its level at the first point the gate sits 0.7 V too high.

We ran this on a deck of the bias and regulator alone (1 mA load, the start marker, 4 ns with uic). With Ccore straight to vdd the gate started 0.69, 0.66 and 0.73 V above its operating point at tt, ss and ff, and vbn fell as far as 133, 158 and 120 mV below its own within the 4 ns. So the capacitor cannot simply go back to vdd, even with the start marker in every deck.

## Fix

Ccore goes from the gate to a node of its own, plate, which a 10 ohm strap (Rplate) ties to vdd. The strap carries no DC current and its time constant with Ccore is 1 ps, so for ripple the capacitor is on vdd. As a node of the bias, xbias.plate gets its .ic line from the start marker at the level of vdd, so both plates start at their operating levels and the first point leaves the gate where the op put it.

We also tried the gate with no capacitor. The gate then follows vdd only through Nmirror_d, and against its few femtofarads to vss the mirrors still see 0.095 of the ripple at 1 GHz and 0.35 at 10 GHz at tt, against 0.012 and 0.008 with the capacitor to vdd. vbn's gain at 1 GHz was 0.044, against 0.024.

## Runs

All runs are on commit 4df1e00 with this change to spice/bias.sp alone, schematic, FARM_NGSPICE=1, one ngspice thread. The benches came from a clean copy of that commit. The ripple case is the supply bench's own (the tank on its regulator with the clock loads, 20 mV peak to peak of seeded 1 Gb/s PRBS ripple on vdd, band 1, vtune 0.096436 V, figures after 3 ns). It was run alone, from a copy of benches/supply.cir that also saves v(vbn) and v(xbias.gate), through the functions of benches/bench_supply.py.

| figure at tt | capacitor to vss | capacitor to vdd |
|---|---|---|
| vbn ripple, peak to peak | 23.69 mV | 6.23 mV |
| vbn ripple, rms | 6.39 mV | 1.35 mV |
| mirror gate-source ripple, peak to peak | 35.70 mV | 1.29 mV |
| tank timing error, peak to peak | 1.474 ps | 0.908 ps |
| tank timing error, rms | 0.357 ps | 0.226 ps |
| regulated supply ripple, peak to peak | 1.55 mV | 1.37 mV |
| vbn, mean | 0.42503 V | 0.42485 V |

The same run with a quiet supply gives 3.34 mV of vbn peak to peak (the tails' own kickback) and 0.50 ps of timing error, with either capacitor. vbn reaches the tank both through the clock loads' tails and through the regulator, whose error amplifier's tail also hangs on vbn. We have not split the two. The whole supply bench (`signoff sim signoff/codat.toml supply --corner tt`) gives the same timing errors as the ripple case alone, to the last digit. It tunes to the same band and vtune before and after, and gives 0.198 GHz/V of pushing both times.

## Operating point and start

The DC solution does not depend on where the capacitor goes. The op of benches/supply_start.cir at tt, ss and ff, each at vdd and 20 mV either side, gives the same vbn to within 1 uV, and every node of the bias and regulator within 2 uV:

| corner | vbn, vdd - 20 mV | vbn, vdd | vbn, vdd + 20 mV |
|---|---|---|---|
| tt | 0.42111 V | 0.42462 V | 0.42800 V |
| ss | 0.44372 V | 0.45028 V | 0.45647 V |
| ff | 0.40738 V | 0.41019 V | 0.41294 V |

The supply ramp deck (benches/supply_ramp.cir, vdd from 0 V over 2 us, no initial conditions) gives the same levels before and after:

| corner | supply_ramp_level_v | supply_ramp_bias_v | supply_ramp_rise_us |
|---|---|---|---|
| tt | 0.595489 | 0.424623 | 2.328 |
| ss | 0.576662 | 0.450282 | 2.931 |
| ff | 0.593012 | 0.410186 | 2.016 |

On the uic start from the start marker, vbn stays within 0.5, 0.22 and 0.8 mV of its op at tt, ss and ff over the first 4 ns, the same as with the capacitor to vss.

## Decks without start levels

Every deck that holds the bias and starts with uic carries the start marker or the settling levels, except benches/mux4.cir. That deck starts from all nodes at 0 V, so vdd steps under a gate with no charge, and the capacitor lifts it. vbn is then at 0.258, 0.137 and 0.382 V at the start of the bench's window at 2.5 ns (tt, ss, ff), and at the end of the run at 7.5 ns it still lies 1.2 and 11.7 mV below its op at tt and ss (within 0.2 mV at ff). With the capacitor to vss it overshot instead, to 0.454, 0.474 and 0.424 V at 2.5 ns. The mux's own figures hardly move because vbn only biases the retimer loads there. The swing changed by -0.15, +0.77 and +0.05 mV and the eye width not at all. That deck should still start its bias from the start levels.
