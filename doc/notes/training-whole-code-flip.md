# Training lock at a whole-code flip

The lock rule of training_loop needed its last eight reversals on two adjacent codes. With the flip of the read position at a whole code X, the votes at X are even, so the bang-bang step passes through X in either direction and its reversals land on X - 1, X and X + 1. Eight reversals on one adjacent pair then come only by chance. With the flip of the committed slow-corner case moved half a code up (flip_a = 106.00), a scratch testbench ran 24 trainings over eight read slots and seeds, and 12 of them timed out at 128 steps on A, B or both.

The logic bench never saw this, because every flip of its case lies half-way between two codes, so both codes of a lock pair vote 32 of 32. The same property let the bench pass with the 24-of-32 test dropped, with && for || in it, and with the lock code inverted.

## Fix

The rule now also locks on the centre of three codes. When the two newest reversals lie two codes apart, every one of the eight lies on those two codes or the code between them, and the votes on both outer codes average at least 24 of 32 in their own direction, the loop locks on the centre code. The two-code rule is unchanged. The work stays in the SUM cycles: cycle 0 also adds two to the two newest offsets, cycle 1 finds a straddled centre beside the pair, and the centre's code is added a nibble a cycle with the pair's. The outer sums are judged separately (low_strong, high_strong) and combined in JUDGE.

The same scratch testbench then locked all 24 trainings at code 106 for A and 122 for B, in 30 to 38 steps for A and 17 to 33 for B.

## Bench cases

tb/training_channel.sv moves a stream's timing by part of a code, interpolating between the case's entries, and has a mode in which the votes alternate between two probabilities from code to code and from position to position (so the rotation scan finds a change). A lock must now lie on a code nearest the flip of the position it reads (0.501 codes allowed, for the rounding of a half-code flip), where one code was allowed before.

| case | votes | expected |
|---|---|---|
| flip_whole_code | case table moved up 0.5 codes (flip 106.00) | lock on 106 and 122 |
| flip_fifth_above, flip_fifth_below | moved up 0.7 and 0.3 codes (flips 106.29 and 105.71) | lock on the nearest code |
| alternate_60_40 | 0.6 and 0.4 | time-out of both loops at exactly 128 steps |
| alternate_80_20 | 0.8 and 0.2 | lock |
| alternate_one_strong | 0.97 and 0.35, so only the codes that step up vote strongly | lock on the weak code |
| stuck_ones, stuck_zeros | every vote 1 or 0 | time-out after exactly 8 steps (the scan) |

On copies of the RTL with one change each, the training bench failed as follows.

| change | failing cases |
|---|---|
| 24-of-32 test dropped from the pair rule | alternate_60_40 (both loops locked in 24 and 23 steps) |
| && for \|\| between the two sides of the pair | alternate_one_strong (B timed out) |
| lock code inverted (stronger code of the pair) | span_low, flip_fifth_above, flip_fifth_below |
| empty state left empty | empty_state (returned only through the watchdog) |
| count halves read live, without the copy | count_carry (read 0001fff0 for a count between 0000ffe0 and 00010010) |
| clamp_on_wrapped_code (planted fault) | 16 cases |

## Loop delay of the channel

The channel returns each vote to the edge port a number of words after the word is complete at the stage outputs, and uses the code of an earlier word. Counted from the RTL and the lane's capture path:

- Code: the loop's code register, the decoder's line register (one cycle), and the interpolator's settling of at most 1.5 ns (three cycles), so a code at the code port governs the votes two words later (CODE_LATENCY = 2).
- Votes: from the stage's launch registers, the lane's launch flop (one cycle, on the 90 or 270 degree phase), the mux4 and the sampler (no register), the capture flop (a 4 GHz edge, within a quarter cycle of the decision) and the hand-over flop (the next 90 degree edge). The loop reads edge_a and edge_b directly, at the next edge on which word_enable is high. A vote read in the high half of a word therefore reaches the loop two words after the word is complete (SAMPLE_LATENCY = 2), and one read in the low half, which left the logic a cycle earlier, one word after it.

The channel had both latencies at two words for every position. It now returns the votes of positions 0 to 3 one word sooner. The eight settling words of a step cover either.
