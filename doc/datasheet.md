# CODAT transmitter lane datasheet

CODAT is a 16 Gb/s NRZ transmitter lane for compute chiplets that link to a neighbour across an organic package. It is a pre-layout design on ASAP7 0.7 V FinFETs with predictive models. An 8 GHz LC tank gates the tails of the final 2:1 CML driver directly, and the tank's capacitance absorbs the driver's tail gates, so no clock buffer follows the oscillator. The tank has four bands and runs from a regulator of its own. The pad runs at half rate (two 8 Gb/s streams, one on each tank phase) and the muxes at quarter rate (eight 2 Gb/s streams on quadrature 2 GHz phases). A phase interpolator places the mux windows of each 8 Gb/s stream, and the training logic sets its code from an edge sampler on that stream.

The IP is delivered as hand-written SPICE subcircuits wired by one lane top, the SystemVerilog logic, the channel model that it was verified into, and the statistical eye model. No analog block is drawn, so no analog figure comes from an extracted layout. Every figure below names the run that made it and whether it comes from the schematic, the model or the routed logic (section Results).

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
 vtune, band1, band0 --> tank (8 GHz) --> divider /4 --> ck90, ck270, m, h
                           ^     |
 vdd --> tank regulator ---+     +--> ckp, ckn to the retimers, tap latches, edge samplers and driver tails

 vdd --> bias reference --> vbn to every tail
```

Clock inputs of a block are in brackets. The launch, capture and hand-over flip-flops and the data inverters are the kit's cells, and every other block is a hand-written subcircuit. The retimer of stream A is transparent while ckn is high and holds while the driver selects A on ckp, and stream B is its mirror image. Each tap latch holds its stream's previous bit for the post-cursor tap.

## Ports

### Lane

The lane top is the subcircuit codat_lane in spice/lane.sp.

| port | direction | width | use |
|---|---|---|---|
| vtune | in | 1 | tank tuning voltage from 0 to vdd, into the varactor through 1 kohm inside the tank |
| band1, band0 | in | 2 | tank band (band1 the upper bit), static rail-to-rail levels from the logic's band output. band0 switches 65 fF and band1 130 fF onto each tank node |
| ck90 | out | 1 | 2 GHz rail-to-rail clock (the divider's 90 degree phase) that clocks the logic, loaded by 2 fF in the lane testbench |
| st0 to st7 | in | 8 | 2 Gb/s rail-to-rail data from the logic's 16:8 stage, st0 to st3 for the four windows of mux A and st4 to st7 for mux B |
| qa1, qa0 | in | 2 | quadrant of interpolator A (code bits 6 and 5), static |
| sa0 to sa30 | in | 31 | step of interpolator A (code bits 4 to 0) as a thermometer code, sa(j) high for every j below the step |
| qb1, qb0, sb0 to sb30 | in | 33 | the same for interpolator B |
| tap3 to tap0 | in | 4 | driver post-cursor tap weight, binary, static |
| pad_p, pad_n | out | 2 | CML output with 50 ohm to vdd on each leg |
| vote_a, vote_b | out | 2 | edge samples of streams A and B on ck90, each loaded by one INVx1 in the lane testbench |
| vdd, vss | supply | 2 | 0.7 V supply and ground of every block. The tank runs from its regulator's output (vtank), which is internal |

The logic gives each interpolator a 7-bit code (a quadrant and one of 32 steps), and its decoders bring each code out as the quadrant bits and the 31-line thermometer (quad_a, steps_a, quad_b, steps_b), one flip-flop a line, one 2 GHz cycle after the code. The analog testbenches hold those lines, and the tap lines, from sources through 1 kohm at the levels of the code, as a register output would drive them, and the logic bench checks that the decoders give exactly those levels for all 128 codes. The testbenches drive the band lines from rail-level sources.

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
| band | out | 2 | tank band, to band1 and band0, static after power-up |
| streams | out | 8 | data streams, bit k to st(k) |

No receiver is part of the IP. The lane testbench ties loopback to 0, and the PRBS7 and PRBS31 checkers are exercised by the logic bench.

## Registers

The register port, the behaviour of the codes and the checker's counting are described in [Lane registers](registers.md). The map is:

| address | register | contents | reset value | access |
|---|---|---|---|---|
| 0x0 | control | train (bit 0), prbs31 (bit 1), check (bit 2) | 0 | read/write, train reads 1 while training |
| 0x1 | code_a | code in use by interpolator A (6:0) | 92 | read/write, a write is dropped while training and in the cycle after a train write, and reaches the loop a cycle late |
| 0x2 | code_b | code in use by interpolator B (6:0) | 108 | read/write, as code_a |
| 0x3 | reset_code_a | reset code of A (6:0), B's is this plus 16 | 92 | read/write |
| 0x4 | tap | driver tap weight (3:0) | 0 | read/write |
| 0x5 | status | locked_a, locked_b (1:0), timed_out_a, timed_out_b (3:2), rotation_a (6:4), rotation_b (10:8), no_pattern (11) | 0 | read only |
| 0x6 | steps | steps of A's and B's last training (7:0, 15:8) | 0 | read only |
| 0x7 | errors_low | PRBS checker error count, bits 15:0 | 0 | read only |
| 0x8 | errors_high | PRBS checker error count, bits 31:16, saturating | 0 | read only |
| 0x9 | band | tank band (1:0) | 1 | read/write |

## Operation

The band is written once at power-up, before training. The rule is a count of the divider's output against the reference clock at both ends of vtune in each band, eight counts in all, and the band that holds 8.0 GHz farthest from the ends of its range is written. vtune then sets the rate inside that band. Every bench that tunes the tank chooses its band by the same rule (benches/tuning.py). The count runs only once the tank's regulator has settled after power-up. Its reference and its sink's gate charge through 160 kHz filters, so the regulated supply takes microseconds to reach its level after vdd ramps, and until then the tank can stop, and with it the divider, the logic clock and the register port, or run off its settled frequency, so that a count made then can write a band that misses 8.0 GHz once the supply has settled. With a ramp of vdd of at most 2 us, the band count therefore starts no earlier than 20 us after the ramp begins. That is the end of the window in which the start row (tank_supply_start) reads the regulated level: 0.575 V at tt, 0.585 V at ss and 0.562 V at ff, 18 to 20 us after a 2 us ramp (CI run of commit 39b549e, schematic). The start row runs the regulator with the bias reference and a resistor that draws the tank's mean current; no run of the project starts the tank itself from a ramp of vdd.

After reset the logic sends PRBS7 with every interpolator at its reset code. The reset codes only give training its start, and data is sent only after both streams have locked: at the slow corner the reset codes put the retimers' samples near the data edges, and the PRBS7 at the pad breaks. Writing 1 to the train bit of the control register starts training. During training each 8 Gb/s stream carries a step of period 8 bits (four ones, four zeros), one logic word, in place of PRBS. Each edge sampler decides at every bit boundary of its stream, a kit flip-flop captures the decision on a 4 GHz phase of the divider (A on the buffered first-stage master, B on the first-stage slave), and a second flip-flop on the logic's clock hands it over. The logic reads one sample a word, so it always sees the same boundary of the step.

The sequencer trains A and then B. At its start code a loop first scans the eight rotations of the step, 32 votes each, and finds where the majority changes from 0 to 1. One of the two rotations beside that change puts the step's rising edge on the boundary that the logic reads, and the loop tries one and then the other. A sample of 1 at the rising edge means the data is early, so each step of 32 votes moves the code up by one on a majority of ones and down otherwise. The loop keeps a signed offset from its start code, clamped at 18 codes for A and 8 for B, and drives (start + offset) mod 128. It locks when its last eight reversals lie on two adjacent codes and one of them averaged at least 24 of 32 votes, or on the centre of three codes when they straddle it and both outer codes averaged at least 24 of 32 (a flip at a whole code). A starts from its reset code and B from A's lock plus 16 codes (half a tank period). A loop that reaches its clamp with both rotations, or that passes 128 steps, sets its time-out flag and returns to its reset code. PRBS is then sent again, never rotated.

The tap weight is chosen by the statistical model as the code with the widest eye at 1e-12, estimated from pulses at four codes and then simulated exactly at the chosen code and its neighbours, and written through the register block.

In the sign-off the training runs in Icarus on the timing model of the corner (model/timing.py), which gives the probability that a captured sample reads 1 at every code and read position. The model takes each code's phase from the interpolator bench's table, unwrapped with the divider period, and refers it to the flip of the captured votes in the chain deck, with 0.5 ps rms of tank jitter. The codes and the tap weight read back from the register block are then applied to the transistor lane, which carries PRBS7 from the real logic running inside ngspice through d_cosim on the lane's own ck90. The lane is not trained in closed loop on transistors.

vtune is found from a tank run with the lane's own wire loads, so it only sets the rate. The far-end eye is folded, and the bits decided, on a fixed-rate clock fitted to the tank's crossings over the compared span, as a reference clock recovery would see it. The bits are compared with the PRBS words recorded ahead of the 16:8 stage after a latency search.

## Tank, regulator and bias

Each tank node carries a switched 65 fF capacitor (band0) and a switched 130 fF capacitor (band1) beside a 6400-fin varactor, so band n adds n x 65 fF. The bands step by 7 to 9 % of frequency while each tunes 10 to 18 %, so neighbouring bands overlap by 3 % or more ([Tank bands in the lane](notes/tank-four-bands.md)).

The tank runs from a PMOS-pass regulator of its own (spice/tank_supply.sp). Its reference is an sram diode biased by a constant-gm core that runs from the regulated output, so vdd reaches it only through the loop. A sink on the feedback node copies the core's current, which rises with temperature, and takes the diode's fall out of the output. Under the running tank its level stays between 0.565 and 0.592 V at every process from 0 to 100 C at 0.665 V (supply bench, below). The pass device has 1080 fins, and the reference and the sink's gate are filtered at 160 kHz. The regulator runs from vdd, so its current is part of the lane's energy per bit.

The bias reference (spice/bias.sp) is a constant-gm core as well. Its mirror gate capacitor goes to vdd through a strap, so that supply ripple above the core's bandwidth moves the gate with the mirrors' sources ([Bias mirror gate capacitor](notes/bias-mirror-gate-capacitor.md)). The benches start the regulator and the bias from the levels that the running tank settles them to ([Start levels of the tank's regulator](notes/tank-regulator-start-levels.md)).

The supply bench runs the tank on its regulator with its clock loads at 0.665 V, at 0 C and at 100 C at each process, with the band chosen and vtune tuned at each end. Each row takes the worse end. The figures below are from the supply bench of the CI run of commit 39b549e (clean clone, stock ngspice, schematic). The level error is the level under the running tank less the loop's own, and the noise is the regulator's output density.

| figure | limit | tt, 0 C | tt, 100 C | ss, 0 C | ss, 100 C | ff, 0 C | ff, 100 C |
|---|---|---|---|---|---|---|---|
| band chosen by the power-up rule | | 1 | 1 | 1 | 1 | 2 | 2 |
| regulated level under the running tank | | 0.576 V | 0.578 V | 0.592 V | 0.592 V | 0.565 V | 0.570 V |
| level against the loop's own at the tank's mean current (tank_supply_level) | within 5 mV | 0.60 mV | 0.37 mV | -0.28 mV | -0.80 mV | 0.83 mV | 1.37 mV |
| least headroom across the pass device, 20 mV of ripple on vdd | | 78.8 mV | 75.8 mV | 62.7 mV | 61.9 mV | 90.2 mV | 84.3 mV |
| tank frequency against vdd (tank_supply_pushing) | at most 0.4 GHz/V | 0.024 GHz/V | 0.076 GHz/V | 0.015 GHz/V | 0.168 GHz/V | 0.066 GHz/V | 0.016 GHz/V |
| timing error, 20 mV of 1 Gb/s PRBS ripple on vdd (tank_supply_wander) | at most 8 ps | 1.91 ps | 0.70 ps | 1.89 ps | 0.93 ps | 1.01 ps | 0.29 ps |
| regulator output noise at 1, 4 and 10 MHz, nV/rtHz | | 33.1, 25.4, 24.6 | 37.4, 29.3, 28.4 | 33.6, 26.9, 26.1 | 37.4, 30.5, 29.4 | 34.2, 23.9, 23.0 | 38.8, 27.8, 26.9 |
| item | value | source |
|---|---|---|
| regulator decoupling | 200 pF, 0.010 mm² at an assumed 20 fF/um² of thin-oxide MOS decoupling (the density is an assumption, not a kit figure) | spice/tank_supply.sp |

## Operating conditions

| corner | devices | vdd | temperature | R, C and L scale |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | 1.00, 1.00, 1.00 |
| ss | slow | 0.665 V | 100 C | 1.15, 1.15, 1.10 |
| ff | fast | 0.735 V | 0 C | 0.85, 0.85, 0.90 |

The supply is 0.7 V plus or minus 5 %, from 0 to 100 C. Resistors, capacitors and the inductor are ideal, because ASAP7 has no passive devices, and they take the scale factors above (a 15 % spread for R and C, 10 % for L). Rows are judged at the slow corner unless the specification states another, and the rows table gives the corners of each. The supply bench and the band drift row set their own supply and temperature at each process, as their rows say.

- Wire loads are 0.15 fF on every net inside a block and 2 fF on every net from a tank node to a mux, latch, sampler or divider. The tank rows are measured with the tank nets doubled.
- The even_odd row takes a 15 mV threshold offset on each negative-gm, clock and tail device in the worst direction, plus a 5 % amplitude imbalance between the tank nodes. The even_odd_mismatch row takes 8 fixed seeds with 5 mV sigma on every transistor instead.
- The channel is 25 mm of coupled differential stripline with 8 dB of loss at 8 GHz, 150 fF of pad and ESD capacitance on each leg at both ends, and a 100 ohm far-end termination. A pair on each side carries an uncorrelated PRBS from bench sources at 0.4 Vppd with 15 ps edges. The channel is the project's own model, and no compliance with a standard is claimed.

## Results

Every row of the specification and every project row is listed below with its figure at each corner. Each figure carries one of these source tags.

| source | meaning |
|---|---|
| schematic | transistor simulation in ngspice with the kit's predictive models and estimated wire loads, with no layout extracted |
| model estimate | the statistical eye of the [Statistical eye model](model.md), built from the same run's block simulations at the same corner, whose error rates are estimates at 1e-12 that assume 0.5 ps rms Gaussian tank jitter, 1 mV rms Gaussian far-end noise, and the even-odd difference of the same run as a dual-Dirac |
| model | the model alone, at vanishing noise and jitter |
| model against schematic | the model's eye of the exact bits that the transistor lane sent, compared with the transistor eye of the same bits |
| RTL on the timing model | the training RTL in Icarus on the timing model of the corner, which is built from the run's interpolator and chain decks |
| RTL on the timing model against schematic | the lock of that training compared with the flip of the captured votes in the chain deck, which is on transistors |
| RTL in Icarus | the logic bench, on which no corner bears |
| routed logic | the logic of the run's commit through the kit's stock OpenROAD flow, timed on its extracted parasitics at the kit's slow and fast corners with a 5 % derate |

The transistor lane compares 1056 bits at each corner, in two runs of 528 from reset. ngspice's devices are silent in transient, so the PRBS rows prove no low error rate, and every error rate in this datasheet is the model's estimate.

The table is rewritten by `make datasheet` from the spec folder of one sign-off run, which its first line names. The run below was made on a clean clone with the stock ngspice.

<!-- BEGIN ROWS TABLE -->
Generated by `make datasheet` (studies/datasheet_rows.py) from the CI run of commit 39b549e.

A figure in parentheses was printed by the bench at a corner where the row is not judged, and takes no part in the margin. An empty cell is a corner where the row is not judged and the run printed no figure. The worst margin is the distance to the nearer limit in the row's unit, at the judged corner where it is least, and it is negative where the row is missed. A flag row has margin 0 when it holds.

### Specification rows

| Row | About | Limit | tt | ss | ff | Worst margin | Source | Status | Reason |
|---|---|---|---|---|---|---|---|---|---|
| prbs_typical | PRBS through pads and channel, every block on transistors, typical corner | at most 0 errors | 0 | (0) | (0) | 0 errors at tt | schematic | met |  |
| prbs_corners | PRBS through pads and channel, every block on transistors, every corner | at most 0 errors | 0 | 0 | 0 | 0 errors at tt | schematic | met |  |
| prbs_length | bits compared with those sent in the transistor lane run | at least 1000 bits | 1056 | 1056 | 1056 | 56 bits at tt | schematic | met |  |
| far_eye_height | far-end eye height, both aggressors on, trained codes | at least 60 mV | (202.3) | 163.4 | (240.4) | 103.4 mV at ss | schematic | met |  |
| far_eye_width | far-end eye width, both aggressors on, trained codes | at least 0.55 UI | (0.9141) | 0.9141 | (0.9297) | 0.3641 UI at ss | schematic | met |  |
| far_eye_width_stretch | far-end eye width on transistors, stretch goal | at least 0.6 UI | (0.9141) | 0.9141 | (0.9297) | 0.3141 UI at ss | schematic | met (stretch) |  |
| energy | energy per bit of the whole lane, tank and dividers included | at most 3.2 pJ/bit | 0.9345 | (0.7141) | (1.252) | 2.266 pJ/bit at tt | schematic | met |  |
| model_agreement | model against transistors on far-end eye height, same bits | at most 20 % | 1.842 | 1.826 | 2.907 | 17.09 % at ff | model against schematic | met |  |
| pad_swing | pad swing into 100 ohm, tap off | at least 0.3 Vppd |  | 0.4344 |  | 0.1344 Vppd at ss | schematic | met |  |
| even_odd | even-odd bit-width difference, tank and driver bench, stated mismatch, before trim | at most 3 ps |  | 4.831 |  | -1.831 ps at ss | schematic | missed | unmet and out of reach: 4.83 ps at the slow corner on the four-band tank in band 1 on its regulator (CI run of commit 39b549e, schematic, stock ngspice) against at most 3 ps; the three recorded attempts (design notes on even-odd bit width, attempts 1 to 3, which the locked row names) reached 3.60 ps at best on the tank on vdd, with a larger pair that leaves 0.3 % of tuning range at the fast corner and was not adopted; analysis (R1) puts a rail-to-rail CMOS tank at about 3.6 ps and the regulated tank swings less (R38), so a trim of the tail offset is the remaining fix |
| even_odd_mismatch | even-odd bit-width difference, tank and driver bench, worst of 8 fixed seeds with delvtrand sigma 5 mV on every transistor, before trim | at most 3 ps |  | 1.072 |  | 1.928 ps at ss | schematic | met |  |
| interpolator_step | largest interpolator step over all codes | at most 8 ps |  | 7.767 |  | 0.2329 ps at ss | schematic | met |  |
| interpolator_range | interpolator range over all codes | at least 125 ps |  | 492.7 |  | 367.7 ps at ss | schematic | met |  |
| tank_reaches_low | lowest tank frequency in the varactor range, tank-net loads doubled | at most 8 GHz | 7.504 | 7.312 | 7.258 | 0.4965 GHz at tt | schematic | met |  |
| tank_reaches_high | highest tank frequency in the varactor range, tank-net loads doubled | at least 8 GHz | 8.675 | 8.345 | 8.416 | 0.3447 GHz at ss | schematic | met |  |
| statistical_eye_width | statistical eye width at 1e-12, aggressors on (model estimate) | at least 0.4 UI |  | 0.7617 |  | 0.3617 UI at ss | model estimate | met |  |
| crosstalk_cost | eye height lost to crosstalk, stretch goal (model estimate) | at most 15 % |  | 4.606 |  | 10.39 % at ss | model estimate | met (stretch) |  |
| logic_bench | self-checking logic bench around the model, calibration failure case included | at most 0 failures | 0 |  |  | 0 failures at tt | RTL in Icarus | met |  |
| logic_cases | cases run by the logic bench: every read slot, both ends of the search span, and a calibration that cannot succeed | at least 10 cases | 38 |  |  | 28 cases at tt | RTL in Icarus | met |  |
| reset_unknowns | outputs unknown after reset in Icarus | at most 0 outputs | 0 |  |  | 0 outputs at tt | RTL in Icarus | met |  |
| setup_slack | worst setup slack over the slow and fast corners with 5% derate, routed | at least 0 ps | 12.9 |  |  | 12.9 ps at tt | routed logic | met |  |
| hold_slack | worst hold slack over the slow and fast corners with 5% derate, routed | at least 0 ps | 17.28 |  |  | 17.28 ps at tt | routed logic | met |  |
| route_violations | violations left by the detailed router | at most 0 violations | 0 |  |  | 0 violations at tt | routed logic | met |  |

### Project rows

| Row | About | Limit | tt | ss | ff | Worst margin | Source | Status | Reason |
|---|---|---|---|---|---|---|---|---|---|
| tank_band_margin | smaller distance from 8.0 GHz to an end of the varactor range of the band that the power-up rule chooses, as a share of 8.0 GHz, tank-net loads doubled | at least 1.5 % | 6.206 | 4.308 | 5.203 | 2.808 % at ss | schematic | met |  |
| tank_band_drift | band chosen by the power-up rule at 0 C, then the smaller distance from 8.0 GHz to an end of that band's varactor range at 100 C, as a share of 8.0 GHz, and the same from 100 C to 0 C, worse of the two; the bench sets these temperatures itself at the corner's vdd, tank-net loads doubled | at least 1.5 % | 5.995 | 4.308 | 4.661 | 2.808 % at ss | schematic | met |  |
| tank_start_gain | small-signal loop gain of the negative-gm pair at the tank's operating point, band chosen by the power-up rule, weaker end of vtune, every clock load on, tank-net loads doubled | at least 3 |  | 3.175 |  | 0.1755 at ss | schematic | met |  |
| divider_swing | least swing of the divider outputs, divider bench, a tenth above the 0.3 V that the interpolators and converters are designed for | at least 0.33 V | 0.4094 | 0.3661 | 0.4182 | 0.0361 V at ss | schematic | met |  |
| interpolator_monotonic | least interpolator step over the 128 codes, quadrant edges included, on the transistor tank and divider | at least 0 ps | 3.112 | 3.254 | 0.2524 | 0.2524 ps at ff | schematic | met |  |
| interpolator_step_clock_path | largest interpolator step over the 128 codes on the clock path's own bench (tank, divider, interpolator) | at most 8 ps | (6.426) | 7.767 | (5.579) | 0.2329 ps at ss | schematic | met |  |
| capture_timing | least setup or hold of the two edge-sample capture flops, chain deck across the captured flip | at least 25 ps | 46.73 | 41.3 | 49.91 | 16.3 ps at ss | schematic | met |  |
| training_lock_a | stream A locked by the RTL's training on the timing model of the corner | at least 1 flag | 1 | 1 | 1 | 0 flag at tt | RTL on the timing model | met |  |
| training_lock_b | stream B locked by the RTL's training on the timing model of the corner | at least 1 flag | 1 | 1 | 1 | 0 flag at tt | RTL on the timing model | met |  |
| model_lock_a | RTL lock of stream A on the model against the chain deck's captured flip, modulo one tank period (32 codes) | -2 to 2 codes | -0.5 | -0.5 | -0.5 | 1.5 codes at tt | RTL on the timing model against schematic | met |  |
| model_lock_b | RTL lock of stream B on the model against the chain deck's captured flip, modulo one tank period (32 codes) | -2 to 2 codes | -0.5 | -0.5 | -0.5 | 1.5 codes at tt | RTL on the timing model against schematic | met |  |
| scan_flip_a | captured votes of stream A change sign within one code of the trained code, chain deck | at most 1 codes | 0.5 | 0.5 | 0.5 | 0.5 codes at tt | schematic | met |  |
| scan_flip_b | captured votes of stream B change sign within one code of the trained code, chain deck | at most 1 codes | 0.5 | 0.5 | 0.5 | 0.5 codes at tt | schematic | met |  |
| model_peak_distortion | model eye of the lane's own bits less the model's peak-distortion eye (vanishing noise and jitter) of the same pulses and crosstalk pulses, which no bit sequence can undercut | at least 0 mV | 24.81 | 24.14 | 25.97 | 24.14 mV at ss | model | met |  |
| sampler_offset | rms input offset of the edge sampler over the datapath step's five fixed seeds, each device's threshold shifted by 25 mV over the root of its fin count | at most 5 mV | 4.33 | 4.759 | 4.129 | 0.2408 mV at ss | schematic | met |  |
| constraint_clock_figures | difference between the flow's clock uncertainty (flow/constraint.sdc) and this run's own converter duty error (in ps of the 500 ps clock) and divider quadrature error at the corner, the larger of the two | at most 0.5 ps |  | 0.0035 | 0.002 | 0.4965 ps at ss | schematic | met |  |
| stream_delay_current | the lane's cosimulation delay file (flow/stream_delay.txt) against the stream clock-to-output of this run's routed logic, larger difference of the slow and fast figures | at most 5 ps | 0 |  |  | 5 ps at tt | routed logic | met |  |
| tank_supply_pushing | change of the tank's frequency with vdd at fixed vtune and band, tank on its regulator with its clock loads, least-squares slope over runs at 0.665 V and 20 mV either side, each started at the operating point of its own vdd; the bench sets its own supply (0.665 V) and temperature (0 C and 100 C, band and vtune found at each) and gives the worse end | at most 0.4 GHz/V | 0.07559 | 0.1679 | 0.06649 | 0.2321 GHz/V at ss | schematic | met |  |
| tank_supply_wander | peak-to-peak timing error of the tank's crossings against a fitted clock over 20 ns, with 20 mV peak to peak of 1 Gb/s PRBS15 square ripple on vdd from a seeded PWL source, tank on its regulator with its clock loads; the bench sets its own supply (0.665 V) and temperature (0 C and 100 C) and gives the worse end | at most 8 ps | 1.908 | 1.885 | 1.008 | 6.092 ps at tt | schematic | met |  |
| tank_supply_level | regulated level under the running tank against the loop's own operating point with a resistor that draws the tank's measured mean current, at 0.665 V, larger magnitude of 0 C and 100 C; the bench sets its own supply and temperature | at most 5 mV | 0.597 | 0.7991 | 1.367 | 3.633 mV at ff | schematic | met |  |
| tank_supply_start | regulated tank supply 18 to 20 us after a 2 us ramp of vdd from 0 V, with the bias reference, a resistor for the tank's mean current and no initial conditions | 0.57 to 0.61 V | 0.5747 | (0.5847) | (0.5623) | 0.004748 V at tt | schematic | met |  |
<!-- END ROWS TABLE -->

even_odd is the one row missed. It stands on the pending list as unmet and out of reach. Three recorded attempts ([Even-odd bit width, attempts 1 to 3](notes/even-odd-attempt-1.md)) reached 3.60 ps at best on the tank on vdd, and analysis puts a rail-to-rail CMOS tank at about 3.6 ps ([Design review of the lane plan](design_review.rst), row R1). The regulated tank swings less, which raises the figure ([Even-odd on the banded, regulated tank](notes/even-odd-banded-tank.md)). A duty trim at the driver is the remaining fix and is not built. With 5 mV sigma of random mismatch on every transistor the row holds (even_odd_mismatch).

## Energy

Energy per bit is the lane's supply current times vdd over the bit rate of the fitted clock. It covers every transistor block of the lane (tank and its regulator, bias, divider, converters, launch, capture and hand-over flip-flops, interpolators, muxes, retimers, tap latches, driver and edge samplers). It leaves out the logic, which runs in Icarus and has no transistors in the deck, the interpolator code and tap lines, which are held by sources, and the aggressors' bench sources. The specification judges the typical corner, at most 3.2 pJ/bit.

Lane bench of the CI run of commit 39b549e (clean clone, stock ngspice, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| lane supply current | 21.33 mA | 17.15 mA | 27.19 mA |
| bit rate of the fitted clock | 15.98 Gb/s | 15.97 Gb/s | 15.97 Gb/s |
| energy per bit | 0.934 pJ/bit | 0.714 pJ/bit | 1.252 pJ/bit |

## Verification

The `signoff` tool runs the benches of signoff/codat.toml at the three corners and holds each figure to the specification's limits, and signoff/crossed.toml runs the clock path at the two crossings of passives against devices (ss_fast_passives, ff_slow_passives). Benches share no results. Each computes, at each corner, what its own rows need there from the corner's header and cell netlist, and nothing is read from another bench or an earlier run.

| bench | corners | what it runs |
|---|---|---|
| lane | tt, ss, ff | tank tuning, divider, interpolator (128 codes on the transistor tank and divider), driver on the lane-loaded tank (tuning and the stated even-odd cases), retimer levels deck, statistical model (pad pulses, channel steps, statistical eye, tap choice), chain deck (captured flips, capture timing), training of the RTL on the corner's timing model, then the whole transistor lane with PRBS7 through pads and channel on the trained codes and the model's tap, in two segments from reset. Beside the lane deck run the vote scan at the trained codes and two codes either side, the mux4, retimer, edge sampler and converter decks, and the flow's clock figures against the measured duty and quadrature errors |
| blocks | ss | tank, start-up gain, band drift, driver on the lane-loaded tank (tuning, even-odd, seeds), retimer levels deck, pad swing, statistical model, divider and interpolator |
| blocks | tt, ff | tank and band drift |
| clock | tt, ss, ff | divider and the 128-code interpolator sweep |
| supply | tt, ss, ff | the tank on its regulator at 0.665 V at 0 C and 100 C (pushing, wander, level, headroom, noise), and the regulator's start from a supply ramp |
| logic | none | the training bench around the slow-corner model case and its variants (38 cases with the reset test, the PRBS datapath bench, the counter saturation bench and the interpolator decoder bench), in Icarus |
| flow | none | the logic through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc), its worst setup and hold slack at the slow and fast corners with a 5 % derate, the detailed router's violations, and the stream clock-to-output against flow/stream_delay.txt |

Planted faults, each a patch in tests/faults applied to a copy by the sign-off:

| fault | slip | caught by |
|---|---|---|
| clamp_on_wrapped_code | the loop's clamp written on the wrapped 7-bit code | logic_bench |
| pad_capacitance_unit | the channel generator writes every pad and ESD capacitance as 1.5 pF instead of 150 fF (rebuilt by `make channel`) | statistical_eye_width at the slow corner |
| interpolator_unit_resistor | one unit resistor of the interpolator's step weights written as 4.89 kohm instead of 48.9 kohm, so step line s15 carries about ten units | interpolator_step_clock_path on the clock bench at the slow corner |
| fast_corner_liberty | the flow's fast-corner Liberty list (FAST_LIB_FILES) copied from the slow corner's line, so the flow repairs hold at the slow corner only | hold_slack on the flow bench, which times the fast corner on the kit's own list |

## Margins beyond the sign-off corners

These studies run outside CI and record their runs in their own documents. Every one ran before the regulator's redesign and has not been run on it.

| study | run | source | result |
|---|---|---|---|
| [Wire study](wire_study.md), every wire doubled | commit 7a98afe, fast ngspice build | schematic, model for the statistical eye | 0 errors in 1056 bits at each corner, far-end eyes of 208, 157 and 250 mV at tt, ss and ff against 208, 157 and 247 mV at bench wires, and every row held but even_odd. The least margin that moved is the capture timing at ff, 53.2 to 46.4 ps against 25 ps. The case with only the tank nets doubled was not run on this tank |
| [Crossed corners](crossed_corners.md), four corners that the sign-off lacks | commit 7a98afe, fast ngspice build | schematic, model for the statistical eye | the power-up band holds 8.0 GHz with 3.98 to 7.59 % to spare at all four. The start-up gain has a figure at slow_fast_passives alone (3.08) |
| [Supply ripple](supply_ripple.md), 20 mV on vdd at typical | lane step at commit 39b549e on the codes of that commit's CI lane run, fast ngspice build | schematic | far-end eye 0.914 UI on the fitted clock and 201.4 mV with the PRBS ripple, against 0.914 UI and 203.4 mV without, 0 errors. vbn carried 6.52 mV peak to peak on the tank deck against 3.56 mV with a quiet vdd, with the bias capacitor on vdd |
| [Aggressor phase sweep](aggressor_sweep.md) | model files of the sign-off run of commit e0361ef, single-band tank on vdd | model estimate | the worst aggressor phase keeps the width of phase 0 at every corner |

## Known limitations

- even_odd is missed (section Results).
- The fixed part of the tank capacitance is 119 to 165 fF a node against a budget of 100 fF (tank bench, schematic). The loads on the tank and a pair that starts it take about 103 fF at the slow corner, and three recorded attempts saved at most 5.6 fF ([Tank capacitance](notes/tank-capacitance.md)), so this is out of reach. Both tank rows hold.
- The tank's start-up gain with every load on has no figure at ff_slow_passives, slow_cold and fast_hot_low, where the start deck's operating point stops at the regulator's reference core. The same stop leaves slow_cold without divider and interpolator figures in the crossed-corners study ([Tank start deck on the regulator at the crossed corners](notes/tank-start-deck-regulator-op.md)).
- At slow devices with fast passives the divider swings 0.317 V against the 0.33 V held at the locked corners (crossed-corners study, commit 7a98afe, schematic).
- The model assumes 0.5 ps rms of tank jitter. No bench derives the tank's jitter from the noise of the tank, its regulator and the bias.
- The IP has no receiver, and the specification leaves a matching receiver for later work.

## Plots

![channel loss and pulse](channel_loss.png)

Channel model at commit 77d259c, drawn by the channel build from ngspice runs of the ladder against the scikit-rf line. The line and the ladder are unchanged since.

The four plots below are from the lane bench of the CI run of commit f7d312b, on the single-band tank on vdd, and have not been drawn again from a run of the banded, regulated tank.

![far-end eye at typical](eye_tt.png)

Far-end eye at the typical corner, folded on the fixed-rate clock and labelled by the bits sent (schematic): 223.4 mV and 0.93 UI.

![interpolator steps at the slow corner](interpolator_steps_ss.png)

Phase and step of interpolator codes 0 to 127 at the slow corner, on the transistor tank and divider (schematic): largest step 6.82 ps, least step 3.44 ps.

![statistical eye at the slow corner](statistical_eye_ss.png)

Statistical eye and bathtub at the slow corner (model estimate at 0.5 ps rms jitter and 1 mV rms noise): 0.778 UI and 147.9 mV at 1e-12.

![training at the slow corner](training_trace_ss.png)

Code against step for streams A and B, training the RTL on the slow corner's timing model (RTL on the timing model). A locks at code 79 and B at 95, the chain deck's captured flips less half a code.

## Logic layout

The logic goes through the kit's stock OpenROAD flow on the asap7 platform (`make flow`, [Logic through the stock OpenROAD flow](notes/logic-flow.md)) and is timed on its extracted parasitics. In the CI run of commit 39b549e (routed logic) it routed with 0 violations, with a worst setup slack of 12.9 ps at the slow corner and a worst hold slack of 17.28 ps at the fast corner, both with a 5 % derate and with the clock uncertainty of the divider and converter's duty error, quadrature error and jitter in place. Streams 0, 1, 4 and 5 launch on the logic's falling edge and streams 2, 3, 6 and 7 through one more rising-edge stage, so every stream has a whole cycle to its launch flop. Their clock-to-output is 301.03 ps at the slow corner and 137.5 ps at the fast corner, and the lane's cosimulation takes its delay from those figures (flow/stream_delay.txt).

![Routed logic, routing layers M2 to M6, flow run on the inputs of commit 951dcaa](flow_layout.png)
