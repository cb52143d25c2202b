# Logic clock phase and stream launch timing

The 16:8 stage sends each 1 GHz word as two halves on eight 2 Gb/s streams. Every stream is launched into its mux by a kit flip-flop (DFFHQNx1_ASAP7_75t_R) on a divider phase chosen so that the stream changes while its own mux window is closed. Streams 0, 1, 4 and 5 launch on the 270 degree phase, and streams 2, 3, 6 and 7 on the 90 degree phase. We clock the logic's 2 GHz registers on the 90 degree phase as well. Streams 2 and 3 (and 6 and 7) then launch on the same edge as the logic, which is an ordinary same-clock path where only hold is at risk. Streams 0 and 1 (and 4 and 5) launch on the 270 degree edge 250 ps after the logic, which is a half-cycle path.

## Windows

Times are taken from the 0 degree edge of the 2 GHz divider output, with a 500 ps cycle. The window of mux A stream i opens at i x 125 ps and lasts 125 ps. Mux B's windows are half a tank period (62.5 ps) later. A stream launched at time L holds its bit from L + tcq to L + 500 ps + tcq, where tcq is the kit flip-flop's clock-to-Q (about 53 ps at the typical corner and 73 ps at the slow corner, measured below).

| stream | mux window | window (ps) | launch phase | launch edge (ps) | bit held (ps) | margin before window | margin after window |
|---|---|---|---|---|---|---|---|
| 0 | A0 | 0 to 125 | 270 | -125 | -125 + tcq to 375 + tcq | 125 - tcq | 250 + tcq |
| 1 | A1 | 125 to 250 | 270 | -125 | -125 + tcq to 375 + tcq | 250 - tcq | 125 + tcq |
| 2 | A2 | 250 to 375 | 90 | 125 | 125 + tcq to 625 + tcq | 125 - tcq | 250 + tcq |
| 3 | A3 | 375 to 500 | 90 | 125 | 125 + tcq to 625 + tcq | 250 - tcq | 125 + tcq |
| 4 | B0 | 62.5 to 187.5 | 270 | -125 | -125 + tcq to 375 + tcq | 187.5 - tcq | 187.5 + tcq |
| 5 | B1 | 187.5 to 312.5 | 270 | -125 | -125 + tcq to 375 + tcq | 312.5 - tcq | 62.5 + tcq |
| 6 | B2 | 312.5 to 437.5 | 90 | 125 | 125 + tcq to 625 + tcq | 187.5 - tcq | 187.5 + tcq |
| 7 | B3 | 437.5 to 562.5 | 90 | 125 | 125 + tcq to 625 + tcq | 312.5 - tcq | 62.5 + tcq |

The margins bound how far the interpolators can move the windows. If A's windows move by x and B's follow at A plus 62.5 ps, every window stays clear of its launch transition while -125 ps + tcq <= x <= 62.5 ps + tcq, less the mux's own aperture. That is -72 to +116 ps at the typical corner and -52 to +136 ps at the slow corner. Mux A alone would allow x up to 125 ps + tcq. The upper end is set by streams 5 and 7, whose B windows close only 62.5 ps before the next launch on the 270 and 90 degree edges.

## Which half reaches the pad

The logic's stream register loads a new half on the 90 degree edge (125 ps). Streams 0 and 1 pick it up 250 ps later on the 270 degree edge (375 ps), so they carry it in windows A0 and A1 of the next cycle (500 to 750 ps). Streams 2 and 3 pick it up on the following 90 degree edge (625 ps) and carry it in windows A2 and A3 (750 to 1000 ps). All eight bits of one half therefore leave in one pad cycle, in the order a0 b0 a1 b1 a2 b2 a3 b3, which is half-word bits 0 to 7. No rotation is applied to data.

## Check with kit flip-flops

A scratch deck put the eight launch flip-flops (DFFHQNx1_ASAP7_75t_R, 1 fF on each output) behind the cosimulated logic, with the 90 and 270 degree clocks from 50 ohm sources with 15 ps edges. The flip-flop outputs, read in the middle of each window in the order a0 b0 a1 b1 a2 b2 a3 b3, matched the recorded PRBS7 bits.

| corner | bits compared | errors | tcq of the launch flip-flops |
|---|---|---|---|
| typical (0.70 V, 25 C) | 304 | 0 | 52.6 to 53.1 ps |
| slow (0.665 V, 100 C) | 304 | 0 | 71.9 to 73.2 ps |

The run used ngspice's KLU solver (.options klu). The eight flip-flops with pulse-driven data took 29 CPU seconds for 0.3 ns with the default solver and 2.8 s with KLU, and the whole 25 ns run took 114 s at the typical corner and 151 s at the slow corner. The operating point of the flip-flops did not converge, so the transient starts from zero initial conditions (uic).

## Output constraints for the flow

The stream outputs leave the logic straight from its own registers, so the paths are a clock-to-Q and a wire. The flow must carry two sets of output delays, with t_setup and t_hold those of DFFHQNx1_ASAP7_75t_R at the corner and the clock skew between the logic and the launch flip-flops added to both.

| outputs | capture edge | setup budget from the logic's edge | max output delay | min output delay |
|---|---|---|---|---|
| streams[2], [3], [6], [7] | 90 degree, next cycle (hold on the same edge) | 500 ps - t_setup | t_setup | -t_hold |
| streams[0], [1], [4], [5] | 270 degree, 250 ps after the logic's edge | 250 ps - t_setup | t_setup, on a clock 250 ps after the logic's | -t_hold, trivially met (250 ps of margin) |

In SDC (ps) the half-cycle path is written with a virtual clock on the 270 degree phase, so that the tools see the 250 ps relation rather than a full cycle:

```
create_clock -name clock -period 500 [get_ports clock]
create_clock -name clock_270 -period 500 -waveform {250 500}
set_output_delay -clock clock -max $t_setup [get_ports {streams[2] streams[3] streams[6] streams[7]}]
set_output_delay -clock clock -min -$t_hold [get_ports {streams[2] streams[3] streams[6] streams[7]}]
set_output_delay -clock clock_270 -max $t_setup [get_ports {streams[0] streams[1] streams[4] streams[5]}]
set_output_delay -clock clock_270 -min -$t_hold [get_ports {streams[0] streams[1] streams[4] streams[5]}]
```

The 1 GHz word rate is an enable on the 2 GHz clock (word_enable in lane_logic), so the flow sees one clock. The PRBS registers load every second cycle and may be given a multicycle path of 2, although their XOR depth also meets a single 500 ps cycle. The prbs31 and rotation inputs are static and reset_n is asynchronous, released through two flip-flops on the clock.

In the cosimulation the logic's clock-to-Q is the d_cosim model's delay. We set it to 40 ps, which puts a stream at mid-swing 49 ps after the clock crosses mid-rail, close to a kit flip-flop at the typical corner. A smaller delay would make the same-edge capture of streams 2, 3, 6 and 7 race the kit flip-flop's hold in the transistor lane. The lane now takes the delay from the routed logic's stream clock-to-output, with streams 0, 1, 4 and 5 launched on the falling edge (note on the lane's stream delay from the routed logic).
