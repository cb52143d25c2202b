# Lane logic in ngspice

The lane logic runs inside ngspice as a d_cosim model on Icarus (simulation "ivlng"). The wrapper lane_cosim (tb/lane_cosim.sv) instantiates lane_logic, takes one input vector and gives one output vector, and writes the PRBS bits that it sends to a text file in the run folder, one bit a line in time order, from the first PRBS word after reset.

| port | width | bits |
|---|---|---|
| control | 2 | clock in [1], reset_n in [0] |
| streams | 8 | mux A windows 0 to 3 in [3:0], mux B windows 0 to 3 in [7:4] |

| plusarg | effect |
|---|---|
| +prbs31 | sends PRBS31 instead of PRBS7 |
| +sent_bits:NAME | writes the sent bits to NAME instead of sent_bits.txt |

## Building and loading

The wrapper is compiled into the run folder before ngspice starts, because ngspice hands sim_args to Icarus as written and Icarus opens them from its working directory, which is the run folder:

```
iverilog -g2012 -o RUN/lane_cosim.vvp tb/lane_cosim.sv rtl/*.sv
```

No codemodel line is needed in a deck. The stock spinit of ngspice 45 loads the code models from /usr/local/lib/ngspice, and d_cosim is in digital.cm there. d_cosim resolves simulation="ivlng" to /usr/local/lib/ngspice/ivlng.so, which loads libvvp.so and ivlng.vpi from the same folder. The model line is

```
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_cosim.vvp"] delay=40e-12
```

and the instance lists the vectors most significant bit first, so the clock comes before reset_n and stream 7 comes first among the outputs.

## Timing through the bridges

The clock and reset enter through an adc_bridge with in_low equal to in_high and 1 ps delays. The streams leave through a dac_bridge with 15 ps edges. The model's delay is the logic's clock-to-Q, and it is applied once. With 40 ps a stream reaches mid-swing 49 ps after the clock crosses mid-rail (measured in the cosimulation bench, checked by its test), close to the kit flip-flop at the typical corner. The lane bench now sets the delay from the routed logic's stream clock-to-output at each corner (note on the lane's stream delay from the routed logic); the cosimulation bench keeps 40 ps.

## Failures met

| what failed | cause | fix |
|---|---|---|
| A plusarg written as +sent_bits=NAME stopped ngspice with "Undefined parameter" | ngspice evaluates text after an equals sign in a .model line as a parameter expression, even inside sim_args | the plusarg takes a colon (+sent_bits:NAME) |
| An earlier sweep of the model's delay seemed to count it twice | the sweep's text substitution also changed the adc_bridge rise_delay and fall_delay | the sweep was rerun on the model's delay alone, which adds once |
