# Lane registers

The lane logic is configured and read through one synchronous port on the 2 GHz logic clock. A write takes effect at the rising edge at which register_write is high, and read data is registered, so it appears one cycle after the address. Every field of a register is written at once. Writes to read-only registers are ignored, and unused addresses (0x9 to 0xf) read 0. The registers are reset with the rest of the logic, through the two-flip-flop reset release.

| port | width | direction | use |
|---|---|---|---|
| register_write | 1 | in | write strobe |
| register_address | 4 | in | register address |
| register_write_data | 16 | in | data written |
| register_read_data | 16 | out | data of the address one cycle earlier |

## Map

| address | register | bits | field | reset value | access |
|---|---|---|---|---|---|
| 0x0 | control | 0 | train: writing 1 starts training, reads 1 while the sequencer trains | 0 | write 1 to start, read busy |
| | | 1 | prbs31: PRBS31 when 1, PRBS7 when 0 | 0 | read/write |
| | | 2 | check: the PRBS checker runs while 1 and is held clear while 0 | 0 | read/write |
| 0x1 | code_a | 6:0 | code in use by interpolator A; a write sets it, and is dropped while training | 92 | read/write |
| 0x2 | code_b | 6:0 | code in use by interpolator B; a write sets it, and is dropped while training | 108 | read/write |
| 0x3 | reset_code_a | 6:0 | stream A's reset code (RESET_CODE_A); B's reset code is this plus 16 | 92 | read/write |
| 0x4 | tap | 3:0 | driver tap weight on tap3 to tap0 | 0 | read/write |
| 0x5 | status | 0 | locked_a | 0 | read only |
| | | 1 | locked_b | 0 | read only |
| | | 2 | timed_out_a | 0 | read only |
| | | 3 | timed_out_b | 0 | read only |
| | | 6:4 | rotation_a, the rotation of A's lock | 0 | read only |
| | | 10:8 | rotation_b, the rotation of B's lock | 0 | read only |
| 0x6 | steps | 7:0 | steps_a, steps of A's last training, scans and retries included | 0 | read only |
| | | 15:8 | steps_b | 0 | read only |
| 0x7 | errors_low | 15:0 | PRBS checker error count, bits 15:0 | 0 | read only |
| 0x8 | errors_high | 15:0 | PRBS checker error count, bits 31:16 (the count saturates) | 0 | read only |

## Codes

Until a stream has been trained or written, and after a time-out, its code follows its reset code, so a write to reset_code_a moves code_a at once and code_b to reset_code_a + 16 (modulo 128). After a lock the code holds the lock code, and a write to code_a or code_b holds the written code until the next training. The codes drive the interpolators directly through the code_a and code_b outputs, and tap drives the driver's tap lines.

## Checker

The checker takes the loopback word once a word and counts the bits that break the selected PRBS recurrence. One wrong bit breaks the recurrence at its own place and 6 and 7 bits later (PRBS7) or 28 and 31 bits later (PRBS31), so an isolated bit error counts three. The checker must be started (check written 1) after the returned PRBS has begun, or it counts the change from the reset word as errors. Writing check to 0 clears the count.
