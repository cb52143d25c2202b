# Edge sampler operating point

ngspice found no operating point for a bench that held the sampler's clock at mid-rail at time zero, which is where a sinusoid with zero phase starts. The StrongARM is then half reset and the SR latch behind it has no preferred state, and gmin and source stepping both failed.

The benches start the sampler's tank node at its minimum, so the sampler begins in reset. The lane deck should do the same with the initial conditions of the tank, or start the tank with the sampler's clock node low.
