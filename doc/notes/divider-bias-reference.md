# Bias reference current

The bias block is a resistor from vdd into a diode-connected nmos_lvt of 4 fins, and every CML tail mirrors its gate. A 0.2 mA reference does not fit in that diode. Four lvt fins carry 171 uA at a gate voltage of 0.7 V at typical and 129 uA at 0.665 V at the slow corner, so 0.2 mA would need a gate voltage above the supply.

We set the reference to 50 uA at typical with a 5.6 kohm resistor. The diode then sits at 0.42 V at every corner, because its threshold falls with temperature about as fast as the slow process raises it. The current is (vdd - 0.42 V) / R.

| corner | Iref | Iref x R |
|---|---|---|
| slow | 38 uA | 0.245 V |
| typical | 50 uA | 0.277 V |
| fast | 65 uA | 0.310 V |

A tail of N fins therefore carries about N/4 x 50 uA at typical, somewhat less where its drain sits below 0.3 V. CML swing follows Iref x R, so it moves 12 % either way over the corners instead of the 15 % of the resistor spread plus the supply. The 0.2 mA of the plan's budget is left unused (section Reference at 0.2 mA, not adopted).

## Reference at 0.2 mA, not adopted

A diode of 16 fins with 1.4 kohm carries 0.2 mA at typical at the same current density as the 4-fin diode at 50 uA, so every tail mirrors the same gate voltage. An operating point of the bias block alone with an 8-fin tail (ngspice, schematic, the corner headers of the sign-off run of commit b488965) gave:

| corner | Iref, 4 fins and 5.6 kohm | Iref, 16 fins and 1.4 kohm | vbn, both | 8-fin tail, both |
|---|---|---|---|---|
| typical | 49.5 uA | 198 uA | 0.4229 V | 105.2 uA |
| slow | 38.1 uA | 152 uA | 0.4198 V | 80.3 uA |
| fast | 65.2 uA | 261 uA | 0.4247 V | 139.8 uA |

vbn agreed to within 0.2 uV, and the reference's source impedance falls four times. The extra 150 uA would cost about 0.1 mW, which is 7 fJ a bit at 16 Gb/s.

In the sign-off run of commit 0f1b7b6, which carried this reference, the lanes at the three corners sent 0 errors with far-end eyes of 225.7, 175.3 and 264.4 mV, but the vote scan of the blocks bench at the slow corner stopped with a time step too small at a capture flip-flop (xtoggle.n_m0_g, 9.394 ns into the run), the KLU failure of the note on the chain deck solver. The chain bench now runs such a deck again on Sparse 1.3, but that rerun costs about twice the scan's CPU time at that corner, which the CI run's time cannot take. The reference therefore stays at 50 uA with 4 fins and 5.6 kohm.
