# Edge sampler hysteresis

The first sampler drove a NAND SR latch straight from the latch nodes o_p and o_n. A slow input ramp up and down tripped at +3.4 mV going up and near -5 mV going down, a hysteresis of about 8 mV, although every internal node reset fully between decisions. The gate capacitance of a NAND input depends on the state of the NAND's other input, so the load on o_p and o_n differed with the last decision and shifted the next one.

Each latch node now drives one inverter, which sees vdd at every reset and loads its node the same way whatever the last decision was, and a NOR SR latch follows the inverters. The hysteresis is now within the 0.5 mV step of the ramp. Widening the reset devices from 8 to 24 fins alone did not help, but they were kept because they also clear the input nodes faster at the fast corner.

The sampler with the 288-fin input pair and the slvt latch pair keeps the hysteresis within the step at the three corners (-0.49 mV nominal, schematic, commit 7761eea).
