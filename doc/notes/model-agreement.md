# Model agreement with the transistor lane

The lane bench rebuilds its own far-end waveform by superposition of the model's pulses and
compares the eye heights on the same fold (the model description, section "Agreement with the
transistors"). The first comparisons missed by up to 25 %, with the model's eye too low at the
typical and fast corners. Three causes were found in the model's inputs.

## Source impedance

The pad pulses were first put through the channel as if the pad voltage were an ideal source.
The pad was measured across the pulse deck's own load, so the open-circuit source behind the
driver's back termination is the pad voltage times (1 + R_s / R_t) plus R_s C times its slope.
With that source the fast corner went from -25 % to -17.9 %, on the lane waveforms of the
sign-off run of commit 4bbe56a (model, against schematic).

## Data drive of the pulse deck

The driver-pulse deck drove the data and tap pairs from ideal sources swinging 0.3 V below vdd.
In the lane those pairs are driven by the retimers and tap latches, which swing 0.33 to 0.46 V.
The larger swing steers the tail current more completely, and the lane's pad swung up to 19 %
more than the superposition of the deck's pulses at the fast corner. The pulse and swing decks
now take the high level and swing of retimer A from the chain deck of the same run.

The first version of that measurement took the 1st and 99th percentiles of the retimer's outputs.
Those caught the clock's kicks at every latch edge, about 85 mV above the settled high level,
and gave 0.77 V high with 0.52 V of swing at typical, with vdd at 0.70 V. The levels are now the
time-weighted medians of each leg's high and low samples.

| corner | high, percentiles (V) | swing, percentiles (V) | high, medians (V) | swing, medians (V) |
|---|---|---|---|---|
| typical | 0.774 | 0.519 | 0.690 | 0.407 |
| slow | 0.734 | 0.451 | 0.650 | 0.332 |
| fast | 0.801 | 0.554 | 0.730 | 0.462 |

These are the chain decks of the lane bench runs of commit a4aea16 (schematic).

## Result

Lane steps of the lane bench runs of commit a4aea16, on the lane deck of commit 80d7027, compared
with the model step run again on the same corner files with the settled retimer levels. At the
fast corner the codes were trained again with the table scaled to the lane's tank (note on the
interpolator table's wrap). Every lane ran 1180 bits and compared 1027.

| corner | tap code | transistor eye height | model eye height | model_height_error_pct | rms waveform error |
|---|---|---|---|---|---|
| typical | 15 | 226.0 mV | 228.4 mV | 1.1 | 5.1 mV |
| slow | 15 | 174.4 mV | 176.1 mV | 0.9 | 3.7 mV |
| fast | 14 | 266.0 mV | 274.5 mV | 3.2 | 10.1 mV |

The row holds at every corner against at most 20 %. The figures of the latest CI run are in the
datasheet's rows table.
