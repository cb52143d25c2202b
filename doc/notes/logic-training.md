# Training logic

The training sequencer (training_sequencer) trains stream A from its reset code and then stream B from A's code plus 16, each with its own bang-bang loop (training_loop). While it trains, the word ahead of the 16:8 stage is the training step (training_pattern), in which stream bit i of a word is STEP[(i + r) mod 8] with the stream's own rotation r. The switch between training and PRBS is made at word boundaries, and PRBS data is never rotated. When B's loop ends the sequencer sends PRBS again.

## One loop

- A step is 8 discarded words and then 32 votes, one edge sample a word. The 8 words cover the interpolator's settling (1.5 ns at most) and about four words from the pattern leaving the logic to the hand-over flip-flop, with one more word in the code and stream registers.
- More than 16 ones of 32 move the code up by one, otherwise down.
- The loop keeps a signed offset from its start code, clamped at 18 codes for A and 8 for B, and drives (start + offset) mod 128.
- At the start code it scans the eight rotations and finds r1, where the majority changes from 0 to 1 as r rises. It tries r1 + 1 first and r1 second. No change in the scan is a time-out.
- A vote that would take the offset past its clamp ends the try. The second try ending that way, or a 129th step (scan steps included), is a time-out: the time-out flag is set and the code returns to the reset code (A's reset code, or A's reset code + 16 for B).
- The loop locks when its last eight reversals lie on two adjacent codes and the votes on one of the two codes average at least 24 of 32 in their own direction. It also locks on the centre of three codes when the reversals straddle it and both outer codes average at least 24 of 32, which a flip at a whole code needs (note on the training lock at a whole-code flip). Votes without timing alternate only by chance, and their average over four votes never reaches 24 of 32.
- In a locking window the reversals alternate between the two codes, so each code holds four votes. The lock code is the weaker of the two, which is the one nearer the flip.
- The rule runs over the 19 cycles from DECIDE to CHECK, one reversal a cycle, and the code port is registered, so the next code of a step reaches the port 19 cycles (9.5 ns) after the step_done pulse, 18 cycles later than when the rule took one cycle.

## Where a lock lands

The first rotation tried (r1 + 1) puts the nearest rising crossing above the start code at the read, and the second (r1) the nearest one below. With 32 codes a bit, the first try locks on any flip up to about 17.5 codes above the start, and otherwise the second try locks on the flip below, at most about 14.5 codes down. A flip of position 4 at 16 codes below the start therefore locks one bit (32 codes) up, on position 5. Both locks put the rising edge of the step at the sampler, and they are equal modulo one tank period (32 codes, one 8 Gb/s bit). The bench checks each lock against the flip of the position that the lock reads.

## Bench

tb/tb_training.sv closes both loops around a case file through tb/training_channel.sv, which rebuilds each stream's word from the stage outputs, finds its rotation, and draws one vote a word from the case entry at the code of two words earlier, returned one or two words later by read position, as the hardware does (note on the training lock at a whole-code flip, section Loop delay of the channel). A bench moves a stream's timing by reading entry code - s. benches/logic_bench.py runs it with the reset test (tb/tb_reset.sv) and the datapath bench (tb/tb_lane_logic.sv), and benches/training.py runs a single training for the lane bench.

Every lock is checked for a code nearest the flip of the position it reads (0.501 codes allowed), a code inside its span, a rotation equal to the one found on the streams, and B - A within 16 plus or minus 3 codes. Every time-out is checked for its flag, no lock, and the code back at its reset value.

| case | timing | expected | result on the synthetic case (A, B) |
|---|---|---|---|
| slot_0 to slot_7 | the case's own, read at each boundary | both lock | 95, 113 at every slot |
| b_next_slot_0, b_next_slot_7 | B read one boundary after A | both lock | 95, 113 |
| span_high | A's flip at reset + 16 | both lock, A on position 4 | 108, 126 |
| span_low | A's flip at reset - 16 | both lock, A one bit up on position 5 | 108, 126 |
| alias_a_far, alias_a_near | A's flip 12 and 3 codes below reset | first try clamps, second locks | 80, 98 and 89, 107 |
| alias_b, alias_b_next_slot | B's flip 3 codes below its start | B's first try clamps, second locks | 95, 109 |
| wrap | reset code written to 120, A's flip at 123 | both lock, B past 127 | 123, 13 |
| stuck_ones, stuck_zeros | no change in the scan | both time out in 8 steps | 92, 108 |
| no_edges | votes at random | both time out at 128 steps | 92, 108 |
| no_edges_b | B at random | A locks, B times out | 95, 108 |
| stuck_a | A stuck at zero | A times out, B trains from 108 | 92, 113 |
| prbs7_checker, prbs31_checker | one bit flipped in the loopback word | flagged at its place, TAP and ORDER bits on, count 3 | 3 and 3 |
| registers | reset values, writes, read-only, override, writes during training | as in the register map | pass |

The logic bench runs on the slow-corner model case (tests/cases/training_ss.hex). The synthetic case (tests/make_training_case.py), on which the table above was made, has its flips at 95.4 (A) and 112.7 (B), 32 codes a bit and 0.3 codes of timing noise. The logic bench takes about 35 CPU seconds.

The lock rule needs a steep flip. With the synthetic case's timing noise raised and three seeds at slot 2, every loop locked at 0.6 and 1.0 codes rms (1.0 codes is 3.9 ps), while at 1.5 codes three of six loops timed out, because one side of the pair then rarely averages 24 of 32. The model assumes 0.5 ps rms of tank jitter (0.13 codes).

## Ports of lane_logic

| port | width | direction | use |
|---|---|---|---|
| clock | 1 | in | 2 GHz, divider 90 degree phase |
| reset_n | 1 | in | asynchronous assertion, released through two flip-flops |
| register_write, register_address, register_write_data, register_read_data | 1, 4, 16, 16 | in, in, in, out | register port |
| edge_a, edge_b | 1 each | in | edge samples from the hand-over flip-flops, read once a word |
| loopback | 16 | in | returned word for the PRBS checker, bit 0 first in time |
| code_a, code_b | 7 each | out | interpolator codes |
| quad_a, quad_b | 2 each | out | registered quadrant lines of each interpolator (quad1 in [1]) |
| steps_a, steps_b | 31 each | out | registered thermometer step lines, s0 in [0] |
| tap | 4 | out | driver tap weight |
| streams | 8 | out | registered, A windows 0 to 3 in [3:0], B windows 0 to 3 in [7:4] |

Yosys (read_slang, generic synth) maps lane_logic to 4484 cells with 652 flip-flops, 66 of them in the two interpolator decoders. Without the decoders it was 4295 cells with 586 flip-flops.

## Failures met

| what failed | cause | fix |
|---|---|---|
| The bench's rotation check failed in three locked cases | it compared with the last rotation found on the streams, and after training a PRBS byte can look like a rotated step | the rotation on the streams is taken when each loop's busy falls |
| Icarus stopped on the lock rule | strong is a SystemVerilog keyword | the flag is named decisive |
| Icarus refused the channel's delay lines | arrays of queues are not supported | fixed arrays shifted by hand |
| The logic bench rejected the datapath bench's output | vvp prints a "$finish called" line, which the strict parser counts as unparsed | the benches end with $finish(0), which prints nothing |
| The case stuck_a failed on the slow-corner model case (B did not lock) | the case left B's timing where the case file put it, 119.6, which is 11.6 codes from B's reset code 108 when A times out, beyond B's 8-code span; on the synthetic case B's flip happened to lie within reach | the case places B's timing 3 codes above B's own reset code, which is what it is meant to test |
