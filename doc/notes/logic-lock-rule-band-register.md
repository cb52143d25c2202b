# Lock rule timing with the band register

The band register at 0x9 (two bits, reset 1) adds two flip-flops, their write decode and one term of the read multiplexer to the register block, and a static output, band, to lane_logic. The output is constrained as the other static control outputs (100 ps maximum, 0 minimum, 1 fF). The change is small, but it moved the placement enough to break setup on the lock rule's SUM cycles at the slow corner, where the run of commit d053d42 had met by only 1.73 ps.

## Failure

The flow at commit ca115d7 (band register and its constraint, no other change) failed setup at the slow corner.

| figure | value |
|---|---|
| setup_slack_ps | -8.56 (slow), 11 failing endpoints |
| hold_slack_ps | 17.93 (fast) |
| route_violations | 0 |
| stream_clock_to_q_slow_ps, fast | 295.32, 136.57 |
| stream_delay_drift_ps | 12.66 |

Every failing endpoint was in loop A's lock rule.

| endpoints | slack, slow | path |
|---|---|---|
| low_offset, high_offset | -8.56 to -2.98 ps | an entry of the reversal history against the newest offset plus one (XOR and a three-level OR tree), then the selection of the pair, all in SUM cycle 1 |
| low_code[3] | -1.62 ps | base plus low_offset in cycle 2, a 4-bit ripple of a half adder and three full adders, with the capture clock 23 ps ahead of the launch clock |

Loop B's low_code[3] met by 0.19 ps in the same run.

## Fix

We changed the RTL of training_loop only. The constraints, the clock uncertainty, the derate and the flow's margins are as they were.

- The four compares of the two newest offsets, each plus one and plus two, against the other are registered as flags in SUM cycle 0, so cycle 1 only selects the pair, the straddle and the centre from registers.
- The offsets plus one and two are registered as the history shifts, from the offset that enters the history, so they are ready in cycle 0. A first version computed them in every cycle from the history after the shift. That put the shift's multiplexer ahead of a 6-bit increment and missed setup by 3.12 ps on loop B's second_above[5] (commit 9f95b2c).
- The pair and centre codes are added three bits a cycle in cycles 2, 3 and 4, in place of a nibble in cycles 2 and 3. They are not read before JUDGE.

The loop's outputs are unchanged in every cycle. A scratch testbench, not kept, ran the new training_loop beside that of commit d545e73 for 1500 trainings, with seeded votes drawn from each loop's own code and rotation against a step edge of random position and width (348 locks, 1152 time-outs). Code, rotation, busy, locked, timed_out, steps and step_done agreed in all 14.35 million cycles, and the registered offsets plus one and two equalled the history's two newest offsets plus one and two in every cycle. On copies with one change each, the same testbench found differing cycles.

| change | trainings | differing cycles |
|---|---|---|
| lock threshold 22 in place of 24 | 400 | 291147 |
| low_code[6] held at 0 | 400 | 316 |
| carry into high_code[6] dropped | 400 | 61 |
| carry into low_code[5:3] dropped | 1500 | 21 |

## Results

The figures come from the routed logic with its extracted parasitics (OpenRCX), timed at the kit's slow and fast corners. The flow ran at commit 511a504 on two cores with its own eight threads, beside other work on the machine (`python3 flow/run.py`, 795 s). A second run of the same inputs with `--write-delays flow/stream_delay.txt` gave the same figures to the last digit, and its file is committed. The flow bench of the sign-off configuration at commit 3dd55e6 printed them once more.

| figure | value |
|---|---|
| setup_slack_ps | 12.90 (slow), 146.55 at the fast corner |
| hold_slack_ps | 17.28 (fast), 43.90 at the slow corner |
| route_violations | 0 (1398, 120, 55 and 0 after iterations 0 to 3) |
| stream_clock_to_q_slow_ps | 301.03 |
| stream_clock_to_q_fast_ps | 137.50 |
| stream_delay_drift_ps | 6.95 against the file of commit d053d42, 0 after the file was written |
| design area | 1141 um², 46 % of the core |

The worst setup endpoints at the slow corner are now the PRBS7 checker's upper count (checker7.count_high[26], 12.90 ps), the register block's reset code (16.38 ps) and loop A's vote count (17.15 ps). The lock rule's nearest endpoint is loop A's low_code[2] at 24.57 ps.

The logic bench of the sign-off configuration at commit 3dd55e6 gave 0 failures in 38 cases and no unknown output after reset.
