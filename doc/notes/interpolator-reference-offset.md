# Interpolator: offset from the common-mode reference

## What failed

The base pair compares the own phase with a common-mode reference taken from the four filter
nodes through 200 kohm each. With a reduced input swing the steps grew instead of shrinking, and
a static test showed an output offset of about a quarter of the signal at code 0.

## Cause

The gates of the 64-fin base devices leak a few nA. Through the 50 kohm of the reference this
is a fraction of a mV on the reference alone, which against a 25 mV input is a phase error of
several degrees, and it varies with the corner.

## Fix

The reference resistors are 20 kohm each with 50 fF to vss, and the pair devices are 32 fins.
The reference offset is now ten times smaller and the reference is still quiet at 2 GHz.

The reference was removed afterwards. Both mixer pairs now compare the filter nodes with each
other, because a reference that settles apart from the filter gave an offset during start-up
(see the note "Interpolator: output offset behind the real divider").
