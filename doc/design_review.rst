Design review of the lane plan
==============================

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification, the plan and the tool notes. They worked concrete cases by hand, and nothing was
simulated. A second reading of the plan added three cases (S1 to S3). Each row gives the failing case,
its severity, the fix taken (or the reason for none) and the run that covers it. A run named as pending
is not built yet and stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Even-odd with 15 mV on each tail in the worst direction moves the A-to-B hand-over to
       ckp - ckn = 30 mV. A rail-to-rail CMOS tank at 0.665 V gives about 3.6 ps against the 3 ps row,
       and sizing cannot help because the offset is per device.
     - blocker (row)
     - The tank has no tail, so it gives the largest swing a CMOS pair can. The row stays pending with
       three recorded attempts. A trim is later work.
     - Tank-and-driver even-odd bench in the blocks bench, both sign patterns, with the tails-only case
       against 4 asin(30 mV / A) / omega. Attempt 1 gave 4.25 ps at the slow corner, recorded in the
       note on the first even-odd attempt. The row stays pending.
   * - R2
     - Model-trained codes miss the transistor lock, because the model lacks the absolute delay of the
       clock path against the retimer's and sampler's decision instants.
     - blocker
     - A chain deck on transistors (tank, divider, interpolator, converter, mux4, retimer, edge sampler)
       gives the flip code at five codes, and the lane takes its codes from it.
     - Chain deck in the blocks and lane benches at every corner, which prints the flip code, the
       offsets and the sampler votes at five codes. The comparison with the model's lock code is pending with the model.
   * - R3
     - The lane's data were not timed by its own tank, so a 1.75 % frequency error drops bits.
     - blocker
     - The victim's bits come from the RTL in d_cosim, clocked by the lane's own divider. vtune is set
       from a tank run at the lane's own wire loads, and the far-end eye is folded on the tank's crossings.
     - Lane bench, and the make target lane-vtune-offset with vtune set for 8.08 GHz, which gave 0 errors
       in 1037 bits at 16.14 Gb/s (note on the lane with a 1 % frequency error).
   * - R4
     - With an alternating training pattern a fixed-sign vote has stable points only every 64 codes, so
       stream B can lock one bit away.
     - major
     - Step pattern of period 8 bits with a rotation scan, A searches 16 codes each way, B starts at
       A + 16 and searches 8, and each sampler has its own capture flop.
     - Pending with the training logic and its bench.
   * - R5
     - A PMOS tail takes the tank nodes off the rails, and the fixed capacitance is larger than planned.
     - major
     - Tank with no tail, fixed part budgeted at 100 fF a node, varactor at least 1.5 : 1.
     - Tank bench at every corner with wire_tank = 2 (rows tank_reaches_low and tank_reaches_high).
   * - R6
     - The pad swing budget was 10 % high, since the tank-gated tail current dips at every crossing.
     - major
     - Main tail at least 7.5 mA at the tank's peak at the slow corner and at least 6.5 mA mid-UI at
       rscale 0.85. Pad swing is the mid-UI level of 11110000 into 100 ohm with 150 fF pads.
     - Driver bench at the slow corner with rscale 0.85 and 1.15 (row pad_swing).
   * - R7
     - A 70 ps edge is shorter than the 125 ps phase spacing, so the interpolator steps reach 15 to 48 ps.
     - major
     - Near-sinusoidal mixer inputs of at least 110 ps at the fast corner, and degenerated steering
       pairs that stay linear over the whole swing.
     - Interpolator bench over all 128 codes at three corners (rows interpolator_step and
       interpolator_range).
   * - R8
     - The lane bench costs about 31 CPU minutes a corner, so the CI run fits only with corners side by side.
     - major
     - At most 150 bits of settling from initial conditions, 1000 compared bits, one core a bench.
     - CPU seconds of each step printed by the bench and copied from the CI log into the README. The
       lane costs about 1.1 CPU seconds a bit, the lane bench about 35 minutes a corner and the whole
       run 37 minutes. The lane deck saves only the vectors it evaluates, because a slow-corner run
       that kept every node was stopped at 7.8 GB.
   * - S1
     - Applying the training rotation to data scrambles the pad's bit order, and a reference recorded
       after the rotation hides it.
     - major
     - Only the training pattern is rotated. The reference is the PRBS word ahead of the 16:8 stage,
       compared with the far end in the pad's interleaved order.
     - Lane bench (PRBS compare against the words recorded ahead of the 16:8 stage).
   * - S2
     - The rotation scan cannot tell which of two neighbouring rotations has its lock point in reach.
     - major
     - To be built with the training logic: both rotations beside the change are tried before the
       time-out flag is set, and A's search is widened by two codes each way.
     - Pending with the training logic and its bench.
   * - S3
     - The timing from the logic to the launch flops is unconstrained, so a late word reaches streams 2
       and 3 while streams 0 and 1 still carry the previous one.
     - major
     - The logic is clocked on the 90 degree phase, so streams 2 and 3 launch on its own edge and streams
       0 and 1 on the 270 degree edge 250 ps later. The flow is to carry that window as output delays.
     - Lane bench for the clock phase. The flow constraint is pending with the flow.
