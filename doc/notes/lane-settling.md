# Lane settling

Each lane segment settles for SETTLE_BITS before its bits are compared. The span was set by hand
at 150 bits. The lane now measures in each segment when it has settled, prints the figures below
and fails when the latest of them comes after the span it was given.

| figure | what settles | tolerance |
|---|---|---|
| lane_tank_amplitude_settled_bits | tank peak each half period | 2 % |
| lane_tank_period_settled_bits | tank period | 0.2 % (0.25 ps) |
| lane_far_common_mode_settled_bits | far-end common mode averaged over each tank period | 5 mV |
| lane_far_baseline_settled_bits | midpoint of the median one and median zero of each 16-bit word at the far-end decisions | 5 mV |
| lane_first_bit_arrival_bits | decision of the first bit sent after reset | none |
| lane_settled_bits | the latest of them, rounded up | |

A figure has settled when it stays within its tolerance of the band that it keeps over the last
quarter of the run. The baseline takes medians so that one weak or crossed bit, which the eye
reports, does not read as a late settling. The band, rather than one final value, keeps a steady modulation such as
supply ripple from reading as settling, and a figure that drifts over the whole run settles only
in that last quarter. Each value is timed at the start of the half period, period or word it
describes. The first bit's arrival is the fitted clock run back from the compared span to the UI
that the comparison's latency gives the first bit sent.

## Slow corner

One lane run at the slow corner on the fast ngspice build, with two segments of 150 settling,
500 compared and 30 spare bits. Both segments gave the same figures within 0.01 bit.

| figure | bits |
|---|---|
| tank amplitude | 6.1 |
| tank period | 18.2 |
| far-end common mode | 10.1 |
| first bit sent at the far end | 83.7 |
| far-end baseline | 99.7 |
| lane settled | 100 |

Reset ends at 24 bits, and the logic's first word reaches the far end about 60 bits later. Before
it the driver sends zeros, and the channel remembers that level. The first word's baseline sits
at about -20 mV and the second's at -11 mV, against a final band of -8 to +4.5 mV, so the lane
has settled from the second word. Compared from bit 100 instead of 150, the same waveforms gave a
far-end eye 4.5 mV lower in one segment and the same eye in the other.

SETTLE_BITS stays at 150, half as much again as the slow corner's 100 bits. The first bit's
arrival comes from the reset time and the logic's cycles, which the tuning holds to the same rate
at every corner, and the stream delay, which is longest at the slow corner. The typical and fast
corners were not run with the settling measurement.
