# Planted fault for the statistical eye

The statistical eye row needs a planted circuit fault that the blocks bench catches at the slow
corner. We looked for a slip that a designer could make in the driver or the tank and that
closes the eye below 0.40 UI, and found that the model's own tap choice absorbs most of them.

## Slips tried

Each slip was applied to a copy of the block, and the driver and model steps were run at the slow
corner on the corner header and cell netlist of the sign-off run of commit 4bbe56a. The figures
are model estimates at 1e-12 from the schematic pad pulses of that copy, with 0.5 ps rms jitter
and 1 mV rms noise, against 0.776 UI at tap code 14 for the unchanged lane.

| slip | stat_eye_width_ui | outcome |
|---|---|---|
| tap pairs wired so that the tap adds to the main cursor | 0.576 (tap code 0) | the model turns the tap off, and the eye stays open |
| stream A's data pair drawn with 8000 fins | 0.616 (tap code 15) | absorbed by the tap |
| every data pair drawn with 8000 fins | 0.536 | absorbed |
| driver NMOS pair drawn with 14 fins | 0.568 | absorbed |
| channel ladder without its coupling (K) elements | 0.648 | absorbed |
| both main tails on ckp | none | the even-odd deck fails, so the bench fails before the model |
| tails drawn with 42 fins | none | the tuning search leaves its range, so the bench fails before the model |
| ladder's DC resistance ten times too high | none | the channel generator's fit fails |
| pad and ESD capacitance written as 1.5 pF for 150 fF | 0 (eye closed) | caught by the row |

The slips that crash a step are caught by the bench but not by the row, and the ones that the
tap absorbs leave the row met with margin. The tap-adds slip, the obvious candidate, is absorbed
because the tap code that would cancel the post-cursor now adds to it, and the model picks code
0 instead.

## Fault kept

The pad capacitance slip is kept. The generator writes every pad and ESD capacitance in units of
pF instead of fF, so 150 fF becomes 1.5 pF. With 25 ohm behind it a pad pole sits near 4 GHz, at
the Nyquist frequency, and the eye at 1e-12 closes. The patch is applied to a copy by the
sign-off, `make channel` rebuilds the ladder, and spec:statistical_eye_width fails on the blocks
bench at the slow corner.
