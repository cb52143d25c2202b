# Test cases

| file | written by | from |
|---|---|---|
| training_ss.hex | model/timing.py (command in its first line) | the sign-off run of commit 4bbe56a on a clean clone, blocks bench at the slow corner |
| training_ss_phase.csv | benches/bench_interpolator.py, copied unchanged | the same run, interpolator step of the slow corner's blocks bench |
| training_synthetic.hex | tests/make_training_case.py | an ideal step around fixed flips, for the bench's own tests |
| datasheet_values.csv | typed in | a made-up run with known margins, worst corners in both orders and rows left out, for the datasheet generator's tests |
| flow_timing_slow.rpt, flow_timing_fast.rpt | flow/timing.tcl, copied unchanged | a flow run of the logic of commit 034ee6d |
| flow_route.log | the detailed router's log, cut to its command and its DRT-0194 to DRT-0199 lines | the same run |

Neither CSV has a comment line, because the interpolator table's reader and the datasheet generator take only a header and rows.
