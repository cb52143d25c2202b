# Statistical eye model

The model (model/statistical.py) turns the block simulations of one bench run into a far-end
statistical eye at one corner. It is run by the model step of the blocks and lane benches
(benches/bench_model.py), which picks the tap code, and by the lane bench, which compares the
model's eye of the exact bits that the transistor lane sent with the transistor eye.

## Inputs

Every input is simulated in the same bench run at the same corner:

- the driver's pad pulse at each of the 16 tap codes, from the driver-pulse deck on the lane-loaded
  tank (one A bit in sixteen, half the change between a one and all zeros, so a symbol is +1 or -1),
  with the data and tap pairs driven at the high level and swing of the chain deck's retimer;
- the channel ladder's far-end victim response to a 1 V open-circuit step on the victim pair
  (behind the driver's back termination, 50 ohm x rscale a leg) and on each aggressor pair (behind
  the bench sources' 50 ohm), from ngspice with a 1 ps edge, 3 ns long;
- the even-odd bit-width difference of the driver bench under the stated mismatch
  (even_odd_ps of the same run).

## Equations

The pad pulse was measured across the pulse deck's load (R_t = 50 ohm x rscale and C = 150 fF x
cscale a leg), so the open-circuit source behind the driver's back termination R_s is

    v_s = v_pad (1 + R_s / R_t) + R_s C dv_pad/dt

and the far-end pulse is the sum of the source's increments, each carrying the ladder's step
response s(t):

    p(t) = sum_m (v_s[m] - v_s[m-1]) s(t - m dt)

An aggressor bit is the bench source's 0.4 V open-circuit level with 15 ps edges, put through its
own step response in the same way. Its bit starts at the victim's bit start (aggressor phase 0).

At a sampling phase t, the main cursor is h0 = p(t) and every other cursor h_k = p(t + k UI),
k not 0, together with every cursor of both aggressors, is a symbol of +1 or -1, equally likely
and independent. The distribution of their sum is built by convolving two-point distributions on a
0.1 mV grid, and 1 mV rms Gaussian noise is convolved in. The error-rate estimate at a slicer level
y is

    BER(t, y) = 1/2 P(h0 + X < y) + 1/2 P(-h0 + X > y)

with each tail summed from its own end so that 1e-12 is not lost against the rounding of 1. The
sampling instant then moves by 0.5 ps rms Gaussian jitter and by a dual-Dirac of plus and minus a
quarter of the even-odd difference (bits that differ in width by D move their edges by D/4 either
way), both convolved along the phase axis.

The eye width is the longest run of phases, within one UI of the pulse peak, where BER(t, 0) is at
most 1e-12; the height is the largest span of levels about zero where it is at most 1e-12, over
the phases of that run. The crosstalk cost is the height lost when the aggressors are added.

## Tap choice

Each tap code's far-end pulse gives its own statistical eye, and the code with the widest eye at
1e-12 is chosen, the taller one where widths tie. The training step writes that code through the
register block, reads it back, and the lane runs on it.

## Aggressor phase

The blocks bench runs both aggressors at phase 0. The aggressor phase sweep (`make aggressor-sweep`)
takes the model files of a blocks run at each corner, moves both aggressors' bits together over one
UI in steps of 1/16 UI, and finds the eye at each step on the chosen tap code. One UI covers every
phase, because a whole UI only renames the aggressors' symbols. The worst phase is the one of least
width, and where widths tie the lower height and then the earlier phase decide. The aggressors move
together because their step responses are the same (the stripline is symmetric about the victim),
and a sweep of each one's phase alone would take 136 eyes a corner instead of 16. The results are
in the Aggressor phase sweep note.

## Agreement with the transistors

The lane bench rebuilds the far end of its own run by superposition. Each bit of the sent sequence
leaves the driver at a tank crossing of the lane's own tank, a fixed number of crossings before the
UI in which the far end decides it. That number (launch offset, 0 to 12 UIs) is the one that gives
the least rms difference to the transistor waveform. The aggressors' bench source files are put
through their step responses. Both eyes are folded on the same fixed-rate clock over the UIs that
every contributing bit was launched for, and model_height_error_pct is the magnitude of the
difference in eye height over the transistor height.

## What the model leaves out

- B bits are assumed to have the A bit's pulse, so the even-odd difference enters only as timing.
- The driver is taken as a linear source, so its pad pulse at one code stands for every pattern.
- The error rates are estimates at 0.5 ps rms jitter and 1 mV rms noise; ngspice's devices are
  silent in transient and the transistor lane compares about 1000 bits, which proves no low rate.
