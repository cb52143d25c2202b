# Interpolator: tail conductance as a fixed weight

## What failed

The first mixer used four source followers per output, each with its own vbn tail, and set the
weights with switched degeneration resistors between the follower sources (32 - k units across
the own-phase pair, k units across the next-phase pair). The code sweep at the typical corner
gave even steps inside each quadrant but a jump of about 72 ps at every quadrant edge, and each
quadrant spanned only about 53 ps.

## Cause

A FinFET tail at 0.17 V of drain voltage has an output conductance of about 80 uS, nineteen
times the 4.2 uS of one weight unit. Each follower source carries the input signal, so every
tail adds a fixed weight to its pair whatever the code. At k = 0 the next-phase pair still had
about 45 % of the full-scale weight. Because the sign of the own phase flips from one quadrant
to the next, a weight that never goes to zero cannot be continuous across the edge.

A stacked tail and a biased cascode were tried. Both lowered the fixed weight to 3 to 8 % of
full scale, which still left a jump of 5 to 13 ps, and the cascode has no headroom at the slow
corner with the follower sources near 0.2 V.

## Fix

The weights now come from tail current, not from conductance, and each pair has a common
source, so a tail's output conductance only moves the common mode. A pair with no units carries
no current and adds nothing, which makes the quadrant edge continuous by construction.
