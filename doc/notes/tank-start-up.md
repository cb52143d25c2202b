# Tank start-up in the bench

The tank bench first started the oscillation from an operating point computed with the tank nodes held 60 mV apart (ckp at 0.36 V, ckn at 0.30 V). Once the edge samplers were on the tank nodes, that operating point failed at the slow corner: gmin stepping and source stepping both gave up and the transient never began. A 10 mV kick converged at first, but failed again at the slow corner with vtune at vdd after the pair was resized.

The held nodes sit across the inductor, which is a short at DC, so the solver has to carry several milliamperes through the inductor's series resistance while every latch in the load is held with its clock at the common mode, where it is metastable. The solution is poorly conditioned and depends on small changes in the load.

We now start the transient with `uic`. The kick is put on the node capacitances, the inductor starts with no current, and every other node starts at 0 V. The bias line and the CML latches settle within the first 3 ns, which the bench discards. At the typical corner the frequencies at both ends of the tuning range agreed with the run from an operating point to four digits (6.697 and 8.502 GHz), so the start does not move the measurement.
