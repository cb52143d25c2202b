# CODAT transmitter lane datasheet

CODAT is a 16 Gb/s NRZ transmitter lane for compute chiplets that link to a neighbour across an organic package. It is a pre-layout design on ASAP7 0.7 V FinFETs with predictive models. An 8 GHz LC tank gates the tails of the final 2:1 CML driver directly, and the tank's capacitance absorbs the driver's tail gates, so no clock buffer follows the oscillator. The pad runs at half rate (two 8 Gb/s streams, one on each tank phase) and the muxes at quarter rate (eight 2 Gb/s streams on quadrature 2 GHz phases). A phase interpolator places the mux windows of each 8 Gb/s stream, and the training logic sets its code from an edge sampler on that stream.

The IP is delivered as hand-written SPICE subcircuits wired by one lane top, the SystemVerilog logic, the channel model that it was verified into, and the statistical eye model. No block is drawn yet. Every analog figure in this datasheet comes from schematic simulation in ngspice with estimated wire loads, or from the statistical model, and each says which. The figures are from the CI run of commit f7d312b on a clean clone unless another run is named, in which no bench read another bench's results. That run ended with the verdict SIGNOFF OPEN (not signed off), because one row was missed (see Unmet rows).

## Block diagram

```
 st0..st7 --> launch flops --> mux4 A, B --> retimers A, B --> driver 2:1 --> pad_p, pad_n
 (2 Gb/s)    [ck90, ck270]      ^    |      and tap latches    and tap
                                |    |      [ckp, ckn]         [ckp, ckn], tap3..tap0
                                |    |
                                |    +--> edge samplers A, B --> capture flops --> vote_a, vote_b
                                |         [ckp, ckn]             [m, h, ck90]
                                |
 qa, sa, qb, sb --> interpolators A, B
                                ^
                                | I, Q (2 GHz)
                                |
 vtune --> tank (8 GHz) --> divider /4 --> ck90, ck270, m, h
              |
              +--> ckp, ckn to the retimers, tap latches, edge samplers and driver tails
```

Clock inputs of a block are in brackets. The launch, capture and hand-over flip-flops and the data inverters are the kit's cells, and every other block is a hand-written subcircuit. The retimer of stream A is transparent while ckn is high and holds while the driver selects A on ckp, and stream B is its mirror image. Each tap latch holds its stream's previous bit for the post-cursor tap.

## Ports

### Lane

The lane top is the subcircuit codat_lane in spice/lane.sp.

| port | direction | width | use |
|---|---|---|---|
| vtune | in | 1 | tank tuning voltage from 0 to vdd, into the varactor through 1 kohm inside the tank |
| ck90 | out | 1 | 2 GHz rail-to-rail clock (the divider's 90 degree phase) that clocks the logic, loaded by 2 fF in the lane testbench |
| st0 to st7 | in | 8 | 2 Gb/s rail-to-rail data from the logic's 16:8 stage, st0 to st3 for the four windows of mux A and st4 to st7 for mux B |
| qa1, qa0 | in | 2 | quadrant of interpolator A (code bits 6 and 5), static |
| sa0 to sa30 | in | 31 | step of interpolator A (code bits 4 to 0) as a thermometer code, sa(j) high for every j below the step |
| qb1, qb0, sb0 to sb30 | in | 33 | the same for interpolator B |
| tap3 to tap0 | in | 4 | driver post-cursor tap weight, binary, static |
| pad_p, pad_n | out | 2 | CML output with 50 ohm to vdd on each leg |
| vote_a, vote_b | out | 2 | edge samples of streams A and B on ck90, each loaded by one INVx1 in the lane testbench |
| vdd, vss | supply | 2 | 0.7 V supply and ground of every block |

The logic gives each interpolator a 7-bit code (a quadrant and one of 32 steps), and its decoders bring each code out as the quadrant bits and the 31-line thermometer (quad_a, steps_a, quad_b, steps_b), one flip-flop a line, one 2 GHz cycle after the code. The analog testbenches hold those lines, and the tap lines, from sources through 1 kohm at the levels of the code, as a register output would drive them, and the logic bench checks that the decoders give exactly those levels for all 128 codes.

### Logic

The logic top is the module lane_logic in rtl/lane_logic.sv. It runs on the 2 GHz clock with a 1 GHz word enable and carries a 16-bit word.

| port | direction | width | use |
|---|---|---|---|
| clock | in | 1 | 2 GHz, from ck90 |
| reset_n | in | 1 | asynchronous reset, released on the clock through two flip-flops |
| register_write | in | 1 | write strobe |
| register_address | in | 4 | register address |
| register_write_data | in | 16 | data written |
| register_read_data | out | 16 | read data, registered, two cycles after the address |
| edge_a, edge_b | in | 1 each | edge samples, from vote_a and vote_b |
| loopback | in | 16 | returned word for the PRBS checker, bit 0 first in time |
| code_a, code_b | out | 7 each | interpolator codes |
| quad_a, quad_b | out | 2 each | quadrant lines of each interpolator, to qa1, qa0 and qb1, qb0 |
| steps_a, steps_b | out | 31 each | thermometer step lines of each interpolator, bit j to sa(j) and sb(j) |
| tap | out | 4 | driver tap weight, to tap3 to tap0 |
| streams | out | 8 | data streams, bit k to st(k) |

No receiver is part of the IP. The lane testbench ties loopback to 0, and the PRBS7 and PRBS31 checkers are exercised by the logic bench.

## Registers

The register port, the behaviour of the codes and the checker's counting are described in [Lane registers](registers.md). The map is:

| address | register | contents | reset value | access |
|---|---|---|---|---|
| 0x0 | control | train (bit 0), prbs31 (bit 1), check (bit 2) | 0 | read/write, train reads 1 while training |
| 0x1 | code_a | code in use by interpolator A (6:0) | 92 | read/write, a write is dropped while training and in the cycle after a train write, and reaches the loop a cycle late |
| 0x2 | code_b | code in use by interpolator B (6:0) | 108 | read/write, a write is dropped while training and in the cycle after a train write, and reaches the loop a cycle late |
| 0x3 | reset_code_a | reset code of A (6:0), B's is this plus 16 | 92 | read/write |
| 0x4 | tap | driver tap weight (3:0) | 0 | read/write |
| 0x5 | status | locked_a, locked_b (1:0), timed_out_a, timed_out_b (3:2), rotation_a (6:4), rotation_b (10:8) | 0 | read only |
| 0x6 | steps | steps of A's and B's last training (7:0, 15:8) | 0 | read only |
| 0x7 | errors_low | PRBS checker error count, bits 15:0 | 0 | read only |
| 0x8 | errors_high | PRBS checker error count, bits 31:16, saturating | 0 | read only |

## Operation

After reset the logic sends PRBS7 with each interpolator at its reset code. Writing 1 to train starts training. Each 8 Gb/s stream then carries a step of period 8 bits, each edge sampler decides at every bit boundary of its stream, and the loop moves its code by one toward the majority of 32 votes. A loop locks when its last eight reversals lie on two adjacent codes and one of them averaged at least 24 of 32 votes. Stream A trains first, and B starts from A's lock plus 16 codes (half a tank period). A loop that reaches its clamp (18 codes for A, 8 for B) or passes 128 steps sets its time-out flag and returns to its reset code. PRBS is sent again when training ends.

The tap weight is chosen by the statistical model as the code with the widest eye at 1e-12 and written through the register block. In the sign-off run it chose 15, 15 and 14 at the typical, slow and fast corners.

In the sign-off the training RTL runs in Icarus on the timing model of each corner, and the codes that it finds are applied to the transistor lane. The transistor lane carries PRBS7 from the real logic, which runs inside ngspice through d_cosim on the lane's own ck90. It is not trained in closed loop on transistors.

## Operating conditions

| corner | devices | vdd | temperature | R, C and L scale |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | 1.00, 1.00, 1.00 |
| ss | slow | 0.665 V | 100 C | 1.15, 1.15, 1.10 |
| ff | fast | 0.735 V | 0 C | 0.85, 0.85, 0.90 |

The supply is 0.7 V plus or minus 5 %, from 0 to 100 C. Resistors, capacitors and the inductor are ideal, because ASAP7 has no passive devices, and they take the scale factors above (a 15 % spread for R and C, 10 % for L). Rows are judged at the slow corner unless the specification states another, and the rows table gives the corners of each.

- Wire loads are 0.15 fF on every net inside a block and 2 fF on every net from a tank node to a mux, latch, sampler or divider. The tank rows are measured with the tank nets doubled.
- The even_odd row takes a 15 mV threshold offset on each negative-gm, clock and tail device in the worst direction, plus a 5 % amplitude imbalance between the tank nodes. The even_odd_mismatch row takes 8 fixed seeds with 5 mV sigma on every transistor instead.
- The channel is 25 mm of coupled differential stripline with 8 dB of loss at 8 GHz, 150 fF of pad and ESD capacitance on each leg at both ends, and a 100 ohm far-end termination. A pair on each side carries an uncorrelated PRBS from bench sources at 0.4 Vppd with 15 ps edges. The channel is the project's own model, and no compliance with a standard is claimed.

## Results

Every row of the specification and every project row is listed below with its figure at each corner. Each figure carries one of these source tags.

| source | meaning |
|---|---|
| schematic | transistor simulation in ngspice with the kit's predictive models and estimated wire loads, with no layout extracted |
| model estimate | the statistical eye of the [Statistical eye model](model.md), built from the same run's block simulations at the same corner, whose error rates are estimates at 1e-12 that assume 0.5 ps rms Gaussian tank jitter, 1 mV rms Gaussian far-end noise, and the even-odd difference of the same run as a dual-Dirac |
| model against schematic | the model's eye of the exact bits that the transistor lane sent, compared with the transistor eye of the same bits |
| RTL on the timing model | the training RTL in Icarus on the timing model of the corner, which is built from the run's interpolator and chain decks |
| RTL on the timing model against schematic | the lock of that training compared with the flip of the captured votes in the chain deck, which is on transistors |
| RTL in Icarus | the logic bench, on which no corner bears |
| routed logic | the logic of the run's commit through the kit's stock OpenROAD flow, timed at the kit's slow and fast corners with a 5 % derate |

The transistor lane compares 1056 bits at each corner, in two runs of 528 from reset. ngspice's devices are silent in transient, so the PRBS rows prove no low error rate, and every error rate in this datasheet is the model's estimate. The far-end eye is folded on a fixed-rate clock fitted to the tank's crossings over the compared bits, as a reference clock recovery would see it.

<!-- BEGIN ROWS TABLE -->
Generated by `make datasheet` (studies/datasheet_rows.py) from the CI run of commit 10bdb20 (clean clone, stock ngspice).

A figure in parentheses was printed by the bench at a corner where the row is not judged, and takes no part in the margin. An empty cell is a corner where the row is not judged and the run printed no figure. The worst margin is the distance to the nearer limit in the row's unit, at the judged corner where it is least, and it is negative where the row is missed. A flag row has margin 0 when it holds.

### Specification rows

| Row | About | Limit | tt | ss | ff | Worst margin | Source | Status | Reason |
|---|---|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS through pads and channel, every block on transistors, typical corner | at most 0 errors | 0 | (0) | (0) | 0 errors at tt | schematic | met |  |
| prbs_corners | PRBS through pads and channel, every block on transistors, every corner | at most 0 errors | 0 | 0 | 0 | 0 errors at tt | schematic | met |  |
| prbs_length | bits compared with those sent in the transistor lane run | at least 1000 bits | 1056 | 1056 | 1056 | 56 bits at tt | schematic | met |  |
| far_eye_height | far-end eye height, both aggressors on, trained codes | at least 60 mV | (208.3) | 157.2 | (247.3) | 97.22 mV at ss | schematic | met |  |
| far_eye_width | far-end eye width, both aggressors on, trained codes | at least 0.55 UI | (0.9297) | 0.9141 | (0.9297) | 0.3641 UI at ss | schematic | met |  |
| far_eye_width_stretch | far-end eye width on transistors, stretch goal | at least 0.6 UI | (0.9297) | 0.9141 | (0.9297) | 0.3141 UI at ss | schematic | met (stretch) |  |
| energy | energy per bit of the whole lane, tank and dividers included | at most 3.2 pJ/bit | 0.9713 | (0.7047) | (1.309) | 2.229 pJ/bit at tt | schematic | met |  |
| model_agreement | model against transistors on far-end eye height, same bits | at most 20 % | 1.905 | 1.536 | 2.69 | 17.31 % at ff | model against schematic | met |  |
| pad_swing | pad swing into 100 ohm, tap off | at least 0.3 Vppd |  | 0.4295 |  | 0.1295 Vppd at ss | schematic | met |  |
| even_odd | even-odd bit-width difference, tank and driver bench, stated mismatch, before trim | at most 3 ps |  | 4.94 |  | -1.94 ps at ss | schematic | missed | unmet and out of reach: 4.94 ps at the slow corner on the four-band tank in band 1 on its regulator (CI run of commit 10bdb20, schematic, stock ngspice) against at most 3 ps; the three recorded attempts (design notes on even-odd bit width, attempts 1 to 3, which the locked row names) reached 3.60 ps at best on the tank on vdd, with a larger pair that leaves 0.3 % of tuning range at the fast corner and was not adopted; analysis (R1) puts a rail-to-rail CMOS tank at about 3.6 ps and the regulated tank swings less (R38), so a trim of the tail offset is the remaining fix |
| even_odd_mismatch | even-odd bit-width difference, tank and driver bench, worst of 8 fixed seeds with delvtrand sigma 5 mV on every transistor, before trim | at most 3 ps |  | 1.099 |  | 1.901 ps at ss | schematic | met |  |
| interpolator_step | largest interpolator step over all codes | at most 8 ps |  | 7.842 |  | 0.1576 ps at ss | schematic | met |  |
| interpolator_range | interpolator range over all codes | at least 125 ps |  | 492.2 |  | 367.2 ps at ss | schematic | met |  |
| tank_reaches_low | lowest tank frequency in the varactor range, tank-net loads doubled | at most 8 GHz | 7.429 | 7.333 | 7.487 | 0.5128 GHz at ff | schematic | met |  |
| tank_reaches_high | highest tank frequency in the varactor range, tank-net loads doubled | at least 8 GHz | 8.636 | 8.353 | 8.931 | 0.3529 GHz at ss | schematic | met |  |
| statistical_eye_width | statistical eye width at 1e-12, aggressors on (model estimate) | at least 0.4 UI |  | 0.7616 |  | 0.3616 UI at ss | model estimate | met |  |
| crosstalk_cost | eye height lost to crosstalk, stretch goal (model estimate) | at most 15 % |  | 4.819 |  | 10.18 % at ss | model estimate | met (stretch) |  |
| logic_bench | self-checking logic bench around the model, calibration failure case included | at most 0 failures | 0 |  |  | 0 failures at tt | RTL in Icarus | met |  |
| logic_cases | cases run by the logic bench: every read slot, both ends of the search span, and a calibration that cannot succeed | at least 10 cases | 38 |  |  | 28 cases at tt | RTL in Icarus | met |  |
| reset_unknowns | outputs unknown after reset in Icarus | at most 0 outputs | 0 |  |  | 0 outputs at tt | RTL in Icarus | met |  |
| setup_slack | worst setup slack over the slow and fast corners with 5% derate, routed | at least 0 ps | 12.9 |  |  | 12.9 ps at tt | routed logic | met |  |
| hold_slack | worst hold slack over the slow and fast corners with 5% derate, routed | at least 0 ps | 17.28 |  |  | 17.28 ps at tt | routed logic | met |  |
| route_violations | violations left by the detailed router | at most 0 violations | 0 |  |  | 0 violations at tt | routed logic | met |  |

### Project rows

| Row | About | Limit | tt | ss | ff | Worst margin | Source | Status | Reason |
|---|---|---|---|---|---|---|---|---|---|
| tank_band_margin | smaller distance from 8.0 GHz to an end of the varactor range of the band that the power-up rule chooses, as a share of 8.0 GHz, tank-net loads doubled | at least 1.5 % | 7.14 | 4.412 | 6.41 | 2.912 % at ss | schematic | met |  |
| tank_start_gain | small-signal loop gain of the negative-gm pair at the tank's operating point, band chosen by the power-up rule, weaker end of vtune, every clock load on, tank-net loads doubled | at least 3 |  | 3.096 |  | 0.09602 at ss | schematic | met |  |
| divider_swing | least swing of the divider outputs, divider bench, a tenth above the 0.3 V that the interpolators and converters are designed for | at least 0.33 V | 0.4116 | 0.3656 | 0.4216 | 0.03561 V at ss | schematic | met |  |
| interpolator_monotonic | least interpolator step over the 128 codes, quadrant edges included, on the transistor tank and divider | at least 0 ps | 3.108 | 3.243 | 0.2178 | 0.2178 ps at ff | schematic | met |  |
| interpolator_step_clock_path | largest interpolator step over the 128 codes on the clock path's own bench (tank, divider, interpolator) | at most 8 ps | (6.49) | 7.842 | (5.61) | 0.1576 ps at ss | schematic | met |  |
| capture_timing | least setup or hold of the two edge-sample capture flops, chain deck across the captured flip | at least 25 ps | 50.95 | 49.32 | 53.23 | 24.32 ps at ss | schematic | met |  |
| training_lock_a | stream A locked by the RTL's training on the timing model of the corner | at least 1 flag | 1 | 1 | 1 | 0 flag at tt | RTL on the timing model | met |  |
| training_lock_b | stream B locked by the RTL's training on the timing model of the corner | at least 1 flag | 1 | 1 | 1 | 0 flag at tt | RTL on the timing model | met |  |
| model_lock_a | RTL lock of stream A on the model against the chain deck's captured flip, modulo one tank period (32 codes) | -2 to 2 codes | -0.5 | -0.5 | -0.5 | 1.5 codes at tt | RTL on the timing model against schematic | met |  |
| model_lock_b | RTL lock of stream B on the model against the chain deck's captured flip, modulo one tank period (32 codes) | -2 to 2 codes | -0.5 | -0.5 | -0.5 | 1.5 codes at tt | RTL on the timing model against schematic | met |  |
| scan_flip_a | captured votes of stream A change sign within one code of the trained code, chain deck | at most 1 codes | 0.5 | 0.5 | 0.5 | 0.5 codes at tt | schematic | met |  |
| scan_flip_b | captured votes of stream B change sign within one code of the trained code, chain deck | at most 1 codes | 0.5 | 1 | 0.5 | 0 codes at ss | schematic | met |  |
| model_peak_distortion | model eye of the lane's own bits less the model's peak-distortion eye (vanishing noise and jitter) of the same pulses and crosstalk pulses, which no bit sequence can undercut | at least 0 mV | 23.58 | 22.24 | 27.47 | 22.24 mV at ss | model | met |  |
| sampler_offset | rms input offset of the edge sampler over the datapath step's five fixed seeds, each device's threshold shifted by 25 mV over the root of its fin count | at most 5 mV | 4.33 | 4.759 | 4.129 | 0.2408 mV at ss | schematic | met |  |
| stream_delay_current | the lane's cosimulation delay file (flow/stream_delay.txt) against the stream clock-to-output of this run's routed logic, larger difference of the slow and fast figures | at most 5 ps | 0 |  |  | 5 ps at tt | routed logic | met |  |
| tank_supply_pushing | change of the tank's frequency with vdd at fixed vtune and band, tank on its regulator with its clock loads, least-squares slope over runs at nominal vdd and 20 mV either side, each started at the operating point of its own vdd | at most 0.4 GHz/V | 0.1976 |  |  | 0.2024 GHz/V at tt | schematic | met |  |
| tank_supply_wander | peak-to-peak timing error of the tank's crossings against a fitted clock over 20 ns, with 20 mV peak to peak of 1 Gb/s PRBS15 square ripple on vdd from a seeded PWL source, tank on its regulator with its clock loads | at most 8 ps | 1.474 |  |  | 6.526 ps at tt | schematic | met |  |
| tank_supply_start | regulated tank supply 18 to 20 us after a 2 us ramp of vdd from 0 V, with the bias reference, a resistor for the tank's mean current and no initial conditions | 0.57 to 0.61 V | 0.5955 |  |  | 0.01451 V at tt | schematic | met |  |
<!-- END ROWS TABLE -->

At the worst aggressor phase of the model's sweep (see Aggressor phase sweep below) statistical_eye_width is 0.792, 0.776 and 0.808 UI at tt, ss and ff, the same as at the bench's phase 0, with 197.3, 148.3 and 238.3 mV of height (model estimates at 1e-12).

## Unmet rows

One row was missed in the CI run of commit f7d312b. It stands on the pending list with its reason.

- even_odd is 3.98 ps at the slow corner against at most 3 ps. Three recorded attempts ([Even-odd bit width, attempts 1 to 3](notes/even-odd-attempt-1.md)) reached 3.60 ps at best, with a larger pair that leaves 0.3 % of tuning range at the fast corner and was not adopted. Analysis puts a rail-to-rail CMOS tank at about 3.6 ps ([Design review of the lane plan](design_review.rst), row R1), so a trim of the tail offset is the remaining fix. With 5 mV sigma of random mismatch on every transistor the row holds (even_odd_mismatch, 1.91 ps). The locked limits file records the three attempt notes as out of reach, so the sign-off prints the row as unmet and out of reach. On the four-band tank on its regulator the row is 4.94 ps at the slow corner (CI run of commit 10bdb20), because the regulated tank swings less.

divider_swing, a project row, is met: 0.334 V at the slow corner against 0.33 V, with the third attempt of [Divider output swing at the slow corner](notes/divider-output-swing.md) (45 fF output filters, 4.4 kohm master loads, 2.04 kohm interpolator base tails). Its vote scan had stopped at a code step of the scan deck; the code sources now set no breakpoints ([Chain deck solver](notes/chain-deck-solver.md), section on code edges without breakpoints). The faster divider edges took the interpolator's largest step at the slow corner from 4.51 to 6.82 ps, 1.18 ps inside its 8 ps.

## Known limitations

The pending list holds these items beside the unmet rows.

- The tank's start-up loop gain with every load on is 3.10 at the slow corner and 3.08 at slow devices with fast passives. At the other crossing, and at slow_cold and fast_hot_low, the start deck's operating point stops at the regulator's reference core, so the gain there has no figure ([Tank start deck on the regulator at the crossed corners](notes/tank-start-deck-regulator-op.md)). The same stop leaves slow_cold without divider and interpolator figures in the crossed-corners study, and at slow devices with fast passives the divider swings 0.317 V against the 0.33 V held at the locked corners.
- Not a pending item, but open: the supply rows are held at typical alone, at 25 C. The bias output vbn takes most of a supply ripple (24 mV peak to peak on the tank deck for 20 mV of PRBS ripple), although the lane's eye holds with it (section Supply ripple).
- The fixed part of the tank capacitance is 119 to 165 fF a node against a budget of 100 fF. Both tank rows still hold. The loads on the tank and a pair that starts it take about 103 fF at the slow corner, and three recorded attempts saved at most 5.6 fF ([Tank capacitance](notes/tank-capacitance.md)), so this is out of reach.
- The wire study's case with only the tank nets doubled has not been run on the four-band, regulated tank. The case with every wire doubled ran at the three corners (section Wire loads).

The bias reference carries 50 uA against the first-cut budget of 0.2 mA ([Bias reference current](notes/divider-bias-reference.md)), and it no longer stands on the pending list. The edge sampler bench's square wave now changes midway between decisions, and its valid window fails a sampler that never toggles or misses a decision (109.0 ps at the slow corner). The IP has no receiver, and the specification leaves a matching receiver for later work.

## Energy

Energy per bit is the lane's supply current times vdd over the bit rate of the fitted clock. It covers every transistor block of the lane, from the tank, bias and divider to the driver and edge samplers, with the kit's flip-flops. It leaves out the logic, which runs in Icarus, the code and tap lines, which are held by sources, and the aggressors' bench sources. The figures are from the lane bench of the CI run of commit 10bdb20 (schematic), with the tank's regulator on vdd. The specification judges the typical corner, at most 3.2 pJ/bit.

| figure | tt | ss | ff |
|---|---|---|---|
| lane supply current | 24.38 mA | 18.14 mA | 31.79 mA |
| bit rate of the fitted clock | 15.96 Gb/s | 15.97 Gb/s | 15.96 Gb/s |
| energy per bit | 0.9713 pJ/bit | 0.7047 pJ/bit | 1.309 pJ/bit |

## Statistical eye and model agreement

The statistical eye and agreement figures are from the lane bench of the CI run of commit f7d312b, whose model step at the slow corner gave the same figures as the blocks bench's (0.778 UI, 147.9 mV). The model's eye of the lane's own bits lay above the transistor eye at every corner, and above the model's peak-distortion eye of the same pulses.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| statistical eye width at 1e-12, aggressors on | 0.795 UI | 0.778 UI | 0.804 UI | model estimate |
| statistical eye height at 1e-12, aggressors on | 196.9 mV | 147.9 mV | 238.3 mV | model estimate |
| eye height lost to crosstalk | 3.05 % | 4.27 % | 2.46 % | model estimate |
| tap code chosen | 15 | 15 | 13 | model |
| unit interval of the model (pulse deck's measured period) | 62.25 ps | 62.32 ps | 62.20 ps | schematic |
| far-end eye height of the compared bits | 223.4 mV | 176.4 mV | 268.5 mV | schematic |
| model eye height of the same bits, above the transistor eye | 1.17 % | 0.43 % | 3.11 % | model against schematic |
| peak-distortion eye height of the same pulses | 200.3 mV | 151.0 mV | 239.6 mV | model |
| rms difference of the far-end waveforms | 5.11 mV | 3.77 mV | 10.26 mV | model against schematic |

The agreement and its three corrections (source impedance, data drive and retimer levels) are described in [Model agreement with the transistor lane](notes/model-agreement.md), and the peak-distortion bound in [Peak-distortion bound beside the model agreement](notes/model-peak-distortion.md).

## Margins beyond the sign-off corners

### Wire loads

The [Wire study](wire_study.md) ran the lane and block benches on the four-band, regulated tank with every wire doubled (wire_tank = 2 and wire_local = 2) at commit 7a98afe, against runs of the same benches at the bench values and the same commit, all on the fast ngspice build (FARM_NGSPICE=1). Margin is the distance to the nearer limit in the row's unit, negative where the row is missed. Every figure is from the schematic, but the statistical eye width is a model estimate and model_agreement compares the model with the schematic.

| row | corner | margin at bench wires | every wire doubled | change |
|---|---|---|---|---|
| far_eye_height | ss | 97.22 mV | 97.14 mV | -0.08 mV |
| far_eye_width | ss | 0.364 UI | 0.364 UI | 0 |
| pad_swing | ss | 0.130 Vppd | 0.130 Vppd | +0.0006 Vppd |
| even_odd | ss | -1.94 ps | -1.88 ps | +0.06 ps |
| interpolator_step | ss | 0.158 ps | 0.727 ps | +0.569 ps |
| tank_reaches_low | ss | 0.667 GHz | 0.320 GHz | -0.347 GHz |
| tank_reaches_high | ss | 0.353 GHz | 0.881 GHz | +0.528 GHz |
| tank_band_margin | tt | 5.64 % | 2.21 % | -3.43 % |
| tank_start_gain | ss | 0.096 | 0.368 | +0.272 |
| statistical_eye_width | ss | 0.362 UI | 0.362 UI | 0 |
| model_agreement | ss | 18.46 % | 16.89 % | -1.57 % |
| capture_timing | ff | 28.23 ps | 21.37 ps | -6.86 ps |

- The tank rows already run with the tank nets doubled, so the doubled case ran them at wire_tank = 4. The band chosen by the power-up rule can change with the loads, which is why the tank's ends move both ways.
- The lane sent 0 errors in 1056 bits at each corner, and the typical corner's chain and training ran.
- The start-up gain step stopped in its operating point at tt and ff with every wire doubled ([Tank start deck on the regulator at the crossed corners](notes/tank-start-deck-regulator-op.md)). The row stands at the slow corner, where it ran.
- The case with only the tank nets doubled was stopped before its lane and stands on the pending list.

### Crossed corners

The [Crossed corners](crossed_corners.md) study ran every block step but the vote scan on the four-band, regulated tank at four corners that the sign-off lacks, at commit 7a98afe on the fast ngspice build (FARM_NGSPICE=1). Every figure is from the schematic but the two model estimates.

| row | limit | slow_cold (ss, 0.665 V, 0 C, slow passives) | fast_hot_low (ff, 0.665 V, 100 C, fast passives) | slow_fast_passives (ss, 0.665 V, 100 C, fast passives) | fast_slow_passives (ff, 0.735 V, 0 C, slow passives) |
|---|---|---|---|---|---|
| tank band by the power-up rule | | 1 | 2 | 3 | 0 |
| tank_band_margin | at least 1.5 % | 3.98 | 5.23 | 4.20 | 7.59 |
| tank_reaches_low | at most 8 GHz | 7.295 | 7.227 | 7.46 | 7.13 |
| tank_reaches_high | at least 8 GHz | 8.318 | 8.419 | 8.336 | 8.607 |
| tank_start_gain | at least 3 | no figure | no figure | 3.08 | no figure |
| pad_swing | at least 0.3 Vppd | 0.492 | 0.475 | 0.333 | 0.665 |
| even_odd | at most 3 ps | 4.89, missed | 4.40, missed | 4.50, missed | 5.52, missed |
| even_odd_mismatch | at most 3 ps | 0.94 | 1.01 | 1.09 | 0.90 |
| interpolator_step | at most 8 ps | no figure | 4.92 | 5.34 | 7.15 |
| interpolator_range | at least 125 ps | no figure | 497.7 | 495.0 | 491.8 |
| statistical_eye_width (model estimate) | at least 0.4 UI | 0.778 | 0.786 | 0.777 | 0.771 |
| crosstalk_cost (model estimate) | at most 15 % | 3.96 | 3.44 | 4.85 | 2.98 |

The banded tank reaches 8.0 GHz at all four corners with at least 3.98 % to spare, where the single-band tank ran 8.20 to 10.08 GHz and 6.08 to 7.83 GHz at the two passives corners. The start-up gain has no figure at three corners and slow_cold has no divider or interpolator figures, because the start deck's and one divider deck's operating points stop at the regulator's reference core ([Tank start deck on the regulator at the crossed corners](notes/tank-start-deck-regulator-op.md)). At slow_fast_passives the divider swings 0.317 V, below the 0.33 V that the project holds at the locked corners, and the retimer 0.284 V. Both stand on the pending list.

### Supply ripple

The [Supply ripple](supply_ripple.md) study put 20 mV peak to peak on vdd at the typical corner, on the product's tank in band 1 on its own regulator and bias. The lane runs ran only the lane step, at commit 7a98afe, on the band, vtune, codes and tap of a lane bench run at commit 83b8ab2, all on the fast ngspice build (FARM_NGSPICE=1, schematic).

| figure | no ripple | 100 MHz sine | 1 Gb/s PRBS square |
|---|---|---|---|
| far-end eye width on the fitted clock | 0.914 UI | 0.914 UI | 0.914 UI |
| far-end eye height | 208.2 mV | 205.8 mV | 205.5 mV |
| bit errors | 0 in 1027 bits | 0 in 1027 bits | 0 in 1027 bits |
| tank deck timing error against the fitted clock, peak to peak | 0.62 ps | 1.22 ps | 1.31 ps |
| ripple on the bias output vbn, tank deck, peak to peak | 3.3 mV | 17.2 mV | 23.9 mV |

The regulated tank keeps the far-end eye on a fixed-rate clock at the width it has without ripple, where the tank on vdd had closed it to 0.41 UI with the PRBS ripple. The bias output vbn carries the ripple, which moves every tail on vbn, although the eye holds with it.

## Tank band and tank supply

The tank has four bands, set by register 0x9 (bits 1:0, reset 1). Band n adds n x 65 fF on each tank node through two switched capacitors, beside a 6400-fin varactor a node. At power-up every band is counted at both ends of vtune, and the band that holds 8.0 GHz farthest from its ends is written ([Tank bands in the lane](notes/tank-four-bands.md)). The tank runs from a regulator of its own (spice/tank_supply.sp), whose reference is an sram diode on a constant-gm core powered from the regulated output, at about 0.59 V at typical. It runs from vdd, so its current is part of the lane's energy per bit.

| figure | value | run |
|---|---|---|
| band margin, tank-net wires doubled | 4.21 % at ss (band 1), 4.20 % at ss_fast_passives (band 3), 7.59 % at ff_slow_passives (band 0) | blocks bench at ss on commit 45b7b7f, clock bench of signoff/crossed.toml on commit b76bb06 (schematic) |
| start-up loop gain, every load on | 3.10 at ss (band 1), 3.08 at slow devices with fast passives (band 3), no figure at fast devices with slow passives | blocks bench at ss on commit 45b7b7f, crossed-corners study on commit 7a98afe (schematic) |
| tank frequency against vdd | 0.198 GHz/V at tt, at most 0.4 | supply bench at tt on commit b76bb06 (schematic) |
| timing error with 20 mV of 1 Gb/s PRBS ripple on vdd | 1.47 ps peak to peak at tt, at most 8 | supply bench at tt on commit b76bb06 (schematic) |
| regulated level at start | 0.595 V at tt, 0.57 to 0.61 V | supply bench at tt on commit b76bb06 (schematic) |
| regulator decoupling | 200 pF, 0.010 mm² at an assumed 20 fF/um² of thin-oxide MOS decoupling (the density is an assumption, not a kit figure) | spice/tank_supply.sp |

The supply rows, the band margin and the start-up gain of the CI run of commit 10bdb20 are in the rows table. In that run the even-odd difference at ss is 4.94 ps, and the crossed-corner sign-off (signoff/crossed.toml) passed its four rows at both crossings.

## Plots

![channel loss and pulse](channel_loss.png)

Channel model at commit 77d259c, drawn by the channel build from ngspice runs of the ladder against the scikit-rf line. The line and the ladder are unchanged since.

![far-end eye at typical](eye_tt.png)

Far-end eye at the typical corner, folded on the fixed-rate clock and labelled by the bits sent, drawn by `make plots` from the lane bench of the CI run of commit f7d312b (schematic): 223.4 mV and 0.93 UI.

![interpolator steps at the slow corner](interpolator_steps_ss.png)

Phase and step of interpolator codes 0 to 127 at the slow corner, on the transistor tank and divider ([Interpolator sweep on the tank and divider](notes/interpolator-sweep-on-tank-and-divider.md)), drawn from the lane bench of the CI run of commit f7d312b (schematic): largest step 6.82 ps, least step 3.44 ps.

![statistical eye at the slow corner](statistical_eye_ss.png)

Statistical eye and bathtub at the slow corner (model estimate at 0.5 ps rms jitter and 1 mV rms noise), drawn from the lane bench's model step of the CI run of commit f7d312b: 0.778 UI and 147.9 mV at 1e-12.

![training at the slow corner](training_trace_ss.png)

Code against step for streams A and B, training the RTL on the slow corner's timing model, drawn from the lane bench of the CI run of commit f7d312b (RTL on the timing model). A locks at code 79 and B at 95, the chain deck's captured flips less half a code.

## Aggressor phase sweep

Both aggressors' bits were moved together against the victim over one UI in steps of 1/16 UI, on the model files of the sign-off run of commit e0361ef (`make aggressor-sweep`, [Aggressor phase sweep](aggressor_sweep.md)). The figures are model estimates at 1e-12 with 0.5 ps rms jitter, 1 mV rms noise and the run's even-odd as a dual-Dirac. The worst phase keeps the width of phase 0 at every corner, so the statistical eye row holds at the worst aggressor phase with the same margin.

| corner | tap code | worst phase | width at the worst phase | height at the worst phase | width and height at phase 0 | statistical_eye_width limit |
|---|---|---|---|---|---|---|
| tt | 15 | 0.1875 UI | 0.792 UI | 197.3 mV | 0.792 UI, 197.5 mV | at least 0.40 UI |
| ss | 15 | 0.6875 UI | 0.776 UI | 148.3 mV | 0.776 UI, 148.5 mV | at least 0.40 UI |
| ff | 14 | 0.1875 UI | 0.808 UI | 238.3 mV | 0.808 UI, 238.9 mV | at least 0.40 UI |

![Statistical eye width and height against aggressor phase](aggressor_sweep.png)

## Logic layout

The logic goes through the kit's stock OpenROAD flow on the asap7 platform (`make flow`, [Logic through the stock OpenROAD flow](notes/logic-flow.md)). In the CI run of commit f7d312b it routed with 0 violations, with a worst setup slack of 1.73 ps at the slow corner and a worst hold slack of 18.88 ps at the fast corner, both with a 5 % derate and with the clock uncertainty of the divider and converter's duty error, quadrature error and jitter in place (routed logic). The lock rule, the checker counts, the code writes and the stream registers were changed for timing (from -2752 ps). Streams 0, 1, 4 and 5 launch on the logic's falling edge and streams 2, 3, 6 and 7 through one more rising-edge stage, so every stream has a whole cycle to its launch flop. Their clock-to-output is 307.98 ps at the slow corner and 136.34 ps at the fast corner, and the lane's cosimulation takes its delay from those figures.

![Routed logic, routing layers M2 to M6, flow run on the inputs of commit 951dcaa](flow_layout.png)
