# Sign-off run time

The whole CI run of commit e0361ef took 8408 s (140 minutes) on 8 cores, and the same commit did not finish within 7200 s on the CI machine. The limit for a run is 90 minutes.

## Cause

- The lane bench ran the interpolator, chain, driver, model and training steps again at each corner, although the blocks bench at the same corner had just run them with the same netlists. That was about 2500 CPU seconds a corner spent twice.
- Every step ran its ngspice decks one after another, so the 16 pad pulses of the model step, the 8 seeds of the even-odd case and the 128-code interpolator sweep each took one core for many minutes while others sat idle.
- The sign-off plants each fault in a copy of the project and its build and runs the bench that must catch it again. The pad capacitance fault changes only the channel, but the blocks bench at the slow corner ran every step again, for about 50 minutes alone at the end of the run.

## Fix

- Each bench step runs through a store in the build tree (build/steps). An entry is kept under a key of the project's code, the corner's header and the study settings, and it records the figures that the step read, the decks and project files that it ran and every subcircuit of the cell netlist that those decks reach. A later run of the step takes the entry where all of these are unchanged. The step runs under a lock of its key, so the lane bench at a corner waits for the blocks bench's step and takes its result rather than simulating it again.
- The lane bench now runs the blocks bench's own steps through the store, tank and divider included, so that its figures are those of the blocks bench at the same corner.
- Independent runs go side by side, three at a time a bench (CODAT_WORKERS): the two ends of a tank tuning, the tank bench's two runs, the interpolator sweep in two halves split at a quadrant edge, the seeds beside the stated even-odd cases, the pad swing points, and the 16 pad pulses.
- The driver's tuning and even-odd cases need nothing of the chain, so they run as their own step (driver) before the chain in the blocks bench and after it in the lane bench, and the two benches run them side by side. The pad swing points, which take the chain's retimer levels, run as a step of their own (swing).
- A planted fault that changes only the channel now reruns the model step alone, because no other block step reads the channel. A fault in one cell reruns only the steps whose decks reach that cell.

## First run

The CI run of commit 68fb7be on a clean clone took 3 minutes of tests and 4637 s (77 minutes) of benches, with the flow bench (2484 s) beside them, before the faults. Each lane bench took its tank, divider and interpolator steps itself and the rest from the blocks bench, and its lane step began 32 to 35 minutes after the start. In the faults, the clock bench at the slow corner took its tank from the store and caught the interpolator fault (19.4 ps), and the blocks bench in the copy took the tank, divider, interpolator and chain from the store.

It also showed two faults of its own:

- Steps that write a deck template into their run folder (the driver's tuning deck) recorded it as a project file. In the copy of the project that the sign-off makes for a fault, the run folder lies outside the copy, so the store could not check or record such a step and the step failed. Files in a run folder now follow from the figures, as the files that a deck includes from it already did, and only project sources outside the build tree are recorded.
- The vote scan at the slow corner stopped with a time step too small at a capture flip-flop, with the divider of the second attempt in the note on the divider output swing, so the blocks bench gave no figure at that corner. That divider is not adopted.

## Lane in two segments

The lane step was the last to end in that run, so the lane now runs its 1000 compared bits as two runs of 500 from reset side by side (note on the lane run in two segments). The CI run of commit b488965 on a clean clone took 5081 s in all: 3 minutes of tests, 4050 s (68 minutes) of benches with the flow bench beside them, and 805 s of faults. Each lane bench began its lane step 37 to 39 minutes after the start, and the step took 28 to 29 minutes on a machine with a load average of 7 to 11. The CI run of commit 3ff5d10 before it took 5731 s and failed at the fast corner in the converter bench (note on the converter bench operating point).

## Flow on eight cores

The flow bench now runs on eight cores (note on the logic through the stock flow), and a fourth fault runs the flow once more. The CI run of commit 1d4cc40 on a clean clone took 4937 s in all: 3 minutes of tests, 3382 s (56 minutes) of benches and 1351 s of faults. The flow bench ended last among the benches, 3038 s after its start, because it runs at nice 10 and the ngspice runs take the cores first. In the faults the layout fault's flow run took most of the time, while the release run's flow shared the machine with it. The run of commit 0f1b7b6 before it, with other simulations beside it for its first hour, was stopped after its benches, whose vote scan at the slow corner had stopped on KLU (note on the chain deck solver).

## Without the store

The store let a bench sign off on another bench's simulations, and a planted fault's copy on the clean run's, and its key left out the kit's model files, so a stale entry could pass. It is gone. Each bench now computes, at each corner, what its own rows need there, and nothing else.

- The lane bench takes the capture, training, model-lock and scan rows, because it runs the chain, the model and the training for its own deck. The vote scan (now the trained code and two codes either side) and the mux4, retimer, sampler and converter decks run beside the lane deck.
- The blocks bench runs the tank alone at the typical and fast corners, where only the tank rows stand, and at the slow corner the tank, the driver with its seeds, the retimer levels deck, the pad swing, the model and the interpolator. The model's path there has nothing of the chain.
- The clock bench runs the divider and the interpolator sweep, with no tank run.
- Each step runs in a process of its own once the steps whose figures it reads have passed, so independent steps of one bench run side by side and each prints its own CPU seconds. A step whose input failed does not run.
- In the lane bench the scan and datapath steps, and the whole blocks and clock benches, run at nice 5, so that the lane's own path keeps the cores: the tuning, divider, interpolator and chain on one side, the driver, retimer levels and model on the other, then the training and the lane deck. Until the CI run of commit b76aedc the lane's driver, retimer levels and model also ran at nice 5 (below).

The CI run of commit b76aedc on a clean clone took 5569 s in all (93 minutes): 6.5 minutes of tests, 3978 s of benches and 1198 s of faults. The lane benches began their lane decks 31 to 35 minutes after the start. They waited there for their model steps, which ran at nice 5 behind the clock benches' interpolator sweeps after the chain had ended, so the nice value of the lane's model step is worth moving to the lane's own path in a later run. The flow bench, at nice 10, ended last among the benches, and the layout fault's flow run took most of the fault phase. The test suite grew to 923 tests and took 6.5 minutes against 3 before; which tests take the time was not measured.

The CI run of commit f7d312b on a clean clone, with the lane's driver, retimer levels and model at the lane's own priority, took 2999 s (50 minutes): 3 minutes of tests, 2236 s of benches and 576 s of faults. The lane decks began 14.4 to 14.7 minutes after the start of the benches and ended 32 to 33 minutes after it, and the flow bench ended last. The lane decks took 1639 to 1691 CPU seconds against 2648 to 2771 in the run of commit b76aedc, on a deck that differs only in the divider's sizes, and nearly every other step took about half its CPU seconds there too. That run was on the machine of an earlier session, so the gain in wall time is not split between the earlier start, the load and the machine. The tests took 3 minutes against 6.5 minutes there (923 and 932 tests); in a run of the whole suite beside other simulations the channel ladder's pulse test took 140 s of its 540 s.

Its last line was "SIGNOFF OPEN codat (not signed off)". The spec check passed 32 of 33 items, the one left (even_odd, 3.98 ps at the slow corner) stood on the pending list, and the four planted faults were caught: the logic bench with 16 failures, the blocks bench at the slow corner with a statistical eye width of 0 UI, the clock bench at the slow corner with a largest step of 19.4 ps, and the flow with a hold slack of -12.2 ps. A second CI run on a clean clone of commit 5edf905 (a constant written as atanh(0.8), and comments) ended the same way after 3197 s, and every figure of its lane, blocks and clock benches equalled the first run's.

CPU seconds of each step in that run, with every bench and corner side by side on 8 cores and the flow bench beside them. A dash is a corner where the bench does not run the step.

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

## Release runs

`signoff run signoff/codat.toml --release` holds the project to the release bars, under which nothing may be open. It was run on a second clean clone of commit f7d312b, after `make build`, with nothing in build/ beforehand and nothing copied in, on the fast ngspice build (FARM_NGSPICE=1), started as the CI run above ended. It took 2738 s and exited 1, with the last line

```
SIGNOFF FAIL codat (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Its spec check passed 32 of 33 items and its four faults were caught. even_odd failed as an error rather than standing as out of reach, because the locked limits file then named the three attempt records by title while the sign-off reads each record as a file. The lock now names the three attempt notes by path, so the row stands as unmet and out of reach. The figures that its lane benches, its blocks bench at the slow corner and its clock bench at the slow and fast corners printed (CPU seconds aside) equalled those of the CI run on the stock build to the last digit. The release run of commit b76aedc had also failed on divider_swing, which has been met since.

## Four-band tank

In the CI run of commit 10bdb20 on a clean clone (stock ngspice), the first on this tank, every locked row held but even_odd (4.94 ps at the slow corner), the supply rows held at typical, and the crossed configuration passed at both crossings.

The CI run of commit 4df1e00 on a clean clone, with the four-band tank on its regulator, ran 976 tests in 187 s. Its spec check passed 38 of 39 items in 2989 s, the one left being even_odd (4.94 ps at the slow corner, unmet and out of reach), and its four faults were caught in 642 s. The crossed configuration passed its 5 items in 430 s. The last lines were

```
SIGNOFF OPEN codat (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```
