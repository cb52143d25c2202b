# Chain deck solver

The chain deck is solved with KLU. Where a chain run stops with a time step too small, the bench runs the same deck again on Sparse 1.3 and takes its waveforms. run_deck in benches/simulate.py leaves out the deck's `.option klu` line for that run, and raises TimestepTooSmall for any log that holds the message, whatever the exit code. The second run keeps its own deck and log in the step folder (chain_scan_sparse.cir, for example), and the bench log carries a line that names the stopped run.

## Stops

Three chain runs stopped with a time step too small. In each, ngspice cut the step to 1.25e-24 s, an eighth of the least step that it allows at a 1 ps limit (1e-23 s). In the first two the last point that it kept lies on the falling edge of capture clock A, and the third was not probed there.

| run | commit | corner | deck | stop | node named | capture clock A at the stop |
|---|---|---|---|---|---|---|
| wire study, every wire doubled | a4aea16 | typical | chain_flip | 3.29 ns | qa0 | falling through 0.66 V |
| CI run, divider of the second attempt (note on the divider output swing) | 68fb7be | slow | chain_scan | 9.3945 ns | xlane.xcapture_a.n_m2_d | 0.46 V to 0.15 V in the last 3 ps |
| CI run, bias reference at 0.2 mA (note on the bias reference current) | 0f1b7b6 | slow | chain_scan | 9.3941 ns | xtoggle.n_m0_g | |

The node named is the first unknown that failed the convergence test, so qa0 (a static code input) says little about the cause.

## Cause

We ran the stopped flip deck of the wire study again, with the header, cell netlist, code and stream files of that run and spice/lane.sp of commit a4aea16, to 3.45 ns.

| deck | result |
|---|---|
| as run (KLU, trapezoidal rule) | stops at 3.29 ns |
| `method=gear` | stops at 3.29 ns |
| code change at 3.29 ns moved 0.3 ps later | stops at 3.29 ns |
| code change at 3.29 ns moved 5 ps later | stops at 3.29 ns |
| Sparse 1.3 (no `.option klu`) | runs to 3.45 ns |
| the flop's three 10 uohm resistors at 0.03 ohm, in a copy of the cell netlist | stops at 3.29 ns |

So the stop comes neither from the code change's breakpoint nor from the integration method, and it goes with the solver. ngspice orders and pivots a KLU matrix only at the first time point and after a singular matrix. Every later Newton iteration refactors on those pivots (klu_refactor). The kit's DFFHQNx1 netlist holds 386 parasitic resistors from 10 uohm to 39 ohm, 78 of them below 1 ohm, beside capacitors down to 0.01 aF, so its conductances lie many decades above those of the transistors around it. We take the cause to be a refactorization that is too inaccurate for Newton to converge while capture flop A switches, at any step. This was not traced to one element, and the flop's three smallest resistors alone do not start it. Sparse 1.3 also keeps its first pivot order, but the order that its own search picked runs through.

The stop depends on small changes. At commit 22c661c, whose interpolator base tails are 2.12 kohm rather than the 2.24 kohm of commit a4aea16, the chain step at the typical corner with every wire doubled ran through on KLU.

## Fix

We keep KLU for the clean runs, because Sparse 1.3 costs close to twice the CPU time. The chain step at the typical corner with every wire doubled took 356 CPU s on KLU and 622 CPU s on Sparse 1.3, on the same commit in the same hour. The chain step lies on the lane bench's path, and the CI run of commit b488965 finished 319 s inside its 90 minutes. Where KLU ends cleanly the bench runs exactly the deck that it ran before, so its figures do not move. No log of the sign-off run of commit b488965 holds the message.

## Figures on Sparse 1.3

Both solvers were run on the same chain step, with `.option klu` taken out of benches/chain.cir in a working copy of commit 22c661c (schematic). The KLU figures at the bench wires come from the CI run of commit b488965, whose benches, decks and cells are those of commit 22c661c, and whose divider and interpolator figures at this corner our run matched to every printed digit.

| figure | bench wires, KLU | bench wires, Sparse | wires doubled, KLU | wires doubled, Sparse |
|---|---|---|---|---|
| chain_capture_margin_ps | 54.3439 | 54.3439 | 55.4787 | 55.4787 |
| captured flip A, B | 83.5, 98.5 | 83.5, 98.5 | 81.5, 96.5 | 81.5, 96.5 |
| clock crossing flip A, B | 82.1993, 96.9127 | 82.1993, 96.9127 | 80.4917, 95.5462 | 80.4917, 95.5462 |
| sampler lag A, B | 6.3165, 5.7669 ps | 6.3165, 5.7668 ps | 4.3577, 4.2311 ps | 4.3577, 4.2311 ps |
| largest change of any chain figure | | 1e-4 ps | | 2e-5 ps |

Every vote of both flip runs was the same on both solvers. With every wire doubled, the Sparse run went on through the swing, model and training steps, and both streams locked (training_locked_a and _b 1, lock errors -0.5 codes each).

The stopped scan deck of the CI run of commit 68fb7be (slow corner, divider of the second attempt) stopped again at 9.3945 ns on KLU when we ran it here, with its own header, cell netlist, code and stream files and the lane of that commit. On Sparse 1.3 the same deck passed the stop and reached 10 ns, where we ended it. Capture clock A on that run lay within 0.1 mV of the KLU run's at the last four points before the stop. It took 599 CPU s.

| figures | command | corner |
|---|---|---|
| bench wires, KLU | `signoff run signoff/codat.toml` (CI run of commit b488965) | tt |
| bench wires, Sparse | `CODAT_WORKERS=1 signoff sim build/chain_tt.toml blocks --corner tt`, steps chain_tune divider interpolator chain | tt |
| wires doubled, KLU | the same with `CODAT_WIRE_TANK=2 CODAT_WIRE_LOCAL=2`, commit 22c661c unchanged | tt |
| wires doubled, Sparse | the same with steps chain_tune divider interpolator driver chain swing model training | tt |

build/chain_tt.toml is studies/crossed_corners.toml with the typical corner of the limits file in place of its corners.

## Not run

- The vote scan on Sparse 1.3 at the bench wires. Where KLU ends cleanly, the scan runs the deck that it ran before, so its flips do not move.
- The lane deck, which also runs on KLU with the same kit flops, is unchanged.

## Code edges without breakpoints

The scan deck's stop of the note on the divider output swing came at a code step: with stream A's and stream B's code changes at 9.3945 ns left out, the deck ran on, and moved 5 or 50 ps later, the stop moved with them. Each code change was a PWL corner, and a PWL corner is a breakpoint. At a breakpoint ngspice's transient loop (its source, read in a public copy) takes the next step on the first-order rule and at most a tenth of the last step or of the gap to the next breakpoint. We take it that where that short first-order step falls while a capture flop switches, KLU's refactorization on the pivots that it keeps fails, as in the cause above; this was not traced inside the solver, and what was shown is that the stop goes with the breakpoint.

The register outputs that drive the code lines are therefore tanh steps now, written as behavioural sources that set no breakpoint. Each edge has the 10 to 90 % time of the 20 ps linear ramp that it replaces (16 ps) and is centred where that ramp was. The chain decks and the interpolator sweep take them alike (one function, schedule_sources in benches/codes.py; tests on a source's level before, half way through and after an edge, and on the 10 and 90 % points of a falling edge).

The stopped deck was built again and run both ways: the scan of the lane bench at the slow corner on the third attempt's divider, with the scan reach of three codes that it had when it stopped (the bench now scans two), trained codes 79 and 95 and vtune 0.109915 V, from the header and cell netlist of that bench's run, with the fast ngspice build.

| code sources | KLU |
|---|---|
| PWL, 20 ps ramps | stops at 9.3945 ns, node xlane.xcapture_a.n_m2_d, as in the CI run of commit 68fb7be |
| tanh, no breakpoints | runs the whole 17.73 ns; votes 2 at codes -3 to 0 and -2 at +1 to +3 on both streams, flip errors 0.5 and 0.5 codes |

The two runs took the same time points up to the first code change, at 3.4056 ns. From 1 to 9.3 ns capture clock A differed by at most 4.7 mV between them, the captured outputs by at most 0.6 mV.

With the PWL sources the same divider's scan over two codes either side (the lane bench at the slow corner, same run) went through on KLU, because its code steps fall elsewhere. The stop depends on where a code step falls against the capture flops' switching, so the cure is in the sources rather than in the scan's reach.
