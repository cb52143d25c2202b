# PRBS and 16:8 stage

The lane logic sends a PRBS word of 16 bits every 1 GHz cycle and splits it into two halves on eight 2 Gb/s streams. All its registers run on one 2 GHz clock, the divider's 90 degree phase, and only the launch registers of streams 0, 1, 4 and 5 take its falling edge. The 1 GHz word rate is an enable (word_enable) that toggles every cycle after reset, so the flow times a single clock.

## Patterns

Both generators are Fibonacci recurrences evaluated sixteen bits at a time, with bit 0 of a word first in time. They restart from all ones at reset.

| pattern | polynomial | recurrence | period (bits) |
|---|---|---|---|
| PRBS7 | x^7 + x^6 + 1 | b(n) = b(n-6) xor b(n-7) | 127 |
| PRBS31 | x^31 + x^28 + 1 | b(n) = b(n-28) xor b(n-31) | 2^31 - 1 |

The checker (prbs_check) is self-synchronising. It keeps the last ORDER received bits and flags each bit that breaks the recurrence. One wrong bit breaks it three times (at its own place and TAP and ORDER bits later), so an isolated bit error adds three to error_count. The count is taken through a registered adder tree and follows the flagged bits (error_bits) by five cycles. The checker compares nothing until it has seen one word (PRBS7) or two words (PRBS31), and it must be started after the first PRBS word arrives, or it counts the change from the reset word as errors.

## 16:8 stage

In the cycle in which word_enable is low the stage loads the low half of the current word, and in the next cycle the high half. For a half h, with h[0] first in time, stream i carries h[2i] and stream 4 + i carries h[2i + 1] (i = 0 to 3). Streams 0 to 3 feed mux A's windows 0 to 3 and streams 4 to 7 mux B's, so the pad carries a0 b0 a1 b1 a2 b2 a3 b3, which is h[0] to h[7] in order. Data is never rotated.

Each half is first registered in stream order. Streams 0, 1, 4 and 5 then leave from a register on the falling edge and streams 2, 3, 6 and 7 from a second rising-edge register. The launch flops on the 270 degree phase then take their streams a full cycle after they leave the logic rather than half a cycle (note on logic clock phase and stream launch timing), and every bit reaches its launch flop one cycle later than from a single register, in the same order.

## Ports

The ports of lane_logic, with the register port and the training inputs, are in the note on the training logic.

| module | port | width | direction | use |
|---|---|---|---|---|
| prbs_gen | clock, reset_n, enable | 1 each | in | word loads when enable is high |
| | word | 16 | out | registered, bit 0 first in time |
| prbs_check | clock, reset_n, enable | 1 each | in | word is taken when enable is high |
| | clear | 1 | in | synchronous clear of the history and the count |
| | word | 16 | in | received bits, bit 0 first in time |
| | error_bits | 16 | out | bits of the last word that broke the recurrence |
| | error_count | 32 | out | running count, saturates, five cycles behind error_bits |
| | primed | 1 | out | high once the history is full |
| stage_16to8 | high_half | 1 | in | word_enable, high while the high half is loaded |

## Verification

tb/tb_lane_logic.sv runs the logic for 4096 bits of each pattern, rebuilds the pad order from the streams and compares it with a bit-serial reference. It also checks that both checkers count nothing on clean words and exactly three for one flipped bit, and that no output is unknown once reset has been asserted. The test tests/test_rtl.py compiles and runs it, and runs the cosimulation bench with each pattern.

| check | result |
|---|---|
| PRBS7 through the stage, 4096 bits | 0 mismatches |
| PRBS31 through the stage, 4096 bits | 0 mismatches |
| checkers, clean words (PRBS7, PRBS31) | 0 and 0 |
| checkers, one flipped bit | 3 and 3 |
| unknown outputs after reset | 0 |
| cosimulation, PRBS7, reinterleaved streams against the sent-bits file | 0 errors in 888 bits |
| cosimulation, PRBS31 | 0 errors in 888 bits |

Before the registers and the training logic were added, Yosys (read_slang, generic synth) mapped lane_logic to 140 cells with 81 flip-flops.
