# Unknown-output check in Icarus

The logic's testbench counts every sample at which an output is unknown after reset. Its first version passed the outputs to $isunknown as one concatenation and counted 1130 unknown samples in a run whose outputs were all known when printed.

Icarus 13 returns true from $isunknown on a fully known vector wider than 32 bits. A 40-bit concatenation of zeros was enough to show it, while each part alone gave false. We test the XOR reduction of the concatenation against 1'bx instead, which is unknown exactly when some bit is unknown or high-impedance. The reset test of the logic must use the same form, or check each output on its own, so that it neither passes nor fails for the simulator's reasons.
