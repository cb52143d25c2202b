# Lane: stream delay from the routed logic

The lane's cosimulated logic used to put its streams out 40 ps after the clock (d_cosim delay), close to a kit flip-flop but far from the routed logic, whose clock tree alone takes up to 154 ps at the slow corner (note on the logic through the stock flow). With every stream launched on the rising edge, the slow corner's routed delay would have put streams 0, 1, 4 and 5 after the 270 degree edge that takes them, a cycle late.

The 16:8 stage now launches streams 0, 1, 4 and 5 from a register on the falling edge and streams 2, 3, 6 and 7 through a second rising-edge register, so every stream has a whole cycle to its launch flop and the pad order is kept. The flow writes the stream clock-to-output of the routed logic, from each stream's own launching edge, into flow/stream_delay.txt (`python3 flow/run.py --write-delays flow/stream_delay.txt`), and the lane bench sets the d_cosim delay from it.

| corner | delay taken | reason |
|---|---|---|
| slow | latest stream at the slow corner | setup at the launch flops |
| typical | latest stream at the slow corner | the flow times only the kit's slow and fast corners |
| fast | earliest stream at the fast corner | hold at the launch flops |

The flow bench compares each run's figures with the file and prints stream_delay_drift_ps, held to at most 5 ps by a row of the project's own configuration, so the file cannot fall behind the RTL or the flow.

## Check at the slow corner

We ran the lane step alone at commit a35b727 (RTL of commit 561faf5, delays 287.78 ps slow and 129.72 ps fast) on the corner files, trained codes and model tables of the CI run of commit 68fb7be at the slow corner (`studies/lane_step.py`, two segments side by side).

| figure | CI run of 68fb7be, 40 ps | routed delay, 287.78 ps |
|---|---|---|
| PRBS errors | 0 of 1027 | 0 of 1056 |
| far-end eye height | 172.2 mV | 176.4 mV |
| far-end eye width | 0.914 UI | 0.922 UI |
| model height error | 1.18 % | 0.16 % |

The run in two segments alone changes these figures by a few tenths of a millivolt at the typical corner (note on the lane run in two segments). The typical and fast corners were not run alone with the routed delay, and the sign-off runs the lane at all three. The RTL changed after this check (one-hot training state and a registered read select, commit bed9b8a), which moved the routed delays to 320.65 ps slow and 132.93 ps fast; the lane was not run alone on those.
