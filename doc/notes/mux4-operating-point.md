# Mux bench operating point

The first mux bench had no operating point. ngspice failed gmin and source stepping whenever a kit DFFHQNx1_ASAP7_75t_R had its clock low at time zero, and separately whenever the edge sampler on the mux output had its clock at mid-rail. A lone flop with its clock high solved at once.

With bench pulses for the phases, starting every phase high was enough. With the phase converters in the bench, p90 and p270 come from one CML pair, so one of the two launch clocks always starts low. The bench therefore starts its transient from zero with uic and skips the operating point. The first 2.5 ns, five phase periods, are left out of the eye. The lane deck has the same hazard for its launch and capture flops, which are clocked from complementary converter outputs.
