# Divider start-up

The divider is two master-slave CML stages. The first is clocked by the tank nodes and gives 4 GHz at its slave output (h), and its master output clocks the second stage, whose master and slave give I and Q at 2 GHz with Q a quarter period behind I.

## Feedback polarity

The first netlist of the second stage fed the master from the slave without the crossing. The loop then had no inversion and the two latches held a static state, so I and Q sat at 0.7 V and 0.35 V while the first stage toggled. The master's inputs are now crossed (m2_n is driven by s2_n on the pair that pulls m2_n, and m2_p by s2_p), the same as in the first stage.

## Symmetric state

A simulation has no noise, and a divider whose two sides are exact copies can sit in its symmetric state, with both outputs of each latch at the same level, for as long as it runs. With slvt input pairs of 24 fins, hold pairs of 16 fins and 1.2 kohm loads the symmetric state of the second stage was also stable at the slow corner. Both outputs of each second-stage latch sat near 0.46 V, where the pairs had too little gate drive to regenerate, and a 0.35 V initial imbalance died away. The divider toggled at typical and fast. Before that, lvt pairs of 12 and 8 fins could not even hold the first stage's state through the tank crossings.

We widened the hold pairs to the size of the input pairs and raised the loads so that the first stage swings 0.4 V, which fully switches the second stage's clock pair. The symmetric state is now unstable at all three corners, and a 10 mV initial imbalance on each master starts the divider within the first tank cycles.

Decks that start the tank from initial conditions should also set the two masters. The values below start the divider in its first tank cycle at every corner.

| node | value |
|---|---|
| tank ckp, ckn | 0.36 V, 0.30 V |
| divider m1_p, m1_n | 0.60 V, 0.30 V |
| divider m2_p, m2_n | 0.60 V, 0.30 V |

## Tank crossings

The clock switches of the first stage see the tank sine directly. Near each tank crossing both switches are at 0.33 V and the tail node falls toward 0.1 V, so the tail current dips by about a quarter. The switches are 48 slvt fins so that the dip stays small, and the hold pair carries enough current through the crossing to keep the state.
