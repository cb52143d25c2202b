# Logic through the stock OpenROAD flow

The logic (lane_logic and the modules under it) goes through the kit's stock ORFS flow on the asap7 platform with the configuration flow/config.mk and the constraints flow/constraint.sdc. `make flow` runs flow/run.py, which runs the flow in build/flow (or in the sign-off run's own folder), then times the routed design at the slow and fast corners in OpenROAD's timer, one corner a session, with a 5 % derate (late 1.05, early 0.95). It prints the worst setup and hold slack over both corners, the detailed router's violation count and the clock-to-output of the stream registers. `make flow FLOW_ARGS="--image doc/flow_layout.png"` also draws the routed layout.

The lane's cosimulation takes the routed stream delays from flow/stream_delay.txt, which `make flow FLOW_ARGS="--write-delays flow/stream_delay.txt"` writes after a run. Every run compares its own stream delays with that file and prints the larger difference as stream_delay_drift_ps, and it fails when the file is missing or garbled.

## Flow settings

Synthesis reads the SystemVerilog with Yosys's built-in slang front end and maps on the slow Liberty (CORNER = WC). Placement, clock tree and routing repair timing at both corners (CORNERS = slow fast, with the kit's WC and BC NLDM lists), with 40 ps of setup margin and 10 ps of hold margin so that the 5 % derate is covered (Results). The core is sized for 40 % utilisation and placed at a density of 0.60. The flow runs on eight cores (NUM_CORES = 8) at nice 10, so that the benches beside it in the sign-off run keep their cores first.

| item | value |
|---|---|
| cells after synthesis | 6584, of which 1287 flip-flops, 1004 um² |
| design area | 1146 um², 46 % of the core |
| detailed route | 0 violations after iteration 3 (1524, 63, 24 and 0 after iterations 0 to 3) |

The figures are those of the run under Results. At commit 951dcaa synthesis gave 5773 cells (882 um²), and at commit df30f75 5337 cells with 586 flip-flops, with a design area of 874 um².

## Constraints

The clock is the 90 degree phase at 2 GHz (500 ps) on the port clock. The stream outputs carry the launch window of the note on logic clock phase and stream launch timing (section Output constraints for the flow), and the edge samples are timed the same way against the hand-over flops, which are clocked on the same phase (design note on edge-sample capture). Clock latency is propagated, so the logic's own clock tree counts against every port, as it does in the lane, where the launch and hand-over flops take the divider's phases directly.

| ports | clock | max | min |
|---|---|---|---|
| streams[2], [3], [6], [7] | clock | t_setup | -t_hold |
| streams[0], [1], [4], [5], launched on the falling edge | clock_270, virtual, rising at 250 ps | t_setup | -t_hold |
| edge_a, edge_b (inputs) | clock | clock-to-QN, latest | clock-to-QN, earliest |
| register bus and loopback (inputs) | clock | 100 ps | 0 |
| register_read_data, code_a, code_b, tap | clock | 100 ps | 0 |
| reset_n | false path, released through the two-flop synchroniser | | |

Every input has a 20 ps transition and every output a 1 fF load. The launch flop figures are those of DFFHQNx1_ASAP7_75t_R in the kit's NLDM Liberty, taken at 20 ps on D and CLK and 2.88 fF on QN, worst of rise and fall.

| corner | Liberty | t_setup | t_hold | clock-to-QN |
|---|---|---|---|---|
| slow | SS, 0.63 V, 100 C | 16.2 ps | 18.3 ps | 94.5 to 95.8 ps |
| fast | FF, 0.77 V, 0 C | 9.9 ps | 12.3 ps | 45.8 to 46.7 ps |

### Clock uncertainty

The logic's clock comes from the divider through a cml_to_cmos converter, so every path carries the clock's jitter, and a path between the rising and falling edges also carries the converter's duty error. The duty error and the divider's quadrature error are the converter_duty_pct and divider_quadrature_error_ps of the lane bench at ss and ff on the regulator redesigned for every corner (schematic, FARM_NGSPICE=1), and the lane bench holds the file's figures within 0.5 ps of its own at both corners (row constraint_clock_figures). Until then they came from the sign-off run of commit e0361ef (48.61 % and 51.49 %, 6.95 and 7.45 ps, 0.38 and 0.43 ps), which the review found out of date at ss. The benches run ngspice without noise, so no simulated figure gives the divider's or converter's jitter. We take the 0.5 ps rms tank jitter that the statistical model assumes as the jitter of each edge, and the period jitter of two edges at 1e-12 as 7.03 x sqrt(2) x 0.5 ps = 4.97 ps.

| corner | converter duty | duty error | quadrature error | period jitter |
|---|---|---|---|---|
| slow | 51.07 % | 5.36 ps | 0.42 ps | 4.97 ps |
| fast | 51.50 % | 7.48 ps | 0.46 ps | 4.97 ps |

| paths | setup uncertainty | hold uncertainty |
|---|---|---|
| rising edge to rising edge, and every port timed on clock | jitter | 0 |
| rising edge to falling edge and back (the stage's falling-edge register) | jitter + duty error | jitter + duty error |
| streams 0, 1, 4 and 5 to clock_270 | jitter + duty error + quadrature error | the same |

The flow, which loads both corners in one session, takes the larger figure of each. OpenSTA applies the inter-clock figures between the edges of the one clock, and a small scratch design timed in OpenSTA showed the 4.97 ps on a rising-to-rising path, 11.92 ps on a rising-to-falling path and 12.30 ps to clock_270.

The timing session of one corner sets TIMING_CORNER and gets that corner's figures. The flow loads both corners in one session, so it gets the slow corner's setup and hold, which are the larger, and the clock-to-QN range of both corners. Note that the kit's slow Liberty is at 0.63 V, below the specification's slow corner of 0.665 V, so every slow figure here is pessimistic.

## Timing sessions

We time each corner in a session of its own because the kit's SS and FF Liberty differ in some arcs (OpenSTA warns STA-1111 for XOR, XNOR and half-adder arcs when both are loaded), so a shared session would mix them. Each session reads the kit's own WC or BC list rather than the flow's SLOW_LIB_FILES and FAST_LIB_FILES, the routed database 6_final.odb and the parasitics that the flow extracted with OpenRCX (6_final.spef). The derate is set with set_timing_derate -late 1.05 and -early 0.95 on cells and nets, clock paths included. The stream clock-to-output is read afterwards without derate and with no external delay, each stream from its own launching edge (the falling edge for streams 0, 1, 4 and 5), so that it is the time from that edge at the clock port to the stream port. The report gives the falling edge's time in the header of the falling-edge section, and run.py takes it off those arrivals.

Streams 0, 1, 4 and 5 leave on the logic's falling edge, 250 ps after the rising edge and at the same time as the 270 degree phase. The timer therefore checks their setup at the next 270 degree edge, a full cycle after launch, and their hold at the 270 degree edge on which they launch, with no exception in the constraints.

## RTL for setup

The flow at commit 68fb7be failed setup by 2752 ps at the slow corner, in the groups listed under Earlier runs. We changed only the RTL for it and left the constraints, the clock, the derate and the margins as they were, which brought the slack to -4.19 ps (Results). The kit's full-adder cells make every adder a ripple chain of about 65 ps a bit at the slow corner, and Yosys's ABC maps against the bare 500 ps period, so it leaves any path that fits 500 ps without the clock tree, the flip-flop and the derate. A register-to-register path must in practice stay under about 350 ps of logic, which is four or five adder bits.

| block | change | latency |
|---|---|---|
| training_loop, lock rule | DECIDE registers the step's decision, RECORD writes the history, SUM (15 cycles) orders the two newest offsets, adds one reversal a cycle three bits at a time and adds the step and pair codes a nibble a cycle, and JUDGE registers the lock and its code | a step ends 17 cycles later |
| training_loop, votes and scan | end of the votes from one register (vote_last), scan change and step count + 1 registered, one SCAN_END cycle before PICK | one cycle a training |
| training_loop, code port | registered | one cycle |
| prbs_check | weight through registered quads, octets and word, low four bits of the count first and the carry into the upper 28 bits a cycle later, upper bits incremented in 7-bit segments | error_count five cycles behind error_bits |
| stage_16to8 | half registered in stream order, then streams 0, 1, 4 and 5 from a falling-edge register and 2, 3, 6 and 7 from a second rising-edge register | every stream one cycle later, same pad order |
| lane_logic | four word-enable registers in step, one for each group of modules | none |
| training_loop, state | one-hot, so that every write and every next-state term takes a single flip-flop | none |
| training_loop, SUM cycles | one-hot shift register (sum_step) in place of the 4-bit count | none |
| lane_registers, read port | address decoded into a registered one-hot select, read data an AND-OR of the selected registers | read data two cycles after the address |

The last three rows came after the run at commit 561faf5, which left three endpoints between -4.19 and -2.30 ps, each behind the decode of a 4-bit state or address (Earlier runs). Of the 103 register endpoints within 30 ps of failing at the slow corner in that run, 81 were in the training loops behind the same decodes (held_code, offset, rotation, tally, steps, the pair's offsets and codes), so the one-hot state and SUM cycles cover those as well. The other 22 (the interpolator decoders' step lines and the checkers' upper counts) and 61 reset recovery checks within 30 ps were left as they were. The register block's reads now take two cycles from the address, and tb/tb_training.sv waits for them.

The lock decisions are unchanged. A scratch testbench ran the new and the previous training_loop side by side, with each vote drawn from the loop's own step, vote count and code, for 300 trainings (82 locks, 218 time-outs, 13 second attempts). Both gave the same code after every step and the same lock, time-out, rotation and step count. With the lock threshold changed to 22 the same testbench found 31 differing trainings.

For the one-hot state, the scratch testbench compared the training_loop of commit bed9b8a with that of branch main, which has none of the setup changes, for 300 trainings (236 locks, 64 time-outs). Every output went through the same values in the same order, and the new loop's codes came up to 1922 cycles later by the end of a training. With the lock threshold at 22 it found 51 of 60 trainings differing. A second scratch testbench ran the new and the previous lane_registers side by side for 20000 cycles of random writes, addresses and status. The control outputs were the same in every cycle, and the 7430 reads whose registers held still for two cycles gave the previous block's data one cycle later, at all nine addresses.

The testbenches follow the new latencies. tb/training_channel.sv rebuilds a word from the streams one cycle later (the low half now comes with word_enable low at the falling edge), and tb/tb_lane_logic.sv reads the single-error counts 14 cycles after the corrupted word instead of 8. Streams are still read on the falling edge, where the 270 degree launch flops take streams 0, 1, 4 and 5. The cosimulation test (tests/test_rtl.py) measures the launch of those streams from the falling clock edge, and it drops rows with a repeated time from the ngspice output, which prints the time with four digits and repeats it in the short steps around a falling-edge launch.

## Results

The run was `nice -n 10 python3 flow/run.py --out /tmp/logic-flow-run1 --write-delays stream_delay_run1.txt` on a copy of the flow inputs of commit d053d42 (RTL, configuration and constraints, with the clock uncertainty), on eight cores beside single Icarus runs of the logic bench and one OpenROAD timing session. flow/stream_delay.txt was the file that it wrote, until the band register moved the stream delays (design note on the lock rule timing with the band register).

| figure | value |
|---|---|
| setup_slack_ps | 1.73 (slow), 149.38 at the fast corner |
| hold_slack_ps | 18.88 (fast), 58.13 at the slow corner |
| route_violations | 0 (1524, 63, 24 and 0 after iterations 0 to 3) |
| stream_clock_to_q_slow_ps | 307.98, latest of the eight streams (streams[5], from the falling edge) |
| stream_clock_to_q_fast_ps | 136.34, earliest of the eight streams (streams[7], from the rising edge) |
| stream_delay_drift_ps | 3.99 against the file of the run at commit 951dcaa |
| wall time | 23 min 30 s (1410 s), 9.9 min of it in the detailed router |
| CPU time | 68 min (4056 s) |

Setup and hold meet at both corners with the clock uncertainty and the 5 % derate. The worst setup endpoint is loop B's low_code[3] (1.73 ps), the low-nibble add of the lock rule's pair code, followed by the centre and high codes of the same loop (10.45 and 11.37 ps). At the slow corner 79 register endpoints lie within 30 ps: 26 of them are the register block's copy of the error count (loaded from the address port's decode), 16 the PRBS31 checker's flagged bits (from the loopback port), and the rest the register block's reset code and tap and the training loops' offsets and codes. No reset recovery check is within 30 ps.

The uncertainty took about 5 ps from every full-cycle path, and the RTL of the same commit added the whole-code lock rule (design note on the training lock at a whole-code flip), the status flag, the count copy and the watchdog. The word logic therefore stays on the 2 GHz clock with its word enables. A timing of the globally routed design with placement parasitics (OpenROAD on 5_1_grt.odb, with the derate) had shown -12.94 ps on registers.reset_code_a[3] and 34 failing endpoints, most of them the count copy, the reset code and the tap behind the address decode, but the routed design met them all.

### Run at commit 951dcaa

The run was `python3 flow/run.py --out build/flow --write-delays flow/stream_delay.txt --image doc/flow_layout.png` on the flow inputs of commit 951dcaa (RTL, configuration and constraints), without clock uncertainty, on eight cores beside four ngspice runs of other work (load average 5 to 12).

| figure | value |
|---|---|
| setup_slack_ps | 4.58 (slow), 163.70 at the fast corner |
| hold_slack_ps | 12.01 (fast), 42.88 at the slow corner |
| route_violations | 0 (1350, 61, 7, 1, 1 and 0 after iterations 0 to 5) |
| stream_clock_to_q_slow_ps | 311.24, latest of the eight streams (streams[4], from the falling edge) |
| stream_clock_to_q_fast_ps | 140.33, earliest of the eight streams (streams[7], from the rising edge) |
| cells after synthesis | 5773, 882 um² |
| wall time | 20 min 49 s (1249 s), 9.5 min of it in the detailed router |
| CPU time | 56 min (3384 s) |

The flow bench of the sign-off run of commit 1d4cc40 printed the same figures, 3038 s after its start beside the other benches at nice 10 (3539 CPU seconds). A second run of the same inputs in another folder (`python3 flow/run.py --out /work/runs/flow_repeat`, 1401 s beside the same kind of load) printed the same slacks, violations after each iteration and stream delays, to the last digit.

Setup and hold met at both corners. The code writes are registered in the register block, so the override pulses and their code reach the loops a cycle after the port, and the two endpoints behind the port's decode of the run below are gone. The worst setup endpoint was loop B's tally (4.58 ps), and 23 register endpoints lay within 30 ps at the slow corner, most of them in the training loops. No reset recovery check is within 30 ps. The setup margin of the flow went from 25 to 40 ps, because the 5 % late derate on a path of about 600 ps and the early derate on the capture clock's latency together take about 35 ps, which the flow's own repair does not see.

The flow now runs on eight cores (NUM_CORES = 8). The detailed router gave the same 1230 violations after its first iteration on eight cores as on two for the RTL of commit 22c661c, in 3.7 minutes instead of 9.7, and the whole flow takes about 21 minutes on a loaded machine instead of 32 to 63. That leaves room in the CI run for the planted layout fault, which runs the flow once more.

### Run at commit bed9b8a

The run was `nice -n 10 make flow FLOW_ARGS="--write-delays flow/stream_delay.txt --image doc/flow_layout.png"` at commit bed9b8a, on two cores, on a machine shared with other work. For part of it the scratch testbenches and the pytest run shared its two cores.

| figure | value |
|---|---|
| setup_slack_ps | -2.09 (slow), 129.51 at the fast corner |
| hold_slack_ps | 12.87 (fast), 50.00 at the slow corner |
| route_violations | 0 (1230, 77, 22 and 0 after iterations 0 to 3) |
| stream_clock_to_q_slow_ps | 320.65, latest of the eight streams (streams[4], from the falling edge) |
| stream_clock_to_q_fast_ps | 132.93, earliest of the eight streams (streams[7], from the rising edge) |
| wall time | 38 min 45 s (2325 s), 23 min of it in the detailed router |
| CPU time | 61 min (3641 s) |

The three endpoints of the run at 561faf5 met there, and setup failed at the slow corner by 2.09 ps on two endpoints of the code held by loop B.

| endpoint | slack, slow | path |
|---|---|---|
| sequencer.loop_b.held_code[5] | -2.09 ps | register_address[3] through the code-write decode (override_b) into the code selection |
| sequencer.loop_b.held_code[0] | -1.48 ps | the same |

The override pulses were decoded from the register port in the cycle of the write, so this path started 100 ps into the cycle at the input delay. At the slow corner 46 register endpoints and 36 reset recovery checks lay within 30 ps of failing, among them registers.reset_code_a and registers.read_data from the port, the checkers' upper counts and the lock rule's pair codes.

### Earlier runs

The run was `make flow FLOW_ARGS="--write-delays flow/stream_delay.txt --image doc/flow_layout.png"` at commit 561faf5, on a machine shared with other work.

| figure | value |
|---|---|
| setup_slack_ps | -4.19 (slow), fast met |
| hold_slack_ps | 14.54 (fast), 57.08 at the slow corner |
| route_violations | 0 |
| stream_clock_to_q_slow_ps | 287.78, latest of the eight streams (streams[4], from the falling edge) |
| stream_clock_to_q_fast_ps | 129.72, earliest of the eight streams (streams[6], from the rising edge) |
| wall time | 32 min 23 s (1943 s) |
| CPU time | 57 min (3404 s) |

Setup fails at the slow corner by 4.19 ps on three endpoints, and every path meets at the fast corner. All three start at a state or address register and end in a wide selection.

| endpoint | slack, slow | path |
|---|---|---|
| sequencer.loop_b.held_code[6] | -4.19 ps | state decode into the selection of the next code |
| registers.read_data[0] | -3.25 ps | register address decode into the read multiplexer |
| sequencer.loop_a.step_offset[4] | -2.30 ps | state decode into offset plus or minus one |

The groups of the earlier runs are closed. The lock rule, the checker counts and the 270 degree streams no longer appear among the failing endpoints, and streams 0, 1, 4 and 5 arrive 287.78 ps after the falling edge at the slow corner, 212 ps before the next 270 degree edge, which leaves about 196 ps after t_setup. The three paths left need the state decoded ahead of the cycle that uses it (a one-hot copy of the state or registered state flags) and a registered address for the read multiplexer.

Three runs on the way there were stopped once the clock tree or the global route showed their worst paths. The slack below is the flow's own, without derate and before detailed routing.

| commit | RTL | stopped after | worst setup | at |
|---|---|---|---|---|
| 2335adf | lock rule one reversal a cycle, weight tree with a registered weight, falling-edge streams, registered code port, four word enables | clock tree | -801 ps | checker count, a 32-bit ripple of half adders |
| a7b795f | count in low and upper parts, weight tree in registered stages, lock rule ordered and summed over more states | clock tree | -125 ps | lock code, a 7-bit ripple of full adders |
| 988e1b1 | codes a nibble a cycle, sums three bits a cycle, upper count by segments, scan change and step count registered | global route | -3.6 ps | selection of an entry through an 8-way compare |

The run was `make flow FLOW_ARGS="--image doc/flow_layout.png"` at commit df30f75, beside other work on the machine (load average about 5).

| figure | value |
|---|---|
| setup_slack_ps | -2617.26 (slow), -1018.94 at the fast corner |
| hold_slack_ps | 10.84 (fast), 41.37 at the slow corner |
| route_violations | 0 |
| stream_clock_to_q_slow_ps | 294.03, latest of the eight streams |
| stream_clock_to_q_fast_ps | 136.85, earliest of the eight streams |
| wall time | 43 min 12 s |
| CPU time | 79 min (4449 s user, 309 s system) |

Routing and hold close, and setup fails at both corners. The failing endpoints fall into four groups.

| group | endpoints, slow | worst, slow | endpoints, fast | worst, fast |
|---|---|---|---|---|
| training loop state written in CHECK from the lock rule (held_code, offset, state and the rest) | 54 | -2617 ps | 52 | -1019 ps |
| PRBS checker error counts | 64 | -1554 ps | 64 | -486 ps |
| streams[0], [1], [4], [5] at the ports | 4 | -74 ps | 0 | |
| other registers (reversal history, tally, scan votes, PRBS history, stream registers) and the code outputs | 293 | -153 ps | 0 | |

- The lock rule in training_loop sums the strengths of the eight recorded reversals into two totals, one conditional add after another, and compares them with 24 times their counts. All of it lies between the history written in DECIDE and the registers loaded in CHECK, one cycle later, which is about 3 ns of logic at the slow corner. The fix is in the RTL, for example by summing one reversal a cycle in states between DECIDE and CHECK, which a step of at least 40 words can afford.
- prbs_check adds its 16 syndrome bits one after another and then adds the weight to a 32-bit count with saturation in the same cycle. The count changes only on word_enable, every second cycle, so a multicycle path of 2 from the count to itself would hold, but it gains only 500 ps. The count also needs a tree for the weight and a registered weight or a split counter.
- The half-cycle path to the launch flops on the 270 degree phase has 250 ps less t_setup. At the slow corner the logic's clock tree takes 154 ps to the stream registers, the register's clock-to-QN 90 ps, its inverter 20 ps and the port buffer 30 ps, about 294 ps in all. The tree is real delay against the lane's launch flops, so the path needs either less of it (stream registers nearer the clock root, no port buffer) or a stream register on the falling edge of the logic's clock, with one more register stage for streams 2, 3, 6 and 7 to keep the order of the bits.

The hold slack is set by the register bus inputs at the fast corner, whose 0 ps minimum delay the flow meets with a chain of hold buffers.

With the interpolator decoders (66 more flip-flops and their 66 outputs, constrained with the other register outputs), `make flow` on the RTL and constraints of commit 68fb7be gave a setup slack of -2751.83 ps, a hold slack of 11.83 ps and 0 route violations, with the stream clock-to-output at 310.1 ps (slow, latest) and 138.4 ps (fast, earliest). The run took 1828 s of wall time and 3164 CPU seconds, mostly on a quiet machine.

## Cosimulation delay

The lane's cosimulation puts a stream at mid-swing 49 ps after the clock crosses mid-rail (logic clock phase note, section Output constraints for the flow). The routed logic gives 136 to 308 ps from a stream's launching edge, most of it the clock tree, so the d_cosim delay is short of the real logic by 87 ps at the fast corner and 259 ps at the slow corner. flow/stream_delay.txt holds the two routed figures of the latest run for the lane to read, 137.5 and 301.03 ps since the band register (design note on the lock rule timing with the band register). With streams 0, 1, 4 and 5 on the falling edge, even the slow figure leaves them 192 ps ahead of the 270 degree edge that takes them. At commit 951dcaa the figures were 140.33 and 311.24 ps, at commit bed9b8a 132.93 and 320.65 ps, and at commit 561faf5 129.72 and 287.78 ps.

At commit 68fb7be, with every stream on the rising edge, the routed logic gave 137 to 294 ps from the clock port, and a delay taken from the slow figure would have put streams 0, 1, 4 and 5 after the 270 degree edge.

## Run time

In the run under Results, on eight cores, the detailed router took 9.9 of the 23.5 minutes and up to 4.4 GB of memory, and at commit 951dcaa 9.5 of 21 minutes. In the run at commit bed9b8a, on two cores, it took 23 of the 39 minutes and up to 2.7 GB. In the run at commit 561faf5 it took 22 of 32 minutes and up to 3.8 GB, and the global route with its repair took 3.7 minutes.

At commit df30f75 the detailed router took 27 of the 43 minutes and up to 7 GB of memory, and its last iteration (stubborn tiles) alone took 7 minutes to clear the last five violations. The clock tree and global routing steps took another 11 minutes, 7 of them in timing repair, mostly on paths that repair could not close while the lock rule and the checker counts stayed as they were.

## Planted fault

The fault tests/faults/fast_corner_liberty.patch copies the slow corner's Liberty list into FAST_LIB_FILES, a slip that leaves the flow repairing hold at the slow corner only. The timing sessions still read the kit's BC list for the fast corner. Run on a patched copy of commit df30f75 (34 min), the flow bench printed hold_slack_ps = -9.74, at the fast corner from loopback[14] to checker7.history[5], with routing still clean, so the hold row fails.

The sign-off plants it as fast_corner_liberty, caught by the hold_slack row. It runs the flow once more after the benches, which on eight cores fits the CI run's time.
