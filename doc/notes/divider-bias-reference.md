# Bias reference current

The bias block is a resistor from vdd into a diode-connected nmos_lvt of 4 fins, and every CML tail mirrors its gate. A 0.2 mA reference does not fit in that diode. Four lvt fins carry 171 uA at a gate voltage of 0.7 V at typical and 129 uA at 0.665 V at the slow corner, so 0.2 mA would need a gate voltage above the supply.

We set the reference to 50 uA at typical with a 5.6 kohm resistor. The diode then sits at 0.42 V at every corner, because its threshold falls with temperature about as fast as the slow process raises it. The current is (vdd - 0.42 V) / R.

| corner | Iref | Iref x R |
|---|---|---|
| slow | 38 uA | 0.245 V |
| typical | 50 uA | 0.277 V |
| fast | 65 uA | 0.310 V |

A tail of N fins therefore carries about N/4 x 50 uA at typical, somewhat less where its drain sits below 0.3 V. CML swing follows Iref x R, so it moves 12 % either way over the corners instead of the 15 % of the resistor spread plus the supply. The 0.2 mA of the plan's budget is left unused.
