# Timing model on the slow-corner blocks run

The timing model reads the interpolator bench's code-to-phase table and unwraps it with the divider
period of the chain deck's own tank, so that code c + 128 lies one divider period after code c. We
built the first case from the blocks bench at the slow corner of commit 9d31905, run from a clean
export of that commit, when the chain deck still gave its flips from the clock crossing. The committed
case (tests/cases/training_ss.hex) was later written again from the sign-off run of commit 4bbe56a,
with the flips of the captured votes (105.5 for A and 121.5 for B).

Two figures of that run made the model's first check of the table fail. That check refused every
fall of the phase from one code to the next.

| item | value |
|---|---|
| interpolator step into codes 32, 64 and 96 | -0.29, -0.38 and -0.31 ps |
| step out of those codes | 5.46, 5.56 and 5.48 ps |
| table span, code 0 to code 127 | 498.94 ps |
| chain deck's tank, 3 to 8 ns | 8.022 GHz (498.63 ps divider period) |
| tank deck at the chain's vtune (0.1099 V) | 8.000 GHz |
| step from code 127 to code 128 after unwrapping | -0.31 ps |

The interpolator steps back by a few tenths of a picosecond at each quadrant change, and the step
after it is the largest of the table. The chain deck carries more load on its tank than the tuning
deck, so it runs 0.28 % fast at the vtune tuned for 8 GHz. The divider period is then shorter than
the table's span, and the seam from code 127 to code 0 falls too.

We now keep a fall of less than half a mean step (1.95 ps at 8 GHz) and refuse a larger one, which
still catches a swapped, reversed or wrongly unwrapped table. Where the phase steps back, P at the
rising position can cross 0.5 up to three times within about one code, and the expected lock is
the falling crossing nearest the start code. The first case's flips (104.2 for A and 119.9 for B) each lay
about 8 codes from the nearest quadrant change.
