# Lane registers

The lane logic is configured and read through one synchronous port on the 2 GHz logic clock. A write takes effect at the rising edge at which register_write is high, except that a write to code_a or code_b reaches its training loop one cycle later. Read data is registered, so it appears two cycles after the address. The port has no read strobe, so a read is the presentation of an address. Writes to read-only registers are ignored, and unused addresses (0xa to 0xf) read 0. The registers are reset with the rest of the logic, through the two-flip-flop reset release.

| port | width | direction | use |
|---|---|---|---|
| register_write | 1 | in | write strobe |
| register_address | 4 | in | register address |
| register_write_data | 16 | in | data written |
| register_read_data | 16 | out | data of the address two cycles earlier |

## Map

| address | register | bits | field | reset value | access |
|---|---|---|---|---|---|
| 0x0 | control | 0 | train: writing 1 starts training, reads 1 while the sequencer trains | 0 | write 1 to start, read busy |
| | | 1 | prbs31: PRBS31 when 1, PRBS7 when 0 | 0 | read/write |
| | | 2 | check: the PRBS checker runs while 1 and is held clear while 0 | 0 | read/write |
| 0x1 | code_a | 6:0 | code in use by interpolator A | 92 | read/write |
| 0x2 | code_b | 6:0 | code in use by interpolator B | 108 | read/write |
| 0x3 | reset_code_a | 6:0 | stream A's reset code; B's reset code is this plus 16 | 92 | read/write |
| 0x4 | tap | 3:0 | driver tap weight | 0 | read/write |
| 0x5 | status | 0, 1 | locked_a, locked_b | 0 | read only |
| | | 2, 3 | timed_out_a, timed_out_b | 0 | read only |
| | | 6:4 | rotation_a, the rotation of A's lock | 0 | read only |
| | | 10:8 | rotation_b, the rotation of B's lock | 0 | read only |
| | | 11 | no_pattern: the selected checker has received a run of ORDER zeros since check was set | 0 | read only |
| 0x6 | steps | 7:0, 15:8 | steps of A's and B's last training, scans and retries included | 0 | read only |
| 0x7 | errors_low | 15:0 | PRBS checker error count, bits 15:0, from the copy taken as this address is presented | 0 | read only |
| 0x8 | errors_high | 15:0 | PRBS checker error count, bits 31:16, from the same copy (saturates) | 0 | read only |
| 0x9 | band | 1:0 | tank band, driven to the tank's band input | 1 | read/write |

## Control

A write to control with train (bit 0) set starts training and leaves prbs31 and check as they were, so the mode bits are written only by a write with bit 0 clear. A train write while the sequencer trains is ignored. Training clears the locked and timed-out flags of both streams as it starts, so the status never shows B's outcome of an earlier training while A trains.

## Codes

Until a stream has been trained or written, and after a time-out, its code follows its reset code, so a write to reset_code_a moves code_a at once and code_b to reset_code_a + 16 (modulo 128). The reset codes are where training starts, not working codes: data is sent only after both streams have locked, because at the slow corner the reset codes put the retimers' samples near the data edges and the stream at the pad breaks. After a lock the code holds the lock code, and a write to code_a or code_b holds the written code until the next training. Code writes are dropped while the sequencer trains and in the cycle after a train write. Each code is decoded into its interpolator's quadrant and step lines, which leave the logic as quad_a, steps_a, quad_b and steps_b one clock after the code changes. The code_a and code_b outputs carry the codes themselves, and tap drives the driver's tap lines.

The reset code is the parameter RESET_CODE_A of lane_logic, which passes it to the register block, the sequencer and both interpolator decoders.

## Tank band

The band is written once at power-up with the tank's band choice, before training, and the band output of lane_logic holds it as a static level. The band choice counts the tank only once the tank's regulator has settled, no earlier than 20 us after a ramp of vdd of at most 2 us begins (CODAT transmitter lane datasheet, Operation). Until then the tank can stop, and with it the logic clock and this port, or run off its settled frequency, so that an earlier count can write a band that misses 8.0 GHz.

## Training recovery

The training state of each loop is one-hot. A state with no bit set returns home in the next cycle with the timed-out flag set. The sequencer counts the words of each loop's training, and after 8192 words, well beyond the longest training of 128 steps (about 6400 words), it sends both loops home with their timed-out flags set and ends the training.

## Checker

The checker takes the loopback word once a word and counts the bits that break the selected PRBS recurrence. One wrong bit breaks the recurrence at its own place and 6 and 7 bits later (PRBS7) or 28 and 31 bits later (PRBS31), so an isolated bit error counts three. The checker must be started (check written 1) after the returned PRBS has begun, or it counts the change from the reset word as errors. Writing check to 0 clears the count and the no_pattern flag.

An all-zero loopback satisfies every recurrence and counts no error, so the checker also sets no_pattern when the last ORDER bits it received are all zero at a word boundary, which a valid PRBS never holds. A dead or unconnected loopback therefore shows as no_pattern with a count of zero.

The 32-bit count is copied in the cycle in which the address turns to errors_low, and errors_low and errors_high both read that copy, so a carry between the two reads cannot tear the count. Read errors_low and then errors_high. A host that reads errors_low twice must present another address between the reads, because a held address takes no second copy.
