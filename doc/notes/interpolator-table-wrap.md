# Interpolator table at the wrap

With the interpolator sweep on the transistor tank and divider, the training step failed at the
fast corner in the lane bench run of commit a4aea16. The timing model refused the table: "phase
falls by 0.68 of a step from code 127 to 0 after unwrapping". The lane then had no codes.

## Cause

Two things add at the wrap from code 127 to code 0.

- The interpolator steps back by 1.09 to 1.18 ps at the first code of every quadrant at the fast
  corner (note on the interpolator sweep on the tank and divider). That is 0.30 of a mean step.
- The table's phases were measured on the interpolator deck's tank (8.003 GHz), but the model
  unwrapped them with the divider period of the chain deck's tank (8.02 GHz). The two decks are
  tuned apart, each within 0.5 %. A period 1.1 ps short of the table's own moves the wrap back by
  the same amount, another 0.3 of a step.

The model's check (a fall of half a mean step marks a garbled table) was right to fire on the
sum, but the second half of it was the model's own error.

## Fix

The training step passes the interpolator deck's divider period (interpolator_period_ps), and the
model scales the table to the lane's divider period before unwrapping it. The fall at the wrap
is then the block's own 0.30 of a step, and the check keeps its half-step limit. Run again on
the same corner files, the training locked A at 88 and B at 108, the codes of the sign-off run
of commit 4bbe56a at the fast corner, with both lock errors at -0.5 codes.

The quadrant-edge step back itself is not mended. It is held by the project row
interpolator_monotonic, which is missed at the fast corner.
