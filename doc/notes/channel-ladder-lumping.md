# Ladder lumping loss

The first ladder took its branch values straight from the per-unit-length R and G of the line. Its differential loss tracked scikit-rf within 0.04 dB up to 4 GHz, but it was 0.20 dB too high at 15 GHz and 0.82 dB too high at 24 GHz, beyond the 0.5 dB allowed.

A pi or T section of electrical length theta attenuates by a factor 1/sqrt(1 - (theta/2)^2) more than the piece of line it stands for. With 40 segments theta is 0.59 rad at 24 GHz, which gives 4.6% more loss, or 0.8 dB on 17 dB. The error grows steeply with frequency and is independent of the skin and dielectric fits.

We now fit the skin sections and the Debye branches to the line's R and G times sqrt(1 - (theta/2)^2), with the DC resistance left as it is. The fit band stops at 40 GHz, where the factor is 0.87. The loss error is then at most 0.12 dB up to 24 GHz with the same 40 segments. The phase of the ladder still lags by about 24 degrees at 25 GHz, which is the lumped dispersion, and the pulse test covers it.

The first fits also weighted the imaginary part of the skin impedance as heavily as the real part, which left 2 to 3% of error in R near 10 GHz. The internal reactance is now weighted by 0.3, since the loss follows the real part, and the Debye fit weights the real and imaginary parts of the permittivity each by its own size, so that tan delta is fitted within 2%.
