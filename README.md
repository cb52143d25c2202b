# CODAT

CODAT is a 16 Gb/s NRZ transmitter lane on ASAP7 (0.7 V FinFET, predictive models, pre-layout), sold as
IP for compute chiplets that link to a neighbour across an organic package. An 8 GHz LC tank switches
the final 2:1 CML driver directly. The tank's capacitance absorbs the driver's tail gates, so no clock
buffer follows the oscillator. The tank has four bands, chosen at power-up, and runs from a regulator
of its own. The pad runs at half rate (two 8 Gb/s streams) and the muxes at quarter rate (eight 2 Gb/s
streams on quadrature 2 GHz phases).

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
Ports, operation, the tank's regulator and every row of the sign-off are in the datasheet
(doc/datasheet.md).

## Results

Figures of the CI run of commit 39b549e (`bash .ci/run` on a clean clone, stock ngspice). A schematic
figure is ngspice on the kit's predictive models with estimated wire loads. A model estimate comes from
the statistical eye model, built from the same run's block simulations at the same corner, at 1e-12 with
0.5 ps rms of tank jitter and 1 mV rms of far-end noise. The routed logic is timed on the parasitics
extracted from its own layout. No analog figure is from an extracted layout, because no analog block is
drawn. A figure in parentheses was printed at a corner where the row is not judged. The supply bench
runs the tank on its regulator at 0.665 V at 0 C and at 100 C at each process and gives the worse end,
and the band drift row sets both temperatures itself as well.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, trained codes | 0 | 0 in 1056 bits | 0 in 1056 bits | 0 in 1056 bits | schematic |
| far-end eye height, aggressors on | at least 60 mV (ss) | (202 mV) | 163 mV | (240 mV) | schematic |
| far-end eye width, same fold | at least 0.55 UI (ss) | (0.914 UI) | 0.914 UI | (0.930 UI) | schematic |
| statistical eye width at 1e-12, aggressors on | at least 0.40 UI (ss) | (0.778 UI) | 0.762 UI | (0.786 UI) | model estimate |
| statistical eye height at 1e-12, aggressors on | | 178 mV | 137 mV | 217 mV | model estimate |
| eye height lost to crosstalk (stretch) | at most 15 % (ss) | (3.5 %) | 4.6 % | (2.8 %) | model estimate |
| model against transistors, eye height of the same bits | within 20 % | 1.8 % | 1.8 % | 2.9 % | model against schematic |
| even-odd, stated mismatch, before trim | at most 3 ps (ss) | (5.01 ps) | 4.83 ps, missed | (4.77 ps) | schematic |
| even-odd, 8 seeds at 5 mV sigma, worst | at most 3 ps (ss) | | 1.07 ps | | schematic |
| pad swing into 100 ohm, tap off | at least 0.3 Vppd (ss) | | 0.434 Vppd | | schematic |
| energy per bit, tank and divider included | at most 3.2 pJ/bit (tt) | 0.934 pJ/bit | (0.714 pJ/bit) | (1.252 pJ/bit) | schematic |
| interpolator largest step | at most 8 ps (ss) | (6.43 ps) | 7.77 ps | (5.58 ps) | schematic |
| interpolator range | at least 125 ps (ss) | (494.1 ps) | 492.7 ps | (500.1 ps) | schematic |
| tank range in the chosen band, tank-net wires doubled | 8.0 GHz inside | 7.50 to 8.68 GHz | 7.31 to 8.34 GHz | 7.26 to 8.42 GHz | schematic |
| tank band margin, band chosen by the power-up rule | at least 1.5 % | 6.21 % (band 1) | 4.31 % (band 1) | 5.20 % (band 2) | schematic |
| tank band margin after heating or cooling from 0 to 100 C (tank_band_drift) | at least 1.5 % | 5.99 % | 4.31 % | 4.66 % | schematic |
| tank start-up loop gain, every load on | at least 3 (ss) | | 3.18 | | schematic |
| tank frequency against vdd (tank_supply_pushing) | at most 0.4 GHz/V | 0.076 GHz/V | 0.168 GHz/V | 0.066 GHz/V | schematic |
| tank timing error, 20 mV of 1 Gb/s PRBS ripple on vdd (tank_supply_wander) | at most 8 ps | 1.91 ps | 1.89 ps | 1.01 ps | schematic |
| regulated level under the running tank against the loop's own (tank_supply_level) | within 5 mV | 0.60 mV | 0.80 mV | 1.37 mV | schematic |
| regulated level after a supply ramp | 0.57 to 0.61 V (tt) | 0.575 V | (0.585 V) | (0.562 V) | schematic |
| divider swing | at least 0.33 V | 0.409 V | 0.366 V | 0.418 V | schematic |
| capture flip-flops, least setup or hold | at least 25 ps | 46.7 ps | 41.3 ps | 49.9 ps | schematic |
| RTL lock against the captured flip, A and B | within 2 codes | -0.5, -0.5 | -0.5, -0.5 | -0.5, -0.5 | RTL on the timing model against schematic |
| edge sampler offset, rms of five seeds | at most 5 mV | 4.33 mV | 4.76 mV | 4.13 mV | schematic |
| flow clock uncertainty against the measured duty and quadrature errors (constraint_clock_figures) | within 0.5 ps (ss, ff) | | 0.0035 ps | 0.002 ps | schematic |
| routed logic, worst slack with a 5 % derate, and route violations | at least 0 ps, 0 violations | 0 violations | setup 12.9 ps at the kit's slow corner | hold 17.28 ps at the kit's fast corner | routed logic |
| logic bench, failures | 0 | 0 of 38 cases | | | RTL in Icarus |

The lane compares 1056 bits at each corner, and ngspice's devices carry no noise in a transient, so
error rates are left to the model. The datasheet's rows table gives every row of the same run with its
margin.

## Running it

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts (under
`FLOW_HOME`), the ASAP7 kit and the `signoff` tool, and the Python packages of `requirements.txt`
(`python3 -m pip install -r requirements.txt`).

| command | what it does |
|---|---|
| `bash .ci/run` | CI: installs the Python packages, then `make build`, `make test`, `signoff run signoff/codat.toml` and `signoff run signoff/crossed.toml` |
| `make test` | builds, then runs the tests (`python3 -m pytest -q tests`) |
| `signoff run signoff/codat.toml` | the whole sign-off at the three corners, with its planted faults (`make check`) |
| `signoff sim signoff/codat.toml BENCH --corner C --out DIR` | one bench at one corner, not a sign-off |
| `make lane CORNER=tt` | builds the logic and the channel, then runs the lane bench at one corner |
| `make blocks CORNER=ss` | the block benches at one corner |
| `make logic` | the logic bench (training cases, reset test, PRBS datapath, interpolator decoder) |
| `make flow` | the logic through the stock OpenROAD flow in build/flow, and its slack and route violations |
| `make datasheet DATASHEET_RUN="..."` | the rows table of the datasheet from a sign-off run's spec folder |
| `make plots CORNER=ss` | eye, interpolator step and training trace plots of the lane bench run of that corner |
| `make wire-study` | the lane and block steps with the tank wires and then every wire doubled, at the three corners, and the table |
| `make crossed-corners` | every block step at the four crossed corners, and the table |
| `make supply-ripple` | the tank and the lane at typical with 20 mV of supply ripple, and the table |
| `make aggressor-sweep` | the model's eye at 16 aggressor phases at the three corners, from the model files of a blocks run (`SWEEP_RUNS`), and the table and plot |

The channel is built by `channel/build.py` with scikit-rf, and its ngspice ladder
(`channel/stripline.sp`) is generated by that script.

## Registers

The logic has ten registers on one synchronous port on the logic clock, with registered read data:
control, the two interpolator codes, the reset code, the tap weight, status, training steps, the
checker's error count in two halves, and the tank band. The map and the behaviour of the codes and the
checker are in doc/registers.md.

## Sign-off

The project needs the `signoff` tool, which runs the benches of `signoff/codat.toml` at the typical,
slow and fast corners and holds each figure to the specification's limits (copied unchanged into
`signoff/codat.limits.toml`). The last line of `signoff run` is the verdict, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`.

CODAT is not signed off. The CI run of commit 39b549e (about 87 minutes, 1041 tests passed) passed 41
of the 42 items of its spec check, missing even_odd alone, and caught its four planted faults. The
crossed configuration passed its 5 items. Its last lines were:

```
SIGNOFF OPEN codat (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## Open items

The items on `signoff/pending`:

| item | open because |
|---|---|
| even_odd | 4.83 ps at the slow corner against at most 3 ps (CI run of commit 39b549e), unmet and out of reach after three recorded attempts. A duty trim at the driver is the remaining fix |
| tank_fixed_capacitance | 119 to 165 fF a node against 100 fF on the tank bench (schematic), out of reach after three recorded attempts (design note on tank capacitance). Both tank rows hold |
| wire_study_tank_nets | the wire study's case with only the tank nets doubled has not been run on the four-band, regulated tank |
| tank_start_gain_crossings | the start deck's operating point stops at the regulator's reference core at ff_slow_passives, slow_cold and fast_hot_low, so the start-up gain has no figure there |
| crossed_corners_regulator_op | the crossed-corners study has no divider, interpolator, chain or training figures at slow_cold, for the same reason |
| crossed_corners_divider_swing | the divider swings 0.317 V at slow_fast_passives against the 0.33 V held at the locked corners (crossed-corners study, commit 7a98afe, schematic) |
| tank_jitter_noise_bench | no bench on main derives the tank's jitter, so the model still takes 0.5 ps rms. The noise bench is on branch noise-bench, whose CI run held the jitter row at 0.33, 0.29 and 0.33 ps but failed on its planted fault at ff |

Rows R34 to R45 of the fourth design review are listed in doc/design_review.rst with the test or run
that covers each. The bench rows that they add (tank_supply_pushing, tank_supply_wander,
tank_supply_level, tank_band_drift and constraint_clock_figures) held at every judged corner in the CI
run of commit 39b549e. Neither the noise bench of R36 nor the duty trim of R33 and R38 is built.

## Release

`signoff run CONFIG --release` holds the project to the release bars, under which an open item fails
unless it is recorded as out of reach. Both release runs were made on a second clean clone of commit
39b549e, after `make build`, with nothing else in build/ and the stock ngspice (codat 14:30 to 16:09 and
crossed 16:09 to 16:17 UTC, on a machine shared with other runs). Their last lines were:

```
SIGNOFF OPEN codat (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

In the codat run the spec check passed 41 of its 42 items and the faults check caught 4 of 4. The one
open item is even_odd (4.83 ps at the slow corner against at most 3 ps), which the sign-off reads as
unmet and out of reach from its three attempt notes, the one item that may stand at a release. No
other item stood open or failed.

## Documents

| document | contents |
|---|---|
| doc/datasheet.md | ports, registers, operation, the tank and its regulator, every row with its figure, margin, source and run, and the plots |
| doc/registers.md | the register port and the behaviour of the codes and the checker |
| doc/design_review.rst | faults found in the plan and the design, their fixes and the tests or runs that cover them |
| doc/model.md | the statistical eye model, its equations and what it leaves out |
| doc/notes/ | one note a design failure, with its cause, fix and runs |
| doc/wire_study.md, doc/crossed_corners.md, doc/supply_ripple.md, doc/aggressor_sweep.md | the studies outside CI, each with the runs that made it |
