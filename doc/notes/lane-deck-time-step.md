# Lane deck time step

The lane step took about 3100 CPU seconds a corner (2.6 s a bit) in the sign-off run of commit
4bbe56a, more than half of the lane bench, and the whole CI run came to about 92 minutes against
the 90 that it must stay under. The deck ran with a 1 ps step limit, and its log showed why
the step never grew: ngspice sets the truncation-error tolerance (trtol) to 1 instead of 7
whenever the circuit holds XSPICE 'A' devices, and the lane deck holds the logic's d_cosim
bridges and the aggressors' file sources.

## Trial

We ran the lane deck for 200 bits at the typical corner, on the corner header and cell netlist of
a lane bench run of commit a4aea16, with fixed codes (A 40, B 104, tap 14, vtune 0.16 V). All
three runs shared a loaded machine, so only their ratios count. The eye was folded over 70 bits
after 100, on the same fitted clock as in the lane bench (schematic).

| deck | CPU s | time points | far-end eye height | eye width | energy | bit rate |
|---|---|---|---|---|---|---|
| 1 ps limit, trtol forced to 1 | 863 | 14091 | 227.8 mV | 0.938 UI | 1.056 pJ/bit | 16.056 Gb/s |
| 1 ps limit, `set xtrtol=7` | 716 | 12657 | 227.8 mV | 0.938 UI | 1.056 pJ/bit | 16.056 Gb/s |
| 2 ps limit, `set xtrtol=7` | 419 | 6448 | 227.3 mV | 0.938 UI | 1.057 pJ/bit | 16.050 Gb/s |

With xtrtol alone the waveforms stay within 0.7 mV at the far end and 0.15 ps at the tank
crossings. With the 2 ps limit the tank runs 0.04 % slow. This is the trapezoidal rule's own
phase error on an 8 GHz resonance, (omega h)^2 / 12, which grows four times from 1 ps to 2 ps.
The tank is therefore up to 5 ps apart from the 1 ps run by the end of the 200 bits, but the data
are timed by the lane's own divider from the same tank, so the eye does not move. The far-end eye
height moves by 0.2 %, its width not at all, and the energy by 0.05 %. The 0.04 % tuning offset lies
well inside the 0.5 % that the tuning search allows.

## Change

The lane deck sets xtrtol to 7 and takes a 2 ps step limit. The other decks keep their 1 ps
limit, because the interpolator table and the chain deck's flips are read to a fraction of a
picosecond. The wire-study runs of commit a4aea16 were started before the change, so their lane
steps ran with the 1 ps limit and trtol at 1.
