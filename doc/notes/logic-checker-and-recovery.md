# Checker status and training recovery

We found five faults in the register block, the checker and the training state, and fixed each in the RTL. The logic bench has a case for each (tb/tb_training.sv), and the register map (Lane registers) gives the behaviour as built.

## Dead loopback

An all-zero word satisfies every PRBS recurrence, so the checker counted no error when the loopback was tied low, and a dead or unconnected loopback read as an error-free link. A valid PRBS of order ORDER never holds ORDER zeros in a row, so prbs_check now sets a sticky flag (no_pattern) when its primed history of the last ORDER bits is all zero at a word boundary. The flag is cleared with the count when check is written 0, and status bit 11 shows the flag of the selected checker. The history is compared only at word boundaries, so a run of zeros that ends inside a word is caught one word later or not at all if it is shorter than ORDER plus 15 bits, which a stuck loopback never is.

The cases prbs7_loopback_low and prbs31_loopback_low tie the loopback low before the checker starts, so that the change from PRBS words to zeros is not counted. Both read a count of 0 with the flag set.

## Torn count

The 32-bit count was read in two halves with nothing holding the upper half, so a carry between the reads of errors_low and errors_high returned a count wrong by 65536. The register block now copies the whole count in the cycle in which the address turns to errors_low, and both halves are read from the copy. The port has no read strobe, so a held address takes no second copy, and a host reads errors_low and then errors_high. The case count_carry sets the upper count just below a carry into bit 16 as the read begins, with an all-ones loopback adding 16 a word, and checks that the count read lies between the counts before and after the two reads while the upper half changes between them. It read 0000ffe0 with the copy, and 0001fff0 on a copy of the RTL that reads the halves live.

## Empty training state and watchdog

The training state is one-hot. A state with no bit set kept busy high for ever, the sequencer waited for ever, and register writes stayed blocked until reset. The loop now goes home from an empty state in the next cycle, with timed_out set. A loop whose state is intact but stuck would still hold the sequencer, so the sequencer counts the words of each loop's training (in registered segments of 4, 4 and 5 bits, because a 13-bit incrementer is too long a carry chain at the slow corner) and after 8192 words aborts, which sends both loops home with timed_out set and returns the sequencer to idle. The longest regular training is 128 steps of about 50 words, some 6400 words, and the case alternate_60_40 runs both loops to exactly 128 steps with the watchdog in place.

| case | disturbance | result |
|---|---|---|
| empty_state | loop A's state cleared 400 cycles into training | A timed out at its home code, B trained, training ended 2870 cycles after the start |
| watchdog | loop A's last vote held off from 400 cycles into training | both loops timed out at home, training ended 16390 cycles after the start |

## Flags, train bit and reset code

- A new training left B's flags of the previous training in the status register until B's own start. Both loops now clear their locked and timed-out flags on the sequencer's start pulse.
- A train write also wrote prbs31 and check. A write with train set now leaves them alone, so a train write is a self-clearing command.
- The reset code 92 was written in lane_logic and again in the register block, and as defaults in the sequencer and loop. It is now the one parameter RESET_CODE_A of lane_logic, and the modules below take it without a default.

The case control_writes checks the first two: control reads 0006 after a train write following a write of 0006, and 20 cycles into a second training the status flags read 0000 after A locked and B timed out in the first.
