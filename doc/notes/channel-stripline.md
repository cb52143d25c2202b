# Channel model

The channel is 25 mm of coupled differential stripline in an organic package. The victim pair runs between two aggressor pairs, so the model has six conductors in a row (a1p, a1n, vp, vn, a2p, a2n). Each conductor couples to its neighbours by mutual capacitance and mutual inductance. The dielectric is homogeneous, so far-end crosstalk stays small and near-end crosstalk dominates.

channel/build.py holds the per-unit-length RLGC, fits the skin resistance in scikit-rf so that the victim's differential loss is 8 dB at 8 GHz, and writes the ladder channel/stripline.sp with `python3 channel/build.py`. The same command with `--plot doc/channel_loss.png` draws the loss and pulse plot from ngspice runs of the ladder.

## Line

We set the mode impedances and the dielectric, fix the DC resistance of an 8 um by 5 um copper trace, and solve for the skin coefficient. The inductance matrix is the inverse of the vacuum capacitance matrix over c squared, kept to neighbouring conductors so that the ladder needs K elements only between neighbours.

| quantity | value |
|---|---|
| Dk, tan delta (at 8 GHz) | 3.5, 0.015 |
| dielectric model | wideband Debye from 1 MHz to 2 THz, Dk 3.57 at 1 GHz and 3.46 at 24 GHz |
| odd and even mode impedance at 8 GHz | 50.1 and 58.7 ohm (100 ohm differential) |
| self inductance, pair mutual, neighbour mutual | 309.8, 26.8, 16.2 nH/m |
| self capacitance, pair mutual, neighbour mutual (8 GHz) | 127.0, 10.9, 6.6 pF/m |
| G, self term at 8 GHz | 0.096 S/m |
| R | 425 ohm/m + 1064 ohm/m x (1 + j) x sqrt(f / 1 GHz) |
| R at 1, 8 and 24 GHz | 1489, 3435 and 5638 ohm/m |
| delay | 156 ps |

The skin term carries an internal reactance equal to its resistance, which keeps the line causal. It also raises the mode impedances by about 10% at 8 GHz, so the lossless odd and even impedances are set to 47.5 and 57 ohm.

## Ladder

The ladder has 40 pi segments of 0.625 mm. Each conductor of a segment has its DC resistance, its external inductance (coupled to its neighbours by K) and nine series R parallel L sections with poles from 10 MHz to 1 THz that follow the skin impedance. Every capacitance to ground and between neighbours is split into a main capacitor and six series R-C branches with poles from 10 MHz to 56 GHz, fitted to the Debye permittivity, so that G follows omega C tan delta. The pads add 150 fF a leg to ground at all twelve ports as `{150f*cscale}`. Nothing else in the channel scales with the corner. No termination is inside the subcircuit.

```
.subckt stripline vin_p vin_n vout_p vout_n a1in_p a1in_n a1out_p a1out_n a2in_p a2in_n a2out_p a2out_n
```

The branch values are fitted to the line's loss times sqrt(1 - (theta/2)^2), where theta is the electrical length of a segment, because a lumped section attenuates more than the line it stands for (see the note on ladder lumping).

## Results

All figures below are from tests/test_channel.py and `python3 channel/build.py` at cscale = 1 unless stated. The reference is the scikit-rf twelve-port with 50 ohm single-ended ports, so SDD21 is taken in 100 ohm differential.

| figure | value |
|---|---|
| loss of the bare line at 1, 8 and 24 GHz (scikit-rf) | 2.85, 8.00 and 14.31 dB |
| loss with 150 fF pads at 8 and 24 GHz (scikit-rf) | 8.46 and 16.91 dB |
| loss of the ladder without pads (cscale = 0) at 8 GHz | 8.05 dB |
| largest ladder deviation from scikit-rf, 10 MHz to 24 GHz, with pads | 0.12 dB |
| pulse peak, ladder and IFFT (1 V open circuit, 62.5 ps bit, 15 ps edges) | 0.279 and 0.285 V |
| pulse RMS difference over 2 ns | 0.33% of the peak |
| main and first post-cursor, share of the launched step | 0.57 and 0.12 |
| far-end crosstalk of one aggressor pair, SDD21 from 1 to 16 GHz | at most -42 dB |
| near-end crosstalk of one aggressor pair at 8 GHz | -38.5 dB |
| crosstalk pulse peak of one pair, share of the victim peak | 1.2% |
| peak-distortion sum of both pairs, share of the victim peak | 4.9% |

The ladder's pulse peak is 2% below the IFFT. An IFFT of the ladder's own .ac response gives the same peak as its transient, so the difference comes from the ladder's frequency response above 30 GHz, where the 40 segments approach their cut-off near 80 GHz. The tests hold the peak within 5%, the peak time within 3 ps and the RMS difference below 1%.

The transient costs about 7.7 s for 2 ns at a 1 ps step (0.24 CPU seconds a bit) with the ladder alone.

## Use by the model

`channel_pulse(cscale=..., bit_time=..., edge_time=...)` returns a ChannelResponse of numpy arrays (time, victim, aggressor1, aggressor2). Each is the far-end victim differential voltage for a 1 V open-circuit differential pulse behind 50 ohm a leg on the victim or on one aggressor pair, with every other port loaded by 50 ohm a leg. `channel_network(frequency, pad_capacitance=...)` and `mixed_mode(network)` give the S-parameters. `ladder_ac` and `ladder_pulse` run the generated ladder in ngspice on the same terms.

## Aggressors

channel/aggressors.py writes the aggressor sources as files for the XSPICE filesource model, one line a corner point with the time and the p and n leg voltages. Aggressor 1 carries PRBS15 (x^15 + x^14 + 1) and aggressor 2 PRBS23 (x^23 + x^18 + 1), each from its own fixed register seed, so neither is correlated with the other or with the victim's PRBS7. The levels are open-circuit values of twice the launched swing, so a 50 ohm source a leg launches 0.4 Vppd into the matched line. Edges are linear ramps of 15 ps that begin on the 62.5 ps bit boundaries, and the pair rests at zero differential before the start time.

| function | use |
|---|---|
| write_aggressors(folder, length, start) | writes a1.pwl and a2.pwl and returns their paths and bits |
| write_pwl(path, aggressor, length, start, seed=None, swing=0.4, common_mode=0.0) | one pair |
| filesource_card(name, path, node_p, node_n) | the A instance and .model lines for a bench |
