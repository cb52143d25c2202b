# CODAT

CODAT is a 16 Gb/s NRZ transmitter lane on ASAP7 (0.7 V FinFET, predictive models, pre-layout), sold as
IP for compute chiplets that link to a neighbour across an organic package. An 8 GHz LC tank switches
the final 2:1 CML driver directly. The tank's capacitance absorbs the driver's tail gates, so no clock
buffer follows the oscillator. The pad runs at half rate (two 8 Gb/s streams) and the muxes at quarter
rate (eight 2 Gb/s streams on quadrature 2 GHz phases).

```
 logic 16b @ 1 GHz --16:8--> 8 x 2 Gb/s --launch flops (kit DFF)--+
   ^  registers, training, PRBS                                     v
   |                  tank 8 GHz --> divider /4 --> 2 GHz I/Q --> interpolator A --> mux4 A --> retimer A --+
   |                    |  ckp/ckn        |                       interpolator B --> mux4 B --> retimer B --+
   |                    |                 +--> cml_to_cmos --> launch clocks          |  tap latches        |
   |                    |                 +--> m, h --> capture clocks                |                     |
   +-- hand-over flops <-- capture flops <-- edge samplers <--------------------------+ (8 Gb/s)            v
                        +------------------ ckp/ckn directly ----------------------------> driver 2:1 + tap --> pads --> channel
```

Every block is a hand-written SPICE subcircuit in `spice/`, wired by `spice/lane.sp`. The launch,
capture and hand-over flip-flops and the data inverters are the kit's cells. The logic (registers,
training sequencer, PRBS generators and checker, 16:8 stage) is synthesisable SystemVerilog in `rtl/`.
In the lane deck it runs inside ngspice through d_cosim on Icarus, clocked by the lane's own divider.

## Results

The figures are from the CI run on a clean clone of commit f7d312b on 2026-12-22 (`bash .ci/run` with
an empty HOME and the stock ngspice, 2999 s of wall time, exit 0). Its last line was "SIGNOFF OPEN
codat (not signed off)": 32 of 33 spec items passed, the one that did not (even_odd) stands on
signoff/pending, and the four planted faults were caught. A second CI run, on a clean clone of
commit 5edf905 (a constant written as atanh(0.8) and comments since), ended the same way after 3197 s,
and every figure of its lane, blocks and clock benches equals the first run's. No bench read a
result of another bench or of an earlier run. Each row says whether its figure comes from schematic
(transistor) simulation in ngspice with estimated wire loads or from the statistical model, which is
built from the same bench's block simulations at the same corner. Nothing is extracted from a layout.
The trained codes come from the RTL on the timing model of the lane bench, and the tap code from that
bench's statistical model. A dash marks a corner where no row stands and the bench runs nothing for it.

| row | limit | typical | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, trained codes | 0 | 0 in 1056 bits | 0 in 1056 bits | 0 in 1056 bits | schematic | lane |
| far-end eye height, aggressors on, fixed-rate fold, labelled by the bits sent | at least 60 mV (slow) | 223 mV | 176 mV | 268 mV | schematic | lane |
| far-end eye width, same fold | at least 0.55 UI (slow) | 0.93 UI | 0.91 UI | 0.93 UI | schematic | lane |
| energy, tank and divider included | at most 3.2 pJ/bit (typical) | 1.07 pJ/bit | 0.76 pJ/bit | 1.46 pJ/bit | schematic | lane |
| model against transistors, eye height of the same bits | within 20 % | +1.2 % | +0.4 % | +3.1 % | model and schematic | lane |
| model eye of the same bits above its peak-distortion eye (project row) | at least 0 mV | 25.8 mV | 26.1 mV | 36.0 mV | model | lane |
| statistical eye width at 1e-12, aggressors on | at least 0.40 UI (slow) | 0.795 UI | 0.778 UI | 0.804 UI | model | blocks (slow), lane |
| statistical eye height at 1e-12, aggressors on |  | 197 mV | 148 mV | 238 mV | model | blocks (slow), lane |
| eye height lost to crosstalk (stretch) | at most 15 % (slow) | 3.1 % | 4.3 % | 2.5 % | model | blocks (slow), lane |
| tap code chosen by the model |  | 15 | 15 | 13 | model | lane |
| pad swing into 100 ohm, tap off | at least 0.3 Vppd (slow) | - | 0.472 | - | schematic | blocks |
| even-odd, stated mismatch, before trim | at most 3 ps (slow) | 3.37 ps | 3.98 ps | 2.86 ps | schematic | blocks (slow), lane |
| even-odd, 8 seeds at 5 mV sigma, worst | at most 3 ps (slow) | - | 1.91 ps | - | schematic | blocks |
| interpolator largest step | at most 8 ps (slow) | 6.74 ps | 6.82 ps | 6.25 ps | schematic | blocks (slow), clock |
| interpolator range | at least 125 ps (slow) | 493 ps | 493 ps | 499 ps | schematic | blocks (slow), clock |
| tank range, tank-net wires doubled | 8.0 GHz inside | 7.14 to 8.95 GHz | 7.32 to 8.95 GHz | 6.84 to 8.89 GHz | schematic | blocks |
| interpolator least step (project row) | at least 0 ps | 3.13 ps | 3.44 ps | 0.59 ps | schematic | clock |
| divider swing (project row) | at least 0.33 V | 0.408 V | 0.334 V | 0.455 V | schematic | clock |
| capture flip-flops, least setup or hold (project row) | at least 25 ps | 54.3 ps | 49.3 ps | 55.6 ps | schematic | lane |
| RTL lock on the model against the captured flip, A and B (project rows) | within 2 codes | -0.5, -0.5 | -0.5, -0.5 | +0.5, -0.5 | model of the schematic | lane |
| captured votes change sign at the trained code, A and B (project rows) | within 1 code | 0.5, 0.5 | 0.5, 0.5 | 0.5, 0.5 | schematic | lane |

The divider's I and Q filters are 45 fF, its master buffer's loads 4.4 kohm and the interpolator's
base tails 2.04 kohm (third attempt of the note on the divider output swing), so the divider swing
row is met at every corner. The faster divider edges took the interpolator's largest step at the slow
corner from 4.51 ps (CI run of commit b76aedc) to 6.82 ps, 1.18 ps inside its 8 ps. The chain decks
drive the code lines with smooth register edges that set no simulator breakpoints, because a
breakpoint on a code step had stopped the vote scan's deck on this divider (note on the chain deck
solver).

The statistical eye is an estimate at 1e-12, with 0.5 ps rms Gaussian jitter on the tank, 1 mV rms
Gaussian noise at the far end, and the even-odd difference of the same bench as a dual-Dirac (the model
description). Its unit interval is the period that the pulse deck measured at the corner, 62.25, 62.32
and 62.20 ps at the typical, slow and fast corners, because the driver step's tank runs 0.3 to 0.5 %
fast of the lane's. A short transistor run proves no low error rate: the lane compares 1056 bits in two
segments of 528, and ngspice's devices carry no noise in a transient.

The model's eye of the lane's own bits lies 1.2, 0.4 and 3.1 % above the transistor eye at the typical,
slow and fast corners. Beside it the lane prints the model's peak-distortion eye (the statistical eye
at vanishing noise and jitter, the worst case over every pattern of the cursors and crosstalk
cursors) of the same pulses: 200, 151 and 240 mV, 26 to 36 mV below the model's eye of the bits that
were sent, because 1056 bits of PRBS7 with uncorrelated aggressors never line up the worst pattern.
The statistical height at 1e-12 (197, 148 and 238 mV) lies close to the peak-distortion height, since
about a hundred cursors and two aggressors make the worst patterns rarer than 1e-12 and the noise and
jitter take little at that rate. So the statistical eye sits 11 to 16 % below the transistor eye for
the reason that the peak-distortion eye does, the patterns that a short run never sends (note on the
peak-distortion bound).

The routed logic (flow bench, same run) meets setup by 1.73 ps at the slow corner and hold by 18.88 ps
at the fast corner, both with a 5 % derate and with the clock uncertainty of the divider and
converter in place, with no route violation. Its stream clock-to-output is 307.98 ps (slow, latest)
and 136.34 ps (fast, earliest), the delays that the lane's cosimulation took from flow/stream_delay.txt.

Training in the same run (RTL on the timing model, read slot 0, seed 1), and the chain deck:

| figure | typical | slow | fast |
|---|---|---|---|
| captured flip A, B (chain deck) | 87.5, 103.5 | 79.5, 95.5 | 93.5, 112.5 |
| trained codes A, B | 87, 103 | 79, 95 | 94, 112 |
| lock error A, B, unfolded (whole tank periods folded) | -0.5, -0.5 (0) | -0.5, -0.5 (0) | +0.5, -0.5 (0) |
| tap code written and read back | 15 | 15 | 13 |
| tank of the chain deck | 8.024 GHz | 8.021 GHz | 8.027 GHz |
| lane bit rate (fitted clock) | 15.96 Gb/s | 15.97 Gb/s | 15.97 Gb/s |
| tank timing error against the fitted clock, peak to peak | 1.78 ps | 1.51 ps | 2.04 ps |
| lane settled (of 150 settling bits) | 112 bits | 98 bits | 112 bits |
| chain and vote-scan decks run again on Sparse 1.3 | 0 | 0 | 0 |

At the fast corner B's flip lies 19 codes above A's, against the plan's 16 plus or minus 3, and B's
8-code search still reaches it.

![training at the slow corner](doc/training_trace_ss.png)

![statistical eye at the slow corner](doc/statistical_eye_ss.png)

## Studies

Six studies run outside CI. The first four run from a make target and write a table in doc/ that names its runs, and the last two are run with `signoff sim` on their own configurations, and their notes name their runs.

- Wire study (`make wire-study`, doc/wire_study.md), on the four-band, regulated tank at commit
  7a98afe (schematic, fast ngspice build). With every wire doubled (wire_tank = 2 and wire_local =
  2) the lane sends 1056 bits without error at each corner, the typical chain case included, with
  far-end eyes of 208, 157 and 250 mV against 208, 157 and 247 mV at x1. Every row holds but
  even-odd, which is missed at x1 too. The least margin that moves is the capture timing at the fast
  corner, 53.2 to 46.4 ps against 25 ps. The case with only the tank nets doubled was stopped before
  its lane to leave the machine to the CI run and stands on signoff/pending.
- Crossed corners (`make crossed-corners`, doc/crossed_corners.md), on the four-band, regulated
  tank at commit 7a98afe (schematic, fast ngspice build). The band chosen at power-up holds 8.0 GHz
  with 3.98 to 7.59 % to spare at all four crossed corners (bands 1, 2, 3 and 0), where the
  single-band tank missed it at both passives corners. Every row that ran holds but even-odd (4.40
  to 5.52 ps). The start-up gain is 3.08 at slow devices with fast passives, but the start deck's
  operating point stops at the regulator's reference core at the other three corners, and one divider
  tuning deck stops the same way at slow and cold, which leaves that corner without divider,
  interpolator or training figures (design note on the tank start deck on the regulator at the
  crossed corners). At slow devices with fast passives the divider swings 0.317 V, under the 0.33 V
  held at the locked corners. These stand on signoff/pending.
- Supply ripple (`make supply-ripple`, doc/supply_ripple.md), on the product's regulated tank at
  typical, on the band, vtune, codes and tap of a lane bench run at commit 83b8ab2 (schematic, fast
  ngspice build, study runs at commit 7a98afe). With 20 mV peak to peak of 1 Gb/s PRBS ripple on vdd
  the lane sends 1027 bits without error, and its far-end eye on the fitted clock is 0.914 UI wide
  and 205 mV high, the same width as the same one-run lane without ripple (0.914 UI, 208 mV) and
  against the specification's 0.55 UI, where the tank on vdd had closed it to 0.41 UI. The 100 MHz
  sine gives the same eye. On the tank deck the bias output vbn moves 17 mV (sine) and 24 mV (PRBS)
  peak to peak against 3 mV without ripple. The bias core's mirror gate capacitor goes to vss, which
  is the likely path for the ripple; that was not checked here.
- Aggressor phase sweep (`make aggressor-sweep`, doc/aggressor_sweep.md). With both aggressors' bits
  moved together over one UI in steps of 1/16 UI, the model's eye on the sign-off run of commit
  e0361ef (an estimate at 1e-12, 0.5 ps rms jitter and 1 mV rms noise) keeps the width of phase 0 at
  every corner, and its height at the worst phase is 0.2 to 0.6 mV below phase 0 (197.3, 148.3 and
  238.3 mV at typical, slow and fast). The bench's phase 0 is therefore a fair stand-in for the
  worst phase.
- Tank band switch (studies/tank_band.toml, design note on the tank band switch). The study's
  tank is now the product's (next section). The same study splits the tank's fixed capacitance by
  load (studies/tank_fixed.py), which puts its floor near 103 fF at the slow corner against the
  plan's 100 fF.
- Edge sampler offset (studies/sampler_offset.toml, note on the edge sampler offset attempts). The
  sampler in the lane now has the study's 288-fin input pair and slvt latch pair, which gives 4.13
  to 4.76 mV rms on five fixed seeds at the three corners on its own bench (schematic, commit
  7761eea), against 5.0 to 5.7 mV for the earlier sampler. The lane's own offset row gives 4.33, 4.76
  and 4.13 mV at tt, ss and ff (CI run of commit 10bdb20).

### Tank band and tank supply

The tank has a 2-bit band field (register 0x9, bits 1:0, reset 1). Each tank node carries a
switched 65 fF and a switched 130 fF capacitor, so band n adds n x 65 fF. The bands step by 7 to
9 % of frequency while each tunes 10 to 18 % on the 6400-fin varactor, so neighbouring bands
overlap by 3 % or more. At power-up every band is counted at both ends of vtune, and the band that
holds 8.0 GHz farthest from its ends is written. Every bench that tunes the tank chooses the band
by the same rule (benches/tuning.py) and then tunes vtune in it. The design note on the tank bands
in the lane gives every band's range at the three locked and the two crossed corners.

The tank runs from a regulator of its own (spice/tank_supply.sp). Its reference is an sram diode
biased by a constant-gm core that runs from the regulated output, so vdd reaches it only through
the loop. The regulated level is about 0.59 V at typical. The output carries 200 pF of
decoupling. The bias reference (spice/bias.sp) is a constant-gm core too, in place of a
resistor to vdd. The benches start the regulator and bias from the levels that the running tank
settles them to, because from the op at a fixed load the output sags through a run and moves the
tank (design note on the regulator's start levels).

Figures before the CI run (schematic, FARM_NGSPICE=1):

| figure | value | run |
|---|---|---|
| band and margin, tank-net wires doubled | band 1, 4.21 % at ss; band 3, 4.20 % at ss_fast_passives; band 0, 7.59 % at ff_slow_passives | blocks bench at ss, commit 45b7b7f; clock bench of signoff/crossed.toml, commit b76bb06 |
| start-up loop gain, every load on | 3.10 at ss in band 1 | blocks bench at ss, commit 45b7b7f |
| start-up loop gain at the crossings | 3.08 at ss_fast_passives in band 3; no figure at ff_slow_passives, where the start deck's op stops | crossed-corners study, commit 7a98afe (FARM_NGSPICE=1) |
| tank frequency against vdd | 0.198 GHz/V at tt (at most 0.4) | supply bench at tt, commit b76bb06 |
| timing error, 20 mV of 1 Gb/s PRBS ripple on vdd | 1.47 ps peak to peak at tt (at most 8) | supply bench at tt, commit b76bb06 |
| regulated level at start | 0.595 V at tt | supply bench at tt, commit b76bb06 |
| largest interpolator step | 6.49, 7.84 and 5.61 ps at tt, ss and ff; 5.34 and 7.15 ps at ss_fast_passives and ff_slow_passives | clock benches, commit b76bb06 |
| least interpolator step | 0.22 ps at ff | clock bench at ff, commit b76bb06 |
| even-odd difference | 4.59 ps at ss in band 1 | blocks bench at ss, commit 45b7b7f |

In the CI run of commit 10bdb20 (stock ngspice) every locked row held but even-odd, which is
4.94 ps at ss, the crossed-corner sign-off passed at both crossings, and the supply rows held at tt.
The even-odd difference is about 1 ps worse than the 3.98 ps of the single-band tank on vdd. The
tank's swing is now set by the regulated supply near 0.59 V, and its crossing is slower (design
note on even-odd on the banded, regulated tank). The CI run of the submission gives every row
again at its corners. Design notes on the way: tank bands in the lane, the supply start op, the
regulator's start levels, the divider's second stage at slow devices with fast passives, and the
interpolator step at the quadrant edge.

## Operation

After reset the logic sends PRBS7 with every interpolator at its reset code. Writing 1 to the train bit
of the control register starts training. During training each 8 Gb/s stream carries a step of period
8 bits (four ones, four zeros), one logic word, in place of PRBS. Each edge sampler decides at every bit
boundary of its stream, a kit flip-flop captures the decision on a 4 GHz phase of the divider (A on the
buffered first-stage master, B on the first-stage slave), and a second flip-flop on the logic's clock
hands it over. The logic reads one sample a word, so it always sees the same boundary of the step.

The sequencer trains A and then B. At its start code a loop first scans the eight rotations of the
step, 32 votes each, and finds where the majority changes from 0 to 1. One of the two rotations beside
that change puts the step's rising edge on the boundary that the logic reads, and the loop tries one
and then the other. A sample of 1 at the rising edge means the data is early, so each step of 32 votes
moves the code up by one on a majority of ones and down otherwise. The loop keeps a signed offset from
its start code, clamped at 18 codes for A and 8 for B, and drives (start + offset) mod 128. It locks
when its last eight reversals lie on two adjacent codes and one of them averaged at least 24 of 32
votes, or on the centre of three codes when they straddle it and both outer codes averaged at least 24
of 32 (a flip at a whole code). A starts from its reset code and B from A's lock plus 16 codes (half a tank period). A loop
that reaches its clamp with both rotations, or that passes 128 steps, sets its time-out flag and
returns to its reset code. PRBS is then sent again, never rotated.

In the sign-off the training runs in Icarus on the timing model of the corner (`model/timing.py`), which
gives the probability that a captured sample reads 1 at every code and read position. The model takes
each code's phase from the interpolator bench's table, unwrapped with the divider period, and refers it
to the flip of the captured votes in the chain deck, with 0.5 ps rms of tank jitter. The codes and
the tap weight read back from the register block are then applied to the transistor lane. The tap
weight is chosen by the statistical model (the widest eye at 1e-12 of the 16 codes, estimated from
pulses at four codes and then simulated exactly at the chosen code and its neighbours) and written
through the register block.

vtune is found from a tank run with the lane's own wire loads, so it only sets the rate. The data are
timed by the lane's own divider, because the logic runs on its 90 degree phase. The far-end eye is
folded, and the bits decided, on a fixed-rate clock fitted to the tank's crossings over the compared
span, as a reference clock recovery would see it. The width folded on the tank's own crossings and the
tank's timing error against the fitted clock are printed beside it. The bits are compared with the
PRBS words recorded ahead of the 16:8 stage after a latency search. A short transistor run proves no
low error rate, so the lane reports the count of compared bits, and error rates are left to the model.

Energy per bit is the lane's supply current times vdd over the bit rate of the fitted clock. It covers
every transistor block of the lane (tank, bias, divider, converters, launch, capture and hand-over
flip-flops, interpolators, muxes, retimers, tap latches, driver and edge samplers). It leaves out the
logic, which runs in Icarus and has no transistors in the deck, the interpolator code and tap lines,
which are held by sources, and the aggressors' bench sources.

## Registers

One synchronous port on the logic clock, with registered read data (doc/registers.md).

| address | register | bits | field | reset value | access |
|---|---|---|---|---|---|
| 0x0 | control | 0 | train: writing 1 starts training, reads 1 while the sequencer trains | 0 | write 1 to start, read busy |
| | | 1 | prbs31: PRBS31 when 1, PRBS7 when 0 | 0 | read/write |
| | | 2 | check: the PRBS checker runs while 1 and is held clear while 0 | 0 | read/write |
| 0x1 | code_a | 6:0 | code in use by interpolator A | 92 | read/write |
| 0x2 | code_b | 6:0 | code in use by interpolator B | 108 | read/write |
| 0x3 | reset_code_a | 6:0 | stream A's reset code; B's reset code is this plus 16 | 92 | read/write |
| 0x4 | tap | 3:0 | driver tap weight | 0 | read/write |
| 0x5 | status | 0, 1 | locked_a, locked_b | 0 | read only |
| | | 2, 3 | timed_out_a, timed_out_b | 0 | read only |
| | | 6:4 | rotation_a, the rotation of A's lock | 0 | read only |
| | | 10:8 | rotation_b, the rotation of B's lock | 0 | read only |
| | | 11 | no_pattern: the selected checker has received a run of ORDER zeros since check was set | 0 | read only |
| 0x6 | steps | 7:0, 15:8 | steps of A's and B's last training, scans and retries included | 0 | read only |
| 0x7 | errors_low | 15:0 | PRBS checker error count, bits 15:0, from the copy taken as this address is presented | 0 | read only |
| 0x8 | errors_high | 15:0 | PRBS checker error count, bits 31:16, from the same copy (saturates) | 0 | read only |
| 0x9 | band | 1:0 | tank band, driven to the tank's band input | 1 | read/write |

## Sign-off

The project needs the `signoff` tool, which runs the benches of `signoff/codat.toml` at the typical,
slow and fast corners and holds each figure to the specification's limits (copied unchanged into
`signoff/codat.limits.toml`). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, which also lists
each part of the specification not built yet.

`signoff run signoff/codat.toml --release` holds the project to the release bars, under which nothing may
be open. It was run once on a second clean clone of commit f7d312b, after `make build`, with nothing in
build/ beforehand and nothing copied in, on the fast ngspice build (FARM_NGSPICE=1), started as the CI
run above ended (2738 s, exit 1). Its last line was:

```
SIGNOFF FAIL codat (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Its spec check passed 32 of 33 items and its four planted faults were caught. The one item that failed
is even_odd (3.98 ps at the slow corner against at most 3 ps), out of reach by analysis and three
recorded attempts. It failed as an error rather than standing as out of reach, because the locked
limits file then named the three attempt records by title, while the sign-off reads each record as a
file. The lock now names the three attempt notes by path, so the row stands as unmet and out of reach.
The release run of commit b76aedc had also failed on divider_swing, which is now met.
The figures that its lane benches at the three corners, its blocks bench at the slow corner and its
clock bench at the slow and fast corners printed (CPU seconds aside) equal those of the CI run above, on
the stock build, to the last digit.

Benches share no results. Each bench computes, at each corner, what its own rows need there, from the
corner's header and cell netlist, and nothing is read from another bench or an earlier run. Its steps
run in processes of their own, each as soon as the steps whose figures it reads have passed, and a step
whose input failed does not run, so the bench fails with the step named. Inside a step, independent
ngspice runs go three at a time (CODAT_WORKERS), each in a folder of its own. The lane's vote scan
and datapath decks, which run beside its lane deck, and the blocks and clock benches run at a lower
priority, so that the lane's own path (tuning, divider, interpolator and chain on one side, driver,
retimer levels and model on the other, then training and the lane deck) keeps the cores. Each step
prints its CPU seconds (its own and those of the simulators that it started).

| bench | corners | what it runs |
|---|---|---|
| lane | tt, ss, ff | tank tuning for the chain deck, divider, interpolator (128 codes on the transistor tank and divider), driver on the lane-loaded tank (tuning and the stated even-odd cases), retimer levels deck, statistical model (pad pulses at a few tap codes, channel steps, statistical eye, tap choice), chain deck (captured flips, capture timing), training of the RTL on the corner's timing model, then the whole transistor lane with PRBS7 through pads and channel on the trained codes and the model's tap, in two segments of 500 compared bits run side by side from reset (note on the lane run in two segments), with the logic's stream delay taken from the routed timing in flow/stream_delay.txt, the model's eye and peak-distortion eye of the same bits, and beside the lane deck the vote scan at the trained codes and two codes either side and the mux4, retimer, edge sampler and converter decks |
| blocks | ss | tank, driver on the lane-loaded tank (tuning, even-odd, seeds), retimer levels deck, pad swing, statistical model, divider and interpolator |
| blocks | tt, ff | tank |
| clock | tt, ss, ff | divider and the 128-code interpolator sweep |
| logic | none | the training bench around the slow-corner model case and its variants (38 cases with the reset test, the PRBS datapath bench, the counter saturation bench and the interpolator decoder bench), in Icarus, compiled into its own run folder |
| flow | none | the logic through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc, on eight cores), then its worst setup and hold slack at the slow and fast corners with a 5 % derate and the detailed router's violations, and the stream clock-to-output against flow/stream_delay.txt (note on the logic through the stock flow) |

The model's path at the slow corner is short (tuning, driver, retimer levels, pad pulses, channel steps
and the statistical eye), because a planted fault on a model row reruns the whole blocks bench there.
The pad decks take the retimer's levels from a short retimer deck (note on the retimer levels deck), and
the model simulates the pad pulses at codes 0, 5, 10 and 15 and then the chosen code and its
neighbours exactly (note on the model's tap search).

The project's own configuration adds rows beside the locked ones: divider_swing (least divider output
swing, at least 0.33 V), interpolator_monotonic (no negative step over the 128 codes) and
interpolator_step_clock_path (largest step at most 8 ps at the slow corner) on the clock bench;
capture_timing (least setup or hold of the capture flip-flops, at least 25 ps), training_lock_a and
training_lock_b (each loop locks on the model), model_lock_a and model_lock_b (the RTL's lock within 2
codes of the chain's captured flip, modulo one tank period, which is 32 codes), scan_flip_a and
scan_flip_b (the captured votes change sign within one code of the trained code) and
model_peak_distortion (the model's eye of the lane's bits at or above its peak-distortion eye) on the
lane bench; stream_delay_current on the flow bench; and in signoff/crossed.toml tank_band_margin_crossed
(the band that the power-up rule chooses holds 8.0 GHz with at least 1.5 % to spare at both crossings).

Planted faults, each a patch in tests/faults applied to a copy by the sign-off:

| fault | slip | caught by |
|---|---|---|
| clamp_on_wrapped_code | the loop's clamp written on the wrapped 7-bit code | logic_bench |
| pad_capacitance_unit | the channel generator writes every pad and ESD capacitance as 1.5 pF instead of 150 fF (rebuilt by `make channel`) | statistical_eye_width at the slow corner |
| interpolator_unit_resistor | one unit resistor of the interpolator's step weights written as 4.89 kohm instead of 48.9 kohm, so step line s15 carries about ten units | interpolator_step_clock_path on the clock bench at the slow corner |
| fast_corner_liberty | the flow's fast-corner Liberty list (FAST_LIB_FILES) copied from the slow corner's line, so the flow repairs hold at the slow corner only | hold_slack on the flow bench, which times the fast corner on the kit's own list |

CPU seconds of each step in the CI run of commit f7d312b, with every bench and corner side by side on
8 cores, the flow bench beside them, and nothing shared. A dash is a corner where the bench does not
run the step.

| step | bench | typical | slow | fast |
|---|---|---|---|---|
| tank tuning for the chain deck | lane | 203 | 201 | 214 |
| divider and converters | lane | 184 | 164 | 182 |
| interpolator, 128 codes on the tank and divider, in two halves | lane | 388 | 359 | 388 |
| driver on the loaded tank (tuning and stated even-odd cases) | lane | 219 | 182 | 206 |
| retimer levels deck | lane | 17 | 16 | 17 |
| model (pad pulses at 5 to 7 tap codes, channel steps, statistical eyes) | lane | 238 | 199 | 286 |
| chain deck (locate and flip runs) | lane | 271 | 303 | 289 |
| training on the model (Icarus) | lane | 2 | 2 | 2 |
| lane, two segments of 680 bits side by side | lane | 1685 | 1639 | 1691 |
| vote scan, trained codes and two either side | lane | 408 | 446 | 441 |
| mux4, retimer, edge sampler, converter | lane | 184 | 181 | 182 |
| tank, both ends of the varactor range | blocks | 82 | 83 | 84 |
| driver on the loaded tank (tuning, even-odd, seeds) | blocks | - | 359 | - |
| divider and converters | blocks | - | 219 | - |
| retimer levels deck | blocks | - | 22 | - |
| pad swing points | blocks | - | 90 | - |
| model | blocks | - | 245 | - |
| interpolator | blocks | - | 396 | - |
| divider and converters | clock | 215 | 212 | 215 |
| interpolator | clock | 393 | 389 | 397 |

The tests took 3 minutes and the benches 2236 s (37 minutes). The lane benches began their lane decks
14.4 to 14.7 minutes after the start of the benches and ended 32 to 33 minutes after it; the flow bench,
at nice 10, ended last. The sign-off then planted each fault in a copy and ran again, from nothing, the
bench that must catch it: the faults took 576 s (logic bench, 16 failures; blocks
bench at the slow corner, statistical eye width 0 UI; clock bench at the slow corner, largest step
19.4 ps; flow, hold slack -12.2 ps). The whole CI run took 2999 s (50 minutes), against 5569 s for the
run of commit b76aedc, whose lane decks began 31 to 35 minutes after the start because the lane's driver
and model ran at a lower priority behind the clock benches' sweeps, and against 140 minutes measured at
review before the benches were regrouped. CPU seconds move with the machine and its load: nearly every step
took about half the CPU seconds of the run of commit b76aedc (the lane decks 1639 to 1691 against 2648
to 2771, on a deck that differs only in the divider's sizes), and that run was on the machine of an
earlier session, so the gain in wall time is not split here between the earlier start, the load and
the machine.

## Commands

On a fresh machine of the chip kind (ngspice, Icarus, the ASAP7 kit and signoff installed), after
`python3 -m pip install -r requirements.txt`:

| command | what it does |
|---|---|
| `make lane CORNER=tt` | builds the logic and the channel, then runs the lane bench at the typical corner |
| `make test` | builds, then runs the tests (`python3 -m pytest -q tests`) |
| `make blocks CORNER=ss` | the block benches at one corner |
| `make logic` | the logic bench (training cases, reset test, PRBS datapath, interpolator decoder) |
| `make flow` | the logic through the stock OpenROAD flow in build/flow, and its slack and route violations (about 21 minutes on eight cores) |
| `make datasheet DATASHEET_RUN="..."` | the rows table of the datasheet from a sign-off run's spec folder |
| `make plots CORNER=ss` | eye, interpolator step and training trace plots of the lane bench run of that corner |
| `make check` | the whole sign-off |
| `make wire-study` | the lane and block steps with the tank wires and then every wire doubled, at the three corners, and the table (about 12 CPU hours) |
| `make crossed-corners` | every block step at the four crossed corners, and the table (about 4 CPU hours) |
| `make supply-ripple` | the tank and the lane at typical with 20 mV of supply ripple, and the table |
| `make aggressor-sweep` | the model's eye at 16 aggressor phases at the three corners, from the model files of a blocks run (`SWEEP_RUNS`), and the table and plot (about 2 CPU minutes) |

`bash .ci/run` installs the Python packages of `requirements.txt` and runs `make test` and then
`signoff run signoff/codat.toml`. The channel is built by `channel/build.py` with scikit-rf, and its
ngspice ladder (`channel/stripline.sp`) is generated by that script.

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | the datasheet: ports, registers, operating conditions, every row with its figure, margin, source and run |
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/registers.md | the register port and the behaviour of the codes and the checker |
| doc/notes/ | one note a design failure, with its cause and fix |
| doc/channel_loss.png | channel insertion loss and pulse |
| doc/eye_tt.png | far-end eye at typical, folded on the fixed-rate clock and labelled by the bits sent, drawn by `make plots` from the lane bench of the CI run of commit f7d312b (schematic) |
| doc/training_trace_ss.png | code against step for A and B, training on the slow corner's model, drawn by `make plots` from the lane bench of the CI run of commit f7d312b |
| doc/interpolator_steps_ss.png | interpolator steps over 128 codes at the slow corner, from the lane bench of the CI run of commit f7d312b (schematic) |
| doc/statistical_eye_ss.png | statistical eye and bathtub at the slow corner (model estimate at 0.5 ps rms jitter and 1 mV rms noise), drawn by `make plots` from the lane bench's model step of the CI run of commit f7d312b |
| doc/model.md | the statistical eye model, its equations and what it leaves out |
| doc/wire_study.md | every wire load doubled, each row's margin at x1 and x2 (`make wire-study`) |
| doc/crossed_corners.md | the block steps at the crossed corners (`make crossed-corners`) |
| doc/aggressor_sweep.md | the model's eye against aggressor phase at the three corners (`make aggressor-sweep`) |
| doc/aggressor_sweep.png | eye width and height against aggressor phase at the three corners (model estimate at 0.5 ps rms jitter and 1 mV rms noise), from the model files of the sign-off run of commit e0361ef |
