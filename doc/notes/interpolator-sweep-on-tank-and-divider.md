# Interpolator sweep on the tank and divider

The 128-code sweep of the interpolator bench (interpolator.cir) is driven by the transistor tank
and divider at the corner, with the divider loaded as in the lane. The earlier bench fed one
interpolator from RC-shaped pulse sources whose levels and rise were constants measured once on
the divider bench, with I and Q exactly 125 ps apart.

## Bench

| part | as in the bench |
|---|---|
| tank | spice/tank.sp at the vtune that the divider bench of the same run found for 8 GHz, checked within 0.5 % on the start run |
| other tank loads | 50 fF a node for the driver, retimers and edge samplers, the same as on the divider bench |
| divider | spice/divider.sp with both interpolators, the launch converters (ck90, ck270) and the capture converters on m and h |
| interpolator loads | four cml_to_cmos converters each, and a mux4 whose data gates are held static |
| wires | 0.15 fF on every net between blocks, as in the lane |

The kit flops behind the launch and capture converters are left out. They load only the converter
outputs, which do not reach the divider, and they cost most of the run time. A 4 ns start run at
the slow corner took 146 CPU s with the ten flops and 42 s without them.

Interpolator A steps through codes 0 to 63 and B through codes 64 to 127 in the same transient,
so the divider always carries two interpolators at two codes, as in the lane. Each code is set
250 ps before its expected crossing, on a schedule built from the tank period measured on the
start run (a divider period is four tank periods). The first code of every quadrant is set 3 ns
ahead, the next 1.25 ns and the two after 0.75 ns. The phase of a code is the rising crossing of
pa0 (or pb0) at vdd / 2 after the last rising crossing of the differential I output of the
divider.

Where the bench runs without the divider bench before it (the lane bench), the start run is tuned
onto 8 GHz through the divider's short tuning deck in the same way as the divider bench.

## Figures

| figure | meaning |
|---|---|
| interpolator_step_max_ps | largest step, in magnitude, over all 128 codes |
| interpolator_step_min_ps | most negative step, which is at least 0 for a monotonic interpolator |
| interpolator_range_ps | span of the unwrapped phases of all codes |
| interpolator_rise_ps | 20 to 80 % rise of A's mixer input (x) at code 0 |
| interpolator_source_rise_ps | 20 to 80 % rise of the divider's i_p |
| interpolator_out_swing_v | single-ended swing of A's oi at code 0 |
| interpolator_out_swing_min_v | least single-ended swing of oi over all codes, each read over the period about its crossing |
| interpolator_out_high_v | least high level of oi over all codes |
| interpolator_divider_swing_v | least peak to peak of the eight divider outputs over any period of the sweep |
| interpolator_tank_ghz, interpolator_period_ps | tank frequency and divider period of the start run |

## Results

Runs of bench_interpolator.run of commit ea77c24 through a small driver, with the corner header
and cell netlist of the sign-off run of commit 4bbe56a and the vtune of that run's divider bench.
The fast column is the interpolator step of a lane bench run of commit a4aea16 at the fast corner
(`signoff sim signoff/codat.toml lane --corner ff`), whose interpolator and divider are unchanged
from commit ea77c24. All figures are schematic. The stand-in columns are the sign-off run of
commit 4bbe56a.

| figure | slow, stand-in | slow | typical, stand-in | typical | fast, stand-in | fast |
|---|---|---|---|---|---|---|
| largest step | 5.56 ps | 4.47 ps | 4.44 ps | 4.73 ps | 4.63 ps | 6.54 ps |
| most negative step | -0.38 ps | 2.22 ps | 3.49 ps | 3.10 ps | 1.53 ps | -1.18 ps |
| range | 498.9 ps | 497.2 ps | 495.9 ps | 495.9 ps | 498.5 ps | 501.0 ps |
| mixer input, 20 to 80 % | 114.3 ps | 113.7 ps | 117.4 ps | 119.0 ps | 120.6 ps | 124.3 ps |
| source, 20 to 80 % | 101.8 ps | 108.8 ps | 96.9 ps | 100.1 ps | 88.0 ps | 82.9 ps |
| oi swing, code 0 | 0.225 V | 0.241 V | 0.369 V | 0.374 V | 0.424 V | 0.425 V |
| oi swing, least over codes | | 0.182 V | | 0.361 V | | 0.420 V |
| oi high level, least | | 0.590 V | | 0.691 V | | 0.734 V |
| divider swing, least | | 0.302 V | | 0.377 V | | 0.423 V |
| tank | | 8.008 GHz | | 8.003 GHz | | 8.003 GHz |
| CPU time | 451 s | 761 s | 452 s | 798 s | 464 s | 902 s |

The limits of the specification are met at the slow corner with margin (largest step at most
8 ps, range at least 125 ps). The range is the span of all 128 codes, one divider period less one
step.

The CPU times were taken with a load average of 9 to 16 on the 8 cores (15 to 23 for the fast column). The same 4 ns start run
took 42 s at a load of 5 and 58 s at a load of 16, so a quiet machine is expected to take about
550 s a corner. The sweep covers 44 ns with ngspice held at its 1 ps step limit throughout.

## Quadrant edges

The stand-in bench gave -0.3 to -0.4 ps at the first code of quadrants 1 to 3 at the slow corner.
With the divider as the source this fall does not appear. A slow-corner run that set A's code 32
1.5 ns ahead and B's code 96 3 ns ahead gave steps of 1.24 ps then 5.32 ps at A and 2.21 ps then
4.36 ps at B, so 1.5 ns still leaves about 1 ps of the step pair's settling in the first code.
Every quadrant edge is therefore settled for 3 ns, as code 0 was before. In the lane each code is
held for at least 32 votes at 1 GHz, so the table holds the settled phases.

At the typical and slow corners the interpolator is monotonic. At the fast corner it steps back by
1.09 to 1.18 ps at the first code of every quadrant (codes 0, 32, 64 and 96), settled, where the
mixer's weights hand over to the next pair of phases. The slow corner shows the same edge as a
short step (2.2 ps against about 4 ps inside a quadrant), so the quadrant edge carries an offset
that grows with the speed of the corner. The project row interpolator_monotonic holds the least
step at 0 ps or more and is missed at the fast corner. The largest step, 6.5 ps, still meets the
8 ps limit.

## Converter and mux drive

The converter bench (cml_to_cmos.cir) and the mux bench (mux4.cir) are driven at the
interpolator's least output swing and its high level, taken from the sweep of the same run, in
place of a fixed 0.3 V swing at vdd. The converter bench runs in the datapath step for that
reason, after the sweep. The converter and mux figures at these levels are printed by the
datapath step of the blocks bench at each corner.
