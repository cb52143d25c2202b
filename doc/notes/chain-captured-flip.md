# Chain deck on captured votes

The chain deck runs the whole transistor lane (spice/lane.sp) without the channel, with both interpolators stepped through codes like register outputs and every stream carrying the training step. A toggle flop on ck90 gives a step of period 1 ns and an inverter its complement, and each of the eight streams is tied to one of the two. Moving a mux's data k bits earlier ties stream j to the step where (j + k) div 4 is even and to the complement where it is odd, which is the training rotation seen from the mux. The deck reads its waveforms by vector name.

## Flip codes

The flip is the code at which the vote read by the logic at the step's rising boundary changes from 1 (data early) to 0 (late) as the code rises. The bench finds it in two runs.

- The locate run holds A at its reset code, read from the register block, and B at that code plus 16, with the data unshifted, for 2.7 ns. From 1.6 ns on it measures the rising transition's offset from its nearest sampler clock crossing, and, from the sampler, capture and hand-over edges, which decisions reach the hand-over flop. The data shift that puts the rising transition on one of them is that stream's rotation. B may take four bits more, which moves its transition by half a pattern period, so that both streams' transitions lie within a quarter period of each other.
- The offset and the interpolator table of the corner predict the code at which the transition meets the clock crossing, nearest the start code. The flip run steps each stream through six consecutive codes from two below that code, rounded. The flip came out 1.5 codes above it at the typical and slow corners of the first lanes, and below it at the slow corner on the redesigned regulator. The first code is read at the first rising transition after 2 ns. Each later code is set 150 ps after the later of the two streams' rising transitions and read at the next one, which gives a pattern period less 150 to 400 ps of settling. A code at step 0 or 1 of a quadrant, which settles over about a nanosecond, is held one period more and read at the second transition. Where a stream's votes keep one sign, the run is repeated from the end that the votes point to, up to three times.
- Each vote is read after the hand-over flop, 100 ps after its output changes, at the decision nearest the rising transition. A transition whose decision does not reach the hand-over flop fails the run.

The flip is placed between the last code that reads 1 and the first that reads 0, interpolated on the share of ones, which with one vote a code is the midpoint. The bench also prints the code where the transition meets the clock crossing, from the offsets of the flip run, and the sampler's lag behind it in ps.

| corner | flip A | flip B | clock crossing A, B | sampler lag A, B | mux slope A |
|---|---|---|---|---|---|
| typical | 82.5 | 98.5 | 81.5, 96.9 | 4.6, 6.5 ps | 0.033 V/ps |
| slow | 105.5 | 121.5 | 103.7, 119.8 | 6.2, 8.0 ps | 0.021 V/ps |

B's flip lies 16.0 codes above A's at both corners.

## Votes after training

vote_scan in benches/chain.py runs the same locate run at the trained codes and then steps A and B together through the trained code and two codes either side (four before the benches stopped sharing results, note on the chain scan reach), two votes a code by default. It prints each code's ones less zeros and the distance from the trained code to the captured sign change, which is reported as 3 when the votes keep one sign over the scan. In a run with four codes either side at the typical corner, with A at 83 and B at 98, A read 1 at 79 to 82 and 0 at 83 to 87, and B read 1 at 94 to 98 and 0 at 99 to 102, two votes each, so both sign changes lay half a code from the given codes.

## Cost

The chain's tank search takes six runs of the tank deck. The locate run simulates 2.7 ns and the flip run about 6.6 ns, or 7.6 ns when a code sits at a quadrant edge. With six to seven of the eight cores busy, the chain step took 626 CPU s at the typical corner (a blocks run whose interpolator step took 1.8 times its time on a lightly loaded machine) and 569 CPU s at the slow corner. The vote scan with two votes a code simulates about 24 ns and took 988 CPU s at the typical corner.

## Failures met

- With the regulator redesigned for every corner and the bias mirror's capacitor on vdd, stream A's flip at the slow corner fell below 81, while its flip run and the one repeat had read 84 to 87 and 81 to 84 (lane bench at ss on the working tree after commit 4df1e00, schematic). The CI run of that commit had already put it at 81.5, at the repeat's edge. A repeat that moves one stream runs the other again too, and stream A's votes at its edge code then changed, so it failed once more with three repeats. With six codes a scan and a repeat moved by five, the edge code was shared by every pair of scans, and its vote changed between them (0 in one, 1 in the next), so the repeats went back and forth. A repeat now moves by half a scan (three codes), the scan starts two codes below the prediction, and it repeats up to three times.

- Zero-volt sources tying the streams to the step made the transient four times slower under KLU (34 CPU s for the first 0.1 ns against 7.5 s). The streams are tied through 1 ohm instead.
- The first prediction of the flip went through the same monotonic check as the old offset interpolation, and the slow corner's interpolator table, which steps back 0.3 ps at codes 64 and 96, failed it. The prediction now takes the zero crossing of the predicted offset nearest the start code and allows such a step.
- A 2 ps step limit in the chain deck moved the tank by 0.04 % and each offset and capture margin by at most 0.2 ps against 1 ps, at two thirds of the CPU time, but the vote scan at the typical corner then stopped with a time step too small at 17.26 ns, at a code change. The same deck with a 1 ps limit ran through, so the deck keeps 1 ps.
