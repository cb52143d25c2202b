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
     - CPU seconds of each step printed by the bench and copied from the CI log into the note on the
       sign-off run time. The lane costs about 1.1 CPU seconds a bit, the lane bench about 35 minutes a corner and the whole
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
     - Lane bench for the clock phase. The flow carries the window as output delays (note on the logic
       through the stock flow). Streams 0, 1, 4 and 5 now launch on the logic's falling edge, so every
       stream has a whole cycle to its launch flop, and the lane's cosimulation takes the routed
       clock-to-output (note on the lane's stream delay from the routed logic). The stream ports meet
       at both corners, and with the code writes registered the logic meets setup and hold at both
       (note on the logic through the stock flow, section Results).

Second round
------------

After the first lane landed, the training and model sections of the plan were read again against the
lane as built, and its netlists, benches and measurement code were read as at a design review. Short
block simulations back the timing cases, and the rest is reading and arithmetic on the project's own
figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R9
     - Stream A's edge sample had no capture phase. Its output changes 24 to 43 ps after the ckn rise,
       and the slave h of the divider crosses 7 to 8 ps after that rise, so every edge landed inside
       A's output transition.
     - blocker
     - The divider brings out its first-stage master m through its own CML buffer. A kit flip-flop
       captures sampler A on m and another captures sampler B on h, each through a cml_to_cmos, and a
       second kit flip-flop on the logic's clock hands each sample to the logic.
     - Chain deck at every corner prints the setup and hold of both capture flip-flops and of the
       hand-over flip-flops (project row capture_timing, at least 25 ps).
   * - R10
     - The chain deck compared locks with the flip nearest its own centre, so a correct lock could read
       as a 32-code miss, and its reference was the clock crossing, not the sampler's own flip.
     - major
     - The chain is centred on the RTL's reset code and gives A's and B's flips from the captured
       samples. A lock is compared with a flip modulo one tank period. One tank period (one 8 Gb/s
       bit) is 32 codes, so the comparison is made modulo 32 codes, which is stricter than the 16
       codes written in the plan.
     - Blocks bench: RTL lock on the model against the chain's captured flip (project rows model_lock_a
       and model_lock_b, within 2 codes), and the captured votes at the trained codes and four codes
       either side (project rows scan_flip_a and scan_flip_b, sign change within one code).
   * - R11
     - Codes wrap past 127, so clamps written on 7-bit codes have no code between their bounds.
     - major
     - Each loop keeps a signed offset from its start code, clamps the offset and drives
       (start + offset) mod 128. The model's table is unwrapped with the corner's divider period.
     - Logic bench case wrap (reset code 120, B past 127), the planted fault clamp_on_wrapped_code
       (caught by logic_bench), and the model's unwrap tests.
   * - R12
     - Eight sign reversals cannot tell a lock from votes without timing, and the 512-step time-out
       could never fire.
     - major
     - A loop locks only when its last eight reversals lie on two adjacent codes and one of them
       averaged at least 24 of 32 votes. The time-out counts every step, scans and retries included,
       and fires at 128.
     - Logic bench cases stuck_ones, stuck_zeros, no_edges, no_edges_b and stuck_a end in a time-out
       and never in a lock.
   * - R13
     - The logic bench could not build the model itself, since the model needs the chain deck and the
       interpolator sweep of a corner.
     - major
     - The logic bench runs on a model case committed in tests/cases, written by the timing model from
       a named sign-off run. The corner's own training runs in the blocks and lane benches.
     - Logic bench in CI (rows logic_bench, logic_cases, reset_unknowns). The blocks and lane benches
       print the codes that the RTL found at each corner.
   * - R14
     - The far-end eye was folded on the tank's own crossings, so timing error shared by tank and data
       disappeared.
     - major
     - The far-end rows are folded, and the bits decided, on a fixed-rate clock fitted to the tank's
       crossings over the compared span. The tank-folded width and the tank's timing error against the
       fitted clock are printed beside them.
     - Measurement test with a 20 ps wander common to clock and data (about 1.0 UI on the tank fold,
       0.36 UI on the fixed-rate fold). Supply-ripple study at typical (20 mV on vdd at 100 MHz and
       as a 1 Gb/s PRBS square): the tank wanders 18.5 and 35.5 ps peak to peak against the fitted
       clock and the fixed-rate eye narrows to 0.68 and 0.41 UI, with no bit error. The tank needs a
       quiet supply of its own (pending).
   * - R15
     - The interpolator rows came from a stand-in source whose levels are constants calibrated at
       typical.
     - major
     - The sweep runs on the transistor tank and divider with the lane's loads, two interpolators
       half the codes each, every quadrant edge settled for 3 ns. The stand-in deck is removed.
     - Interpolator step of the blocks and lane benches at every corner. Lane bench runs of commit
       a4aea16 (schematic): largest step 4.74, 4.48 and 6.54 ps and range 496, 498 and 501 ps at the
       typical, slow and fast corners. At the fast corner each quadrant's first code stepped back by
       up to 1.18 ps, and the timing model now scales the table to the lane's tank before unwrapping
       it. The sweep now runs in two halves side by side, split at a quadrant edge.
   * - R16
     - The vtune searches returned the end of the range or their last try without checking the
       frequency, and the retimer bench ran at a fixed vtune.
     - major
     - One tuning search serves every bench. It raises when the target lies outside the range or the
       tank ends more than 0.5 % off it. The retimer bench is tuned like the others, and the divider
       bench is tuned on its own deck.
     - Tuning tests (target outside the range, a law that cannot be brought within 0.5 %, both
       slopes), and every block bench at every corner.
   * - R17
     - The even-odd row was measured on a tank loaded by the driver only.
     - major
     - The even-odd, driver-swing and driver-pulse decks load the tank with the lane's own clock
       loads, and the driver bench refuses a deck whose tank loads differ from the tank bench's.
       Attempts 2 (a 10000-fin varactor) and 3 (a 200-fin pair with a 9000-fin varactor) were made
       on that tank and not adopted.
     - Driver step of the blocks bench. On the loaded tank the even-odd figure is 3.37, 3.98 and
       2.86 ps at the typical, slow and fast corners (note on the driver benches with the lane's
       loads). Attempts 2 and 3 gave 3.78 and 3.60 ps at the slow corner. The row stays pending.
   * - R18
     - Measurement code could be fooled without failing: readers by column position, duplicate figures
       that override, seeded sampler runs that read the block file, and tests that pass with a wrong
       decision phase or an unsorted tap search.
     - major
     - Waveforms are read by vector name, a figure printed twice fails, every bench takes its cells from
       the corner netlist (the seeded sampler runs included), and every function behind a row is tested
       with unequal values in both orders.
     - pytest (tests of simulate.run_deck on canned logs, of the readers, of even_odd_figures,
       swing_point, pulse_response, the tap choice and stated_settings, and of the lane evaluation with
       finite edges and a known decision phase).
   * - R19
     - Energy per bit divided by a constant 16 Gb/s.
     - minor
     - Energy divides by the rate of the fitted clock, and the datasheet says what the figure leaves out.
     - Lane bench and its evaluation test at 15.9 Gb/s.
   * - R20
     - Thin margins: divider swing 0.303 V at the slow corner, converter and mux benches driven at
       0.3 V while the interpolator gives 0.225 V, and small negative interpolator steps at the
       quadrant changes.
     - minor
     - The converter and mux benches are driven at the interpolator's least output swing and high
       level from the sweep of the same run, and the driver's pulse and swing decks at the chain
       deck's settled retimer levels. The interpolator's base tails carry 5.4 % more than 16 units,
       so that code 31 stays short of the next quadrant (note on the interpolator step at the quadrant
       edge). The divider's swing is mended by its third attempt (45 fF filters, 4.4 kohm master
       loads, base tails 2.04 kohm, 10 % above 16 units), adopted once the code sources of the chain
       decks set no breakpoints, since a breakpoint on a code step had stopped the vote scan's deck
       (notes on the divider output swing and on the chain deck solver).
     - Project rows divider_swing (at least 0.33 V) and interpolator_monotonic (no negative step) on
       the clock bench. CI run of commit f7d312b (schematic): divider swing 0.408, 0.334 and 0.455 V,
       least step 3.13, 3.44 and 0.59 ps at the typical, slow and fast corners, against -1.18 ps at
       the fast corner before the base tails were raised. The
       crossed corners, run before these changes, are in the document "Crossed corners".

Third round
-----------

After the logic, the model and the flow landed, the benches, the RTL, the model and its measurement
code were read again, and a clean-clone sign-off was run with nothing shared between benches. The
cases below come from that reading and from the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - The sign-off rested on a store of step results in the build tree. The lane, blocks and clock
       benches of a corner took each other's steps from it, a planted fault's copy took every step
       that the fault did not reach from the clean run, and the store's key left out the kit's model
       files.
     - blocker
     - The store is gone. Each step runs in a process of its own once the steps whose figures it reads
       have passed, and each bench runs, at each corner, only the steps behind its own rows there.
       The lane bench carries the capture, training, model-lock and scan rows, because it runs the
       chain, the model and the training itself. The blocks bench runs the tank alone at the typical
       and fast corners. The logic bench and the training compile the RTL into their own run folders.
     - tests/test_codat_bench.py. The clock bench run twice at the slow corner from empty folders
       printed the same figures. The CI run of commit b76aedc on a clean clone took 5569 s with
       nothing shared, and that of commit f7d312b 2999 s, once the lane's driver and model ran on
       its own path; the release run on a second clean clone with nothing copied in is in the note on the
       sign-off run time.
   * - R22
     - The far-end eye labelled each UI by its own sign, so a crossed bit still read as an open eye.
     - major
     - Each UI is labelled by the bit sent at the latency of the PRBS comparison, and the model's eye
       is folded with the same labels (note on the far-end eye labels).
     - tests/test_measure.py and tests/test_lane.py, with one crossed bit whose height comes out
       negative.
   * - R23
     - model_agreement compared two superposed eyes, so the statistical eye was compared with nothing.
       The model's UI was a constant 62.5 ps and the aggressors' level and edge were typed twice.
     - major
     - The lane prints the model's peak-distortion eye of the same pulses and crosstalk pulses beside
       the agreement, and the project row model_peak_distortion holds it at or below the superposed
       eye. The model's UI is the pulse deck's measured period, and the aggressors' level, edge and
       common mode are defined once in channel/aggressors.py (notes on the peak-distortion bound and
       the model's tap search).
     - tests/test_statistical.py (the two limits meet with few cursors, known peak distortion);
       lane bench at every corner.
   * - R24
     - The PRBS checker counted no error on an all-zero input.
     - major
     - A sticky no_pattern status bit is set by a run of ORDER zeros at a word boundary.
     - Logic bench case with the loopback tied low.
   * - R25
     - The 32-bit error count was read in two halves with nothing holding the upper half.
     - major
     - Both halves are read from one copy, taken as the address turns to errors_low.
     - Logic bench case with a carry between the two reads.
   * - R26
     - Every flip of the logic bench's model case lay at a half code, so a weakened lock rule passed.
     - major
     - Cases with the flip at a whole code and at a fifth of a code, alternating votes of 0.6 and 0.4
       (time-out at exactly 128 steps) and 0.8 and 0.2 (lock), stuck cases ending at exactly 8 steps,
       and the channel's loop delay of the hardware. The whole-code flip exposed a lock rule that timed
       out in 12 of 24 trainings, and the loop now also locks on the centre of three codes (note on the
       training lock at a whole-code flip).
     - Logic bench (38 cases); the planted fault clamp_on_wrapped_code still caught.
   * - R27
     - The flow's constraints carried no clock uncertainty.
     - major
     - Clock uncertainty from the divider and converter's duty error, quadrature error and period
       jitter at each corner (note on the logic through the stock flow). Setup stayed positive, so the
       word logic stays on its clock.
     - Flow bench rows setup_slack, hold_slack and route_violations with the uncertainty in place.
   * - R28
     - An empty one-hot training state kept busy high for ever.
     - major
     - An empty state returns home with the time-out flag set, and an 8192-word watchdog in the
       sequencer sends both loops home.
     - Logic bench case that forces the empty state.
   * - R29
     - Benches carried on after a failure with default levels, a default tap or a tuning of their own,
       the pad decks' data skew had no bound, and Sparse 1.3 reruns were recorded only on stderr.
     - major
     - A step whose input failed does not run. The pad decks take the retimer's levels from a short
       retimer deck and raise without them, training raises without the model's tap, the chain and the
       interpolator sweep raise without their tuning, the data skew is bounded at 6 ps, and the
       chain's Sparse 1.3 reruns are printed as chain_sparse_reruns and chain_scan_sparse_reruns.
     - tests/test_codat_bench.py, tests/test_bench_driver.py, tests/test_chain.py,
       tests/test_bench_interpolator.py, tests/test_training.py.
   * - R30
     - The lock error was folded with no rotation, status kept B's flags through A's training, a train
       write rewrote the mode bits, the reset code was written twice and the counter saturation bench
       ran only under pytest.
     - minor
     - The unfolded lock error and the periods it was folded by are printed beside the row figure.
       Training clears both loops' flags, train leaves the mode bits alone, the reset code is the one
       parameter RESET_CODE_A of lane_logic, and the saturation bench runs in the logic bench.
     - Logic bench (case error_count_saturation); lane bench training figures.
   * - R31
     - With passives against transistors the tank misses 8.0 GHz.
     - major
     - A banded tank, not built yet.
     - Pending (tank_crossed_passives).
   * - R32
     - The tank and every tail hang on the raw supply.
     - major
     - A tank regulator with a reference that is not a divider of vdd, not built yet.
     - Pending (supply_ripple_tank).
   * - R33
     - Even-odd stays above 3 ps before trim.
     - major (beyond the specification)
     - A duty trim at the driver, not built yet. The row even_odd is out of reach after three attempts
       and is printed unmet with its best figure.
     - Pending (even_odd).

Fourth round
------------

After the four-band tank and its regulator landed, the new blocks, their benches and the RTL changes
were read again, a clean-clone CI run was made on the stock ngspice (commit 83b8ab2, SIGNOFF OPEN with
38 of 39 spec items, faults 4 of 4, crossed configuration SIGNOFF PASS), and short decks ran the
regulator at both ends of temperature and its output noise. The bench rows added below first ran in
the CI run of commit 39b549e (clean clone, stock ngspice, SIGNOFF OPEN with 41 of 42 spec items and
even_odd the one missed, faults 4 of 4, crossed configuration SIGNOFF PASS), and every one held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R34
     - The regulator ran out of headroom at slow devices, 0 C and 0.665 V (output 47 mV under vdd,
       70 mV more supply moved it 7 mV). Its sram diode reference was uncompensated, so the output
       fell 34 mV (ss) and 38 mV (ff) from 0 to 100 C. The supply rows were held at typical alone.
     - major
     - A sink on the feedback node copies the core's current, which rises with temperature, and takes
       the diode's fall out of the output. The level is 0.565 to 0.592 V at every process from 0 to
       100 C at 0.665 V, with a 1080-fin pass device and the reference and sink filtered at 160 kHz.
       The supply rows are held at tt, ss and ff, each at 0 C and 100 C at 0.665 V.
     - Supply bench (benches/bench_supply.py) at tt, ss and ff at 0.665 V at 0 and 100 C, rows
       tank_supply_pushing, tank_supply_wander and tank_supply_level. CI run of commit 39b549e, worse
       end at tt, ss and ff: pushing 0.076, 0.168 and 0.066 GHz/V and wander 1.91, 1.89 and 1.01 ps,
       with the level under the running tank between 0.565 and 0.592 V.
   * - R35
     - The band is chosen once at power-up, and the band margin row was held at the corner's own
       temperature. The regulated level and the tank's pushing move 1.4 to 1.9 % of frequency from
       0 to 100 C against a margin of 4.2 % at ss, so a die that heats after power-up can leave its
       band.
     - major
     - The band chosen by the power-up rule at one end of temperature must hold 8.0 GHz at the other
       end with vtune retuned in the same band, with 1.5 % to spare.
     - Blocks bench row tank_band_drift at tt, ss and ff (band chosen at 0 C and retuned at 100 C,
       and the reverse); drift tests in tests/test_bench_tank.py. CI run of commit 39b549e: 5.99,
       4.31 and 4.66 % at tt, ss and ff.
   * - R36
     - The regulator's noise alone, through the tank's pushing, gives 0.68 ps (tt) and 0.36 ps (ss)
       rms from 4 MHz to 8 GHz, near or over the 0.5 ps rms that the model assumes for the whole
       tank. No bench carries noise.
     - major
     - Not done. The tank's jitter is to be derived from the noise of the tank, its regulator and the
       bias through the tank's measured sensitivities, and the model run on it.
     - Not covered yet. The supply bench prints the regulator's output noise at 1, 4 and 10 MHz
       (23.0 to 38.8 nV/rtHz over the three processes and both ends of temperature in the CI run of
       commit 39b549e), but no row holds it. The noise bench and a quieter regulator are on branch
       noise-bench. Its CI run of commit c29cdf4 held the jitter row at 0.329, 0.294 and 0.331 ps at
       tt, ss and ff, but its planted fault stopped the bench at ff, so it has not landed (note on
       the noise bench under the reference filter fault, on that branch).
   * - R37
     - The bias core's mirror gate capacitor went to vss, so supply ripple above the core's bandwidth
       landed on the mirrors' gate-source voltage and moved every tail on vbn. The lane ripple study
       had not been run on the product's bias and regulator.
     - major
     - The capacitor goes to vdd through a plate node of its own, strapped to vdd by 10 ohm, whose
       start level the start marker sets (note on the bias mirror gate capacitor).
     - Supply ripple study (make supply-ripple), the lane at typical with 20 mV of 1 Gb/s PRBS ripple,
       far-end eye on the fitted clock and vbn ripple. Run at commit 39b549e on the codes of that
       commit's CI lane run (schematic, fast ngspice build): 0.914 UI on the fitted clock and 201.4 mV
       with the PRBS ripple, 0 errors, and 6.52 mV peak to peak on vbn on the tank deck against 3.56 mV
       with a quiet vdd (23.9 mV with the capacitor to vss, commit 7a98afe).
   * - R38
     - The regulated tank swings less (differential peak 0.620, 0.575 and 0.630 V at tt, ss and ff in
       the CI run of commit 4df1e00), so even-odd rose to 4.58, 4.94 and 4.28 ps and the far-end eye
       fell to 208, 157 and 247 mV. The three recorded attempts were made on the tank on vdd.
     - minor (rows hold but even-odd)
     - The regulated tank's figure is recorded beside the attempts (note on even-odd on the banded,
       regulated tank). The duty trim that takes out the tails' part is not built.
     - Lane bench figures (even_odd_ps and even_odd_tank_diff_peak_v at every corner). CI run of
       commit 39b549e: 5.01, 4.83 and 4.77 ps at tt, ss and ff with a differential peak of 0.590,
       0.584 and 0.589 V. The trimmed row is pending with the duty trim.
   * - R39
     - The flow's clock uncertainty (duty error 6.95 and 7.45 ps, quadrature error 0.38 and 0.43 ps)
       came from the run of commit e0361ef, and nothing compared it with today's converter duty and
       divider quadrature.
     - major
     - The lane bench prints the difference between the constraint file's figures and its own
       measured duty and quadrature errors, held within 0.5 ps.
     - Lane bench row constraint_clock_figures at ss and ff; constraint file and step tests in
       tests/test_lane.py. CI run of commit 39b549e: 0.0035 ps at ss and 0.002 ps at ff.
   * - R40
     - The supply bench's frequency and wander need only a few crossings and read no amplitude, so a
       tank below start-up that rings from its initial kick passed pushing and wander.
     - major
     - Every supply run checks the tank's amplitude and a non-decaying envelope, as the tank bench
       does, and gives no figure otherwise.
     - Supply bench's running_tank check; tests/test_bench_supply.py,
       test_a_decaying_tank_gives_no_figure.
   * - R41
     - The regulated level under the running tank lay 16 mV (tt) and 28 mV (ss, 100 C) below the
       loop's own level at the same average current. The loop's own level had been taken from the op
       after optran's supply ramp, which left the current source of the load at zero, so it was the
       level at no load.
     - minor
     - The op's load is a resistor that draws the running tank's measured mean current, and the
       bench compares the two levels.
     - Supply bench row tank_supply_level (within 5 mV, the larger of 0 C and 100 C at 0.665 V, at
       tt, ss and ff). CI run of commit 39b549e: 0.60, 0.80 and 1.37 mV.
   * - R42
     - The driver bench's search for the stated imbalance and frequency returned after four Newton
       steps without checking its last error, so even-odd could be measured off the stated imbalance
       or off 8 GHz.
     - major
     - The search raises when its last error is outside the tolerance.
     - tests/test_bench_driver.py, test_newton_search_on_the_slow_law_closes_only_with_more_steps.
   * - R43
     - The model agreement divided by the signed transistor eye height, so a closed eye gave a
       negative error that passed the 20 % row, and one test compared a closure with itself.
     - minor
     - The error divides by the magnitude and fails on a closed transistor eye.
     - tests/test_model_agreement.py, test_height_error_fails_on_a_closed_or_garbled_transistor_eye
       and the crossed-bit closure test; the lane's evaluation tests in tests/test_lane.py.
   * - R44
     - The locked even_odd row named its three out-of-reach records by title, while the sign-off
       reads each record as a file, so the row failed as an error.
     - minor
     - The lock was copied again. It names the three attempt notes by path, and the project's own
       stand-in test of that reading is gone.
     - CI runs of commits 4df1e00 and 39b549e: even_odd unmet and recorded as out of reach, spec 38
       of 39 and 41 of 42.
   * - R45
     - The datasheet's lane ports lacked band0 and band1, the README's results were from the run of
       commit f7d312b, two tanks ago, and both documents carried the history of every run.
     - minor
     - Both describe the product as it is, from the CI run of commit 39b549e, and the history is in
       the design notes.
     - Read on a clean clone. Not yet read on one.
   * - R46
     - The documents said neither when the band count may run after power-up nor that the reset
       codes break the stream at the slow corner.
     - minor
     - The datasheet's Operation and the register description say both.
     - Documents only.
