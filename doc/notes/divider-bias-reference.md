# Bias reference current

The bias block is a resistor from vdd into a diode-connected nmos_lvt of 4 fins, and every CML tail mirrors its gate. A 0.2 mA reference does not fit in that diode. Four lvt fins carry 171 uA at a gate voltage of 0.7 V at typical and 129 uA at 0.665 V at the slow corner, so 0.2 mA would need a gate voltage above the supply.

We first set the reference to 50 uA at typical with a 5.6 kohm resistor. The diode then sits at 0.42 V at every corner, because its threshold falls with temperature about as fast as the slow process raises it. The current is (vdd - 0.42 V) / R.

| corner | Iref | Iref x R |
|---|---|---|
| slow | 38 uA | 0.245 V |
| typical | 50 uA | 0.277 V |
| fast | 65 uA | 0.310 V |

A tail of N fins therefore carries about N/4 x 50 uA at typical, somewhat less where its drain sits below 0.3 V. CML swing follows Iref x R, so it moves 12 % either way over the corners instead of the 15 % of the resistor spread plus the supply. That first reference left the 0.2 mA of the plan's budget unused, which the change below mends.

## Reference at 0.2 mA

The diode now has 16 fins and the resistor is 1.4 kohm, so the reference carries 0.2 mA at typical at the same current density as the 4-fin diode did at 50 uA. Every tail mirrors the same gate voltage, so no tail changes. An operating point of the bias block alone with an 8-fin tail (ngspice, schematic, the corner headers of the sign-off run of commit b488965) gave:

| corner | Iref, 4 fins and 5.6 kohm | Iref, 16 fins and 1.4 kohm | vbn, both | 8-fin tail, both |
|---|---|---|---|---|
| typical | 49.5 uA | 198 uA | 0.4229 V | 105.2 uA |
| slow | 38.1 uA | 152 uA | 0.4198 V | 80.3 uA |
| fast | 65.2 uA | 261 uA | 0.4247 V | 139.8 uA |

vbn agreed to within 0.2 uV. The reference's source impedance falls four times, so kickback from the switching tails moves vbn less. The extra 150 uA costs about 0.1 mW, which is 7 fJ a bit at 16 Gb/s.
