# Lane registers

The lane logic is configured and read through one synchronous port on the 2 GHz logic clock. A write takes effect at the rising edge at which register_write is high, except that a write to code_a or code_b reaches its training loop one cycle later. Read data is registered, so it appears two cycles after the address. Every field of a register is written at once. Writes to read-only registers are ignored, and unused addresses (0x9 to 0xf) read 0. The registers are reset with the rest of the logic, through the two-flip-flop reset release.

| port | width | direction | use |
|---|---|---|---|
| register_write | 1 | in | write strobe |
| register_address | 4 | in | register address |
| register_write_data | 16 | in | data written |
| register_read_data | 16 | out | data of the address two cycles earlier |

## Map

The register map is in the README, under Registers.

## Codes

Until a stream has been trained or written, and after a time-out, its code follows its reset code, so a write to reset_code_a moves code_a at once and code_b to reset_code_a + 16 (modulo 128). After a lock the code holds the lock code, and a write to code_a or code_b holds the written code until the next training. Each code is decoded into its interpolator's quadrant and step lines, which leave the logic as quad_a, steps_a, quad_b and steps_b one clock after the code changes. The code_a and code_b outputs carry the codes themselves, and tap drives the driver's tap lines.

## Checker

The checker takes the loopback word once a word and counts the bits that break the selected PRBS recurrence. One wrong bit breaks the recurrence at its own place and 6 and 7 bits later (PRBS7) or 28 and 31 bits later (PRBS31), so an isolated bit error counts three. The checker must be started (check written 1) after the returned PRBS has begun, or it counts the change from the reset word as errors. Writing check to 0 clears the count.
