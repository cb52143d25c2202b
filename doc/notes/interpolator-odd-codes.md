# Interpolator: odd codes with one switch a unit

## What failed

To keep one switch a unit, a version joined each follower source to a shared tail through unit
resistors, alternating the units between the p and n followers. The odd unit of the own-phase
network went to the n side and that of the next-phase network to the p side, so the unit count
stayed balanced. At the typical corner every odd code came out 10 to 15 ps early against its
neighbours.

## Cause

A unit resistor's current is the follower source voltage less the tail node over the resistor,
and the source voltage depends on how much current the follower carries. A follower with one
unit sits about 70 mV above one with sixteen, against a unit drop of 0.1 V, so the two odd units
did not carry equal currents and the pair was left with a DC offset of a large part of a unit.

## Fix

The same as for the tail baseline: each weight now sits in the common source of a differential
pair, so a unit feeds both sides of its pair equally and no p-n imbalance exists at any code.
