# Converter bench operating point at the fast corner

The CI run of commit 3ff5d10 stopped the blocks bench at the fast corner in its datapath step. The converter deck (benches/cml_to_cmos.cir) had no operating point: gmin stepping and source stepping failed, and the transient op gave up with a time step too small at in_p. The drive levels came from the interpolator sweep of that run (high level 0.734 V, least single-ended swing 0.420 V), within a few millivolts of levels that had solved in earlier runs. As in the mux bench (note on the mux bench operating point), the trouble is the bench's kit flip-flops, whose clocks the converters drive, and it comes and goes with small changes of the drive.

The converter deck now starts its transient from zero with uic and skips the operating point. The converter has no node slower than a few tens of picoseconds, and the measured window starts at 1 ns, two periods in. We ran the block steps up to the datapath at the fast corner on the corner files of commit 3ff5d10 with this change (`signoff sim` of the blocks bench, the earlier steps taken from the step store). The datapath step passed, and every converter and mux figure agreed with the CI run of commit 68fb7be at the fast corner within 0.01 ps and 0.03 uA (delay 18.178 ps against 18.186 ps, worst duty 51.491 % in both).

The same failure had stopped the datapath step at the crossed corner slow_cold (slow devices, 0.665 V, 0 C), which the crossed-corners table records for commits a4aea16 and afa0810. We ran the block steps up to the datapath again at slow_cold with this change, at commit dbbb3f3 (`signoff sim` of a copy of studies/crossed_corners.toml whose blocks bench runs the steps tank, chain_tune, divider, interpolator and datapath). Every step passed.

| figure | slow_cold, commit dbbb3f3 |
|---|---|
| converter worst duty | 51.06 % |
| converter delay | 29.3 ps |
| mux swing, eye width | 0.442 V, 123.0 ps |
| retimer aperture | 25.4 ps |
| edge sampler valid window | 111.0 ps |
| divider swing | 0.330 V |
| interpolator steps, least and largest | 3.19 ps, 7.06 ps |
