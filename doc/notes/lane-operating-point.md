# Lane operating point

The first lane deck asked ngspice for an operating point before the transient. Gmin stepping and source
stepping both failed, and the run stopped with "Transient op failed, timestep too small". The launch
flops are the kit's DFFHQNx1 cells, and a flop whose clock sits low at time zero has no operating point
that ngspice finds. The two launch phases are complementary, so one group of flops is always in that
state.

The lane and chain decks now start with `uic`. The tank starts from a differential kick, the divider's
first latches from a small imbalance, and vbn from its settled level, because its decoupling would
otherwise take over a nanosecond to charge. Everything else starts from zero and settles well inside the
150 bits that the lane leaves before it compares.
