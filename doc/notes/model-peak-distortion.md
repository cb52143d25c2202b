# Peak-distortion bound beside the model agreement

The model agreement superposes the model's pulse over the bits that the lane sent, so the
statistical eye itself was never compared with anything. The lane now prints, beside the
agreement, the statistical eye at vanishing noise and jitter (its peak-distortion limit) of the
same far-end pulse and of the crosstalk pulses of the same channel steps, at the model's UI as
the pulse deck measured it (model_unit_interval_ps).

| figure | meaning |
|---|---|
| model_peak_distortion_height_mv | least peak-distortion eye height over 16 aggressor phases a UI apart divided evenly |
| model_peak_distortion_margin_mv | superposed model eye of the lane's bits less that height |

The bound holds every combination of symbols, and the lane's bits only some of them, so the
margin must not be negative. The lane's aggressors run at their own UI, not the lane's, and their
phase against the victim's bits drifts through a run. The bound therefore takes the worst
aggressor phase. Segments join at the smaller margin.

The model's peak_distortion_eye was not in this branch when the lane code was written, and its
tests stand it in. The slow-corner waveforms of the settling note were evaluated once with
statistical_eye at 1 uV of noise and 1 fs of jitter, on the model's 62.5 ps UI, in its place. That
gave a bound of 153.7 mV against a superposed model eye of 177.1 mV in the segment with the
smaller one, a margin of 23.4 mV.
