# Statistical eye model

The model (model/statistical.py) turns the block simulations of one bench run into a far-end
statistical eye at one corner. It is run by the model step of the blocks and lane benches
(benches/bench_model.py), which picks the tap code, and by the lane bench, which compares the
model's eye of the exact bits that the transistor lane sent with the transistor eye.

## Inputs

Every input is simulated in the same bench run at the same corner:

- the driver's pad pulse at the tap codes that the tap search asks for (see Tap choice), from the
  driver-pulse deck on the lane-loaded tank (one A bit in sixteen, half the change between a one and
  all zeros, so a symbol is +1 or -1), with the data and tap pairs driven at the high level and
  swing of retimer A in the retimer levels deck at the same corner;
- the unit interval, half the tank period that the pulse deck's own timing runs measured (62.20 to
  62.32 ps at the three corners, not the nominal 62.5 ps), printed as model_unit_interval_ps;
- the channel ladder's far-end victim response to a 1 V open-circuit step on the victim pair
  (behind the driver's back termination, 50 ohm x rscale a leg) and on each aggressor pair (behind
  the bench sources' 50 ohm), from ngspice with a 1 ps edge, 3 ns long;
- the even-odd bit-width difference of the driver bench under the stated mismatch
  (even_odd_ps of the same run).

The step reads the driver timing step's driver_vtune_v, driver_tank_period_ps, driver_tank_rise_ns
and even_odd_ps and the retimer levels step's retimer_drive_high_v and retimer_drive_swing_v, and
stops before any simulation when one is missing. Its path from nothing is the tank tuning and
stated even-odd cases of the driver, the retimer levels deck, the pad pulses, the channel steps and
the eyes, with nothing from the chain deck.

## Retimer levels

The retimer levels deck runs retimer A with its tap latch, its edge sampler and the driver behind
it, as in the lane, on the tank with the lane's loads at the driver step's vtune, for 4 ns. Mux A's
output is a data source that steps through 11110000 at 8 Gb/s on each ckn rise, where training puts
edge sampler A, behind the mux's 400 ohm x rscale load. Its high and low levels are those of a
mux4 in the same deck with one window held open, so the source swings as the mux does at the
corner. The retimer's settled high level and swing are read from 2 ns on as the chain deck reads
them (time-weighted medians of each leg above and below its mid-level, the swing of the smaller
leg). At the slow corner they come to 0.651 V and 0.332 V, against 0.650 V and 0.333 V from the
chain deck (note on the retimer levels deck).

## Equations

The pad pulse was measured across the pulse deck's load (R_t = 50 ohm x rscale and C = 150 fF x
cscale a leg), so the open-circuit source behind the driver's back termination R_s is

    v_s = v_pad (1 + R_s / R_t) + R_s C dv_pad/dt

and the far-end pulse is the sum of the source's increments, each carrying the ladder's step
response s(t):

    p(t) = sum_m (v_s[m] - v_s[m-1]) s(t - m dt)

An aggressor bit is the bench source's 0.4 V open-circuit level with 15 ps edges, put through its
own step response in the same way. Level, edge and the 0.35 V common mode are defined once, in the
aggressor generator (LEVEL_VPPD, EDGE_S and COMMON_MODE_V), for the model and the lane deck alike. A
source that launches 0.4 Vppd into the matched line swings twice that open circuit, so one +1
symbol, half the change from a zero to a one, is 0.4 V. Its bit starts at the victim's bit start
(aggressor phase 0) and lasts one model UI.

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

## Peak-distortion limit

peak_distortion_eye gives the eye of the worst symbol pattern, the statistical eye's limit as noise
and jitter vanish. At each phase the lowest one is h0 less the sum of the magnitudes of every other
cursor of the victim and both aggressors, and the highest zero lies as far above -h0. The sampling
instant lies a quarter of the even-odd difference either side of the phase, and the worse side
counts. The height is twice the worst one's level, exact at its phase, and width and centre come
from the same phase grid as the statistical eye's. It is the figure for the lane's agreement, where
it must lie at or below the superposed eye of the same pulses, since no sent pattern can be worse
than the worst one.

The statistical eye at zero noise and jitter meets it where every pattern is more likely than
1e-12, that is with fewer than about 40 cursors that matter. With a real channel's hundred small
cursors the worst patterns are rarer than that, and the statistical eye at 1e-12 lies above the
limit. On the far responses of the slow corner at tap code 15 (UI 62.32 ps, even-odd 3.98 ps) the
limit is 0.834 UI and 150.7 mV, the statistical eye at zero noise and jitter 0.842 UI and 152.9 mV,
and at 0.5 ps and 1 mV rms 0.778 UI and 147.9 mV.

## Tap choice

The tap DAC compresses towards its top codes (note on driver tap step linearity), so the pulse of
one code cannot be taken from its neighbours. The model simulates the pad pulse at codes 0, 5, 10
and 15 and estimates every other code's eye from a pulse interpolated linearly in code between the
two simulated codes around it. The code with the best estimate and its two neighbours are then
simulated. Among the simulated codes the best is taken, and while it has a neighbour that has not
been simulated, that neighbour is simulated and the best taken again. The chosen code is always a
simulated one and better than both of its neighbours. The best is the widest eye at 1e-12, the
taller one where widths tie, then the lower code.

The pad and far-end tables carry the simulated codes only. The step prints the code chosen
(tap_code), the best estimate (model_tap_estimate) and the number of codes simulated
(model_tap_codes_simulated), and writes the list of simulated codes to its log. The training step
writes the chosen code through the register block, reads it back, and the lane runs on it.

## Data skew

The pad decks place their data from the tank period and phase that their own timing runs measured.
The tank's rise in the measured run less that phase is the data skew. The swing step prints the
worst over its resistor points as data_skew_ps and the model step the worst over its codes as
model_data_skew_ps, and either step stops where a run passes 6 ps (about 0.1 UI). The reason and
the figures are in the note on the tap search and the pulse deck's timing.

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
