# Lane run in two segments

One lane run of 1180 bits (150 to settle, 1000 compared, 30 spare) took 2400 to 2600 s at each corner in the CI run of commit 68fb7be, and it was the last step of the sign-off to end. The lane now runs in two segments side by side, each from reset with its own 150 bits of settling, 500 compared bits and 30 spare bits. The logic restarts its PRBS7 in each segment, and the aggressors of the second segment carry on their PRBS15 and PRBS23 where those of the first stopped, so that the two runs see different crosstalk.

The segments' figures are joined as follows.

| figure | joined as |
|---|---|
| PRBS errors, bits compared, model UIs | sum |
| far-end eye height and width | least |
| tank timing error, model height error, model rms error | largest |
| energy, supply current, bit rate | mean |
| decision phase, latency | of the segment with the smaller eye |
| other model figures | of the segment with the larger model error |

The errors, eye height, eye width and model error of each segment are printed as well (for example far_eye_height_mv_segment2).

We ran the lane step alone in both forms on the corner files, trained codes and model tables of the CI run of commit 68fb7be at the typical corner (`studies/lane_step.py`, two segments side by side on an otherwise loaded machine).

| figure | one run (CI, 68fb7be) | two segments |
|---|---|---|
| PRBS errors | 0 of 1027 | 0 of 1056 |
| far-end eye height | 226.0 mV | 226.4 mV (226.8 and 226.4) |
| far-end eye width | 0.930 UI | 0.930 UI (0.930 and 0.938) |
| model height error | 1.06 % | 1.55 % (1.17 and 1.55) |
| CPU seconds | 2494 | 2914 (two runs) |

Each segment took about 25 minutes of wall time against about 42 for the one run. The segments cost 17 % more CPU in all, for their second settling. The supply-ripple study keeps the lane in one run, as it was when its results were recorded.
