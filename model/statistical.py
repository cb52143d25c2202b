import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import fftconvolve

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "channel"))
import aggressors  # noqa: E402

# The bench passes the UI that its pulse deck measured at the corner. The nominal one serves the
# tools that read a bench's tables afterwards without its figures.
UNIT_INTERVAL = 62.5e-12
TIME_STEP = 0.5e-12
JITTER_RMS = 0.5e-12
NOISE_RMS = 1e-3
TARGET_BER = 1e-12
LEVEL_STEP = 0.1e-3
PHASE_MARGIN = 12e-12
PHASE_SPAN_UI = 1.0
GAUSSIAN_REACH = 10

# A bench source that launches LEVEL_VPPD into the matched line swings twice that open circuit, so
# one +1 symbol, half the change from a zero to a one, is LEVEL_VPPD of open-circuit differential.
AGGRESSOR_LEVEL = aggressors.LEVEL_VPPD
AGGRESSOR_EDGE = aggressors.EDGE_S


class StatisticalEye(NamedTuple):
    phases: np.ndarray      # s from the main cursor's peak
    levels: np.ndarray      # V at the slicer
    ber: np.ndarray         # estimate, phases by levels
    width_ui: float
    height_v: float
    centre_s: float


# WAVEFORMS ON ONE GRID

def uniform(time, values, step=TIME_STEP):
    """values resampled on a grid of step from time[0]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of one length, at least two points")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(time) > 0):
        raise ValueError("values must be finite and time rising")
    grid = time[0] + np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1) * step
    return grid, np.interp(grid, time, values)


def aligned_step(time, response, start, edge, step=TIME_STEP):
    """Step response on a grid of step whose index 0 is the middle of the source's edge."""
    grid, values = uniform(time, response, step)
    first = int(round((start + edge / 2 - grid[0]) / step))
    if not 0 <= first < values.size - 1:
        raise ValueError("the step's edge lies outside its response")
    return values[first:]


# CHANNEL

def thevenin_source(pad, source_ohms, load_ohms, pad_farads, step=TIME_STEP):
    """Open-circuit source that gives the pad waveform across load_ohms and pad_farads a leg.

    v_s = v_pad (1 + R_s / R_t) + R_s C dv_pad/dt, with R_s the driver's back termination."""
    pad = np.asarray(pad, dtype=float)
    if not (source_ohms > 0 and load_ohms > 0 and pad_farads >= 0):
        raise ValueError("resistances must be positive and the pad capacitance not negative")
    return pad * (1 + source_ohms / load_ohms) + source_ohms * pad_farads * np.gradient(pad, step)


def through_channel(source, step_response):
    """Far-end response to a source waveform: its increments, each carrying the channel's step response."""
    source = np.asarray(source, dtype=float)
    step_response = np.asarray(step_response, dtype=float)
    if source.ndim != 1 or step_response.ndim != 1 or step_response.size < source.size:
        raise ValueError("need 1-D arrays, the step response at least as long as the source")
    increments = np.diff(source, prepend=0.0)
    return np.convolve(increments, step_response)[:step_response.size]


def aggressor_source(size, start, level=AGGRESSOR_LEVEL, edge=AGGRESSOR_EDGE, step=TIME_STEP,
                     unit_interval=UNIT_INTERVAL):
    """One aggressor bit of the bench source: rises over edge from start and falls from start + UI."""
    time = np.arange(size) * step
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - unit_interval) / edge, 0, 1)
    return level * (rise - fall)


# SYMBOL SUMS

def add_symbol(pmf, cursor, level_step=LEVEL_STEP):
    """Distribution of X + d c, d = +1 or -1 equally likely, from that of X on a grid of level_step."""
    shifted = np.zeros_like(pmf)
    for signed in (cursor, -cursor):
        bins = signed / level_step
        whole = int(np.floor(bins))
        fraction = bins - whole
        for offset, weight in ((whole, 1 - fraction), (whole + 1, fraction)):
            if weight == 0 or abs(offset) >= pmf.size:
                continue
            if offset >= 0:
                shifted[offset:] += 0.5 * weight * pmf[:pmf.size - offset]
            else:
                shifted[:offset] += 0.5 * weight * pmf[-offset:]
    return shifted


def gaussian_kernel(sigma, step):
    if sigma == 0:
        return np.ones(1)
    reach = int(np.ceil(GAUSSIAN_REACH * sigma / step))
    offsets = np.arange(-reach, reach + 1) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    return kernel / kernel.sum()


def dual_dirac_kernel(spacing, step):
    """Two equal impulses at -spacing/2 and +spacing/2, each split between its neighbouring samples."""
    half = abs(spacing) / 2 / step
    reach = int(np.floor(half)) + 1
    kernel = np.zeros(2 * reach + 1)
    for position in (reach - half, reach + half):
        low = int(np.floor(position))
        fraction = position - low
        kernel[low] += 0.5 * (1 - fraction)
        if fraction:
            kernel[low + 1] += 0.5 * fraction
    return kernel


def sample(pulse, times, step=TIME_STEP):
    """pulse at the given times, zero outside its grid."""
    return np.interp(times / step, np.arange(pulse.size), pulse, left=0.0, right=0.0)


# STATISTICAL EYE

class Cursors(NamedTuple):
    phases: np.ndarray      # s from the main cursor's peak
    main: np.ndarray        # V, the victim's main cursor at each phase
    others: np.ndarray      # V, every other cursor of victim and aggressors, phases by cursors


def checked_pulses(victim, aggressors, unit_interval, step):
    victim = np.asarray(victim, dtype=float)
    if not unit_interval > 0:
        raise ValueError("the unit interval must be positive")
    if victim.ndim != 1 or victim.size * step < 3 * unit_interval or not np.all(np.isfinite(victim)):
        raise ValueError("the victim pulse must be a finite array of at least three UIs")
    aggressors = [np.asarray(pulse, dtype=float) for pulse in aggressors]
    for pulse in aggressors:
        if pulse.ndim != 1 or not np.all(np.isfinite(pulse)):
            raise ValueError("an aggressor pulse must be a finite 1-D array")
    if victim[int(np.argmax(victim))] <= 0:
        raise ValueError("the victim pulse has no positive main cursor")
    return victim, aggressors


def cursors(victim, aggressors, unit_interval, step=TIME_STEP, shift=0.0):
    """Main and other cursors of the victim and aggressor pulses at each phase, sampled shift later."""
    peak = int(np.argmax(victim)) * step
    # Phases reach a whole UI either side of the peak, because a flat-topped pulse
    # peaks at one end of its top.
    reach = PHASE_SPAN_UI * unit_interval + PHASE_MARGIN
    phases = np.arange(-int(round(reach / step)), int(round(reach / step)) + 1) * step
    longest = max([victim.size] + [pulse.size for pulse in aggressors])
    count = int(np.ceil(longest * step / unit_interval))
    shifts = np.arange(-count, count + 1)
    times = peak + shift + phases[:, None] + shifts[None, :] * unit_interval
    main = sample(victim, peak + shift + phases, step)
    others = [sample(victim, times[:, shifts != 0], step)]
    others += [sample(pulse, times, step) for pulse in aggressors]
    return Cursors(phases, main, np.concatenate(others, axis=1))


def statistical_eye(victim, aggressors=(), even_odd_s=0.0, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
                    target=TARGET_BER, step=TIME_STEP, level_step=LEVEL_STEP, unit_interval=UNIT_INTERVAL):
    """Eye of the victim's far-end pulse at an error-rate estimate of target.

    victim is the far-end response to one +1 symbol (half the change between a one and a zero)
    and each aggressor the victim's far-end response to one +1 bit of that aggressor, all on
    one grid of step, with symbols unit_interval apart. Every other symbol of victim and
    aggressors is +1 or -1, equally likely and independent. The far-end noise is Gaussian
    (noise_rms), and the sampling instant moves by Gaussian jitter (jitter_rms) and by a
    dual-Dirac of +-even_odd_s/4, since bits one even_odd_s apart in width move their edges by a
    quarter of that each way. Zero noise and jitter leave the symbols' own distribution."""
    victim, aggressors = checked_pulses(victim, aggressors, unit_interval, step)
    if not (jitter_rms >= 0 and noise_rms >= 0 and 0 < target < 0.5 and even_odd_s >= 0):
        raise ValueError("jitter, noise and even-odd must not be negative, target within (0, 0.5)")
    phases, main, others = cursors(victim, aggressors, unit_interval, step)

    # LEVEL DISTRIBUTION OF EVERY OTHER SYMBOL
    span = np.max(np.abs(others).sum(axis=1) + np.abs(main)) + GAUSSIAN_REACH * noise_rms + 2 * level_step
    count = int(np.ceil(span / level_step))
    levels = np.arange(-count, count + 1) * level_step
    noise = gaussian_kernel(noise_rms, level_step)
    below = np.empty((phases.size, levels.size))
    above = np.empty((phases.size, levels.size))
    for row in range(phases.size):
        pmf = np.zeros(levels.size)
        pmf[count] = 1.0
        for cursor in others[row]:
            if cursor != 0:
                pmf = add_symbol(pmf, cursor, level_step)
        pmf = np.convolve(pmf, noise, mode="same")
        # Each tail is summed from its own end, so that 1e-12 is not lost against the rounding of 1.
        cumulative = np.cumsum(pmf)
        survival = np.cumsum(pmf[::-1])[::-1] - pmf
        below[row] = np.interp(levels - main[row], levels, cumulative, left=0.0, right=1.0)
        above[row] = np.interp(levels + main[row], levels, survival, left=1.0, right=0.0)
    ber = 0.5 * below + 0.5 * above

    # TIMING: GAUSSIAN JITTER AND EVEN-ODD DUAL-DIRAC
    kernel = np.convolve(gaussian_kernel(jitter_rms, step), dual_dirac_kernel(even_odd_s / 2, step))
    padded = np.pad(ber, ((kernel.size // 2, kernel.size // 2), (0, 0)), mode="edge")
    ber = np.stack([np.convolve(padded[:, column], kernel, mode="valid") for column in range(levels.size)], axis=1)

    width, height, centre = eye_opening(phases, levels, ber, target, unit_interval)
    return StatisticalEye(phases, levels, ber, width, height, centre)


def peak_distortion_eye(victim, aggressors=(), even_odd_s=0.0, unit_interval=UNIT_INTERVAL, step=TIME_STEP,
                        level_step=LEVEL_STEP):
    """Eye of the worst symbol pattern: the statistical eye's limit at vanishing noise and jitter.

    At each phase a one may fall to main less the sum of every other cursor's magnitude, victim's
    and aggressors', and a zero rise as far, and the sampling instant lies even_odd_s/4 either side
    of the phase, the worse of the two counting. ber is 1 where a pattern can err and 0 elsewhere.
    Width and the centre come from the phase grid, and the height, twice the worst one's level,
    is exact at its phase."""
    victim, aggressors = checked_pulses(victim, aggressors, unit_interval, step)
    if not even_odd_s >= 0:
        raise ValueError("even-odd must not be negative")
    inner = None
    for shift in (-even_odd_s / 4, even_odd_s / 4):
        phases, main, others = cursors(victim, aggressors, unit_interval, step, shift)
        worst = main - np.abs(others).sum(axis=1)
        inner = worst if inner is None else np.minimum(inner, worst)

    count = int(np.ceil(np.max(np.abs(inner)) / level_step)) + 2
    levels = np.arange(-count, count + 1) * level_step
    ber = (np.abs(levels)[None, :] >= inner[:, None]).astype(float)
    within = np.abs(phases) <= PHASE_SPAN_UI * unit_interval
    open_phase = (inner > 0) & within
    if not open_phase.any():
        return StatisticalEye(phases, levels, ber, 0.0, 0.0, 0.0)
    start, length = longest_run(open_phase)
    run = np.arange(start, start + length)
    centre = phases[run[len(run) // 2]]
    return StatisticalEye(phases, levels, ber, float(length * step / unit_interval), float(2 * inner[run].max()),
                          float(centre))


def eye_opening(phases, levels, ber, target, unit_interval=UNIT_INTERVAL):
    """Width (UI) at the zero threshold, height (V) at the best phase, and the centre phase.

    Only the longest run of open phases within PHASE_SPAN_UI of the pulse peak counts, and only
    the run of open levels that contains zero."""
    within = np.abs(phases) <= PHASE_SPAN_UI * unit_interval
    zero = int(np.argmin(np.abs(levels)))
    open_phase = (ber[:, zero] <= target) & within
    if not open_phase.any():
        return 0.0, 0.0, 0.0
    step = phases[1] - phases[0]
    best, width = longest_run(open_phase)
    start = best
    run = np.arange(start, start + width)

    heights = []
    for row in run:
        open_level = ber[row] <= target
        low, high = zero, zero
        while low > 0 and open_level[low - 1]:
            low -= 1
        while high < levels.size - 1 and open_level[high + 1]:
            high += 1
        heights.append(levels[high] - levels[low])
    centre = phases[run[len(run) // 2]]
    return float(width * step / unit_interval), float(max(heights)), float(centre)


def longest_run(flags):
    """Start and length of the longest run of true values."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


# RESPONSES FROM THE BLOCK SIMULATIONS

class Responses(NamedTuple):
    pad_pulses: dict        # tap code: pad pulse (V) on the model grid, bit start at bit_start
    far_pulses: dict        # tap code: far-end pulse (V)
    crosstalk: list         # far-end victim response to one bit of each aggressor (V)
    steps: dict             # channel step responses by drive (victim, a1, a2)
    bit_start: float        # s, start of the pulsed bit on the grid
    unit_interval: float    # s, half the tank period of the pulse deck


def far_pulse(pad_time, pulse, steps, source_ohms, load_ohms, pad_farads, step=TIME_STEP):
    """Pad pulse on the model grid, cut or padded to the channel steps' length, and its far-end pulse."""
    size = steps["victim"].size
    _, pad = uniform(pad_time - pad_time[0], pulse, step)
    pad = np.concatenate([pad, np.zeros(size - pad.size)]) if pad.size < size else pad[:size]
    return pad, through_channel(thevenin_source(pad, source_ohms, load_ohms, pad_farads, step), steps["victim"])


def far_responses(pad_time, pad_pulses, steps, source_ohms, load_ohms, pad_farads, bit_start,
                  aggressor_phase=0.0, step=TIME_STEP, unit_interval=UNIT_INTERVAL):
    """Far-end pulses for every tap code and the aggressors' crosstalk, from the pad pulses and channel steps.

    pad_time is the grid of the pad pulses, whose bit starts at bit_start, and steps maps victim,
    a1 and a2 to the channel's far-end victim response to a 1 V open-circuit step on that pair,
    aligned by aligned_step. Each aggressor bit starts aggressor_phase after the victim's."""
    far, pads = {}, {}
    for code, pulse in sorted(pad_pulses.items()):
        pads[code], far[code] = far_pulse(pad_time, pulse, steps, source_ohms, load_ohms, pad_farads, step)
    crosstalk = crosstalk_pulses(steps, bit_start - pad_time[0], aggressor_phase, step, unit_interval)
    return Responses(pads, far, crosstalk, steps, bit_start - pad_time[0], unit_interval)


def crosstalk_pulses(steps, bit_start, aggressor_phase=0.0, step=TIME_STEP, unit_interval=UNIT_INTERVAL):
    """Far-end victim response to one +1 bit of a1 and of a2, each bit starting aggressor_phase after bit_start.

    aggressor_phase is one phase for both aggressors or a pair (a1, a2)."""
    phases = np.broadcast_to(np.asarray(aggressor_phase, dtype=float), (2,))
    return [through_channel(aggressor_source(steps[name].size, bit_start + phase, step=step,
                                             unit_interval=unit_interval), steps[name])
            for name, phase in zip(("a1", "a2"), phases)]


def tap_rank(eye, code):
    """Wider first, then taller, then the lower code."""
    return round(eye.width_ui, 9), eye.height_v, -code


# TAP SEARCH
# The tap DAC is not linear in its code, so interpolated pulses only point the search, and the
# chosen code is always one that was simulated.

class TapSearch(NamedTuple):
    code: int               # chosen among the simulated codes, a local best among them
    estimate: int           # best code by the first estimates
    pulses: dict            # code: pulse of every simulated code
    eyes: dict              # code: eye of every simulated code
    estimates: dict         # code: eye of the interpolated pulse, codes not simulated at first


def interpolated(pulses, code):
    """Pulse at code, linear in code between the nearest simulated codes either side."""
    if code in pulses:
        return pulses[code]
    known = sorted(pulses)
    if not known or not known[0] < code < known[-1]:
        raise ValueError(f"code {code} does not lie between simulated codes {known}")
    index = int(np.searchsorted(known, code))
    low, high = known[index - 1], known[index]
    weight = (code - low) / (high - low)
    return (1 - weight) * np.asarray(pulses[low]) + weight * np.asarray(pulses[high])


def search_tap(simulate_codes, eye, codes, first_codes):
    """Tap code with the best eye among simulated codes, simulating as few codes as the search needs.

    simulate_codes(list of codes) returns a pulse by code, and eye(pulse) its eye. Every code's eye
    is first estimated from pulses interpolated in code between first_codes, which must hold both
    ends of codes. The best estimate and its neighbours are then simulated, and each best simulated
    code's neighbours after them, until the best has no neighbour left to simulate."""
    codes = sorted(set(int(code) for code in codes))
    first = sorted(set(int(code) for code in first_codes))
    if not first or not set(first) <= set(codes) or first[0] != codes[0] or first[-1] != codes[-1]:
        raise ValueError("the first codes must lie among the codes and hold both of their ends")
    pulses, eyes = {}, {}

    def add(wanted):
        found = simulate_codes(sorted(wanted))
        if set(found) != set(wanted):
            raise ValueError(f"asked for codes {sorted(wanted)}, given {sorted(found)}")
        for code in wanted:
            pulses[code] = np.asarray(found[code], dtype=float)
            eyes[code] = eye(pulses[code])

    add(first)
    estimates = {code: eye(interpolated(pulses, code)) for code in codes if code not in pulses}
    every = eyes | estimates
    estimate = max(codes, key=lambda code: tap_rank(every[code], code))
    wanted = {estimate - 1, estimate, estimate + 1}
    while True:
        wanted = {code for code in wanted if code in codes and code not in pulses}
        if wanted:
            add(wanted)
        best = max(eyes, key=lambda code: tap_rank(eyes[code], code))
        wanted = {code for code in (best - 1, best + 1) if code in codes and code not in pulses}
        if not wanted:
            return TapSearch(best, estimate, pulses, eyes, estimates)


# AGGRESSOR PHASE SWEEP

SWEEP_STEPS = 16


class PhasePoint(NamedTuple):
    phase_s: float          # aggressor bit start after the victim's
    width_ui: float
    height_v: float


def aggressor_phase_sweep(victim, steps, bit_start, even_odd_s, count=SWEEP_STEPS, step=TIME_STEP,
                          unit_interval=UNIT_INTERVAL, **options):
    """Statistical eye with both aggressors' bits starting k UI / count after the victim's, k = 0 to count - 1.

    victim is the far-end pulse and steps the channel's step responses of a1 and a2, on one grid of
    step whose victim bit starts at bit_start. The eye repeats every UI of aggressor phase, because
    a whole UI only renames the aggressors' symbols."""
    if int(count) != count or count < 1:
        raise ValueError("the sweep needs a whole number of phases, at least one")
    sweep = []
    for phase in np.arange(int(count)) * unit_interval / count:
        crosstalk = crosstalk_pulses(steps, bit_start, phase, step, unit_interval)
        eye = statistical_eye(victim, crosstalk, even_odd_s, step=step, unit_interval=unit_interval, **options)
        sweep.append(PhasePoint(float(phase), eye.width_ui, eye.height_v))
    return sweep


def worst_phase(sweep):
    """Point of least width, the lower height where widths tie, then the earlier phase.

    Widths and heights are rounded far below their grids first, so that equal openings tie exactly."""
    if not sweep:
        raise ValueError("an empty sweep has no worst phase")
    return min(sweep, key=lambda point: (round(point.width_ui, 9), round(point.height_v, 9), point.phase_s))


# SUPERPOSITION OF A BIT SEQUENCE

def superposed(time, symbols, starts, pulse, pulse_start, step=TIME_STEP):
    """Sum of symbols[j] x pulse(t - starts[j]) on the times given, the pulse's bit at pulse_start on its grid."""
    time = np.asarray(time, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if symbols.shape != starts.shape or not np.isin(symbols, (-1.0, 1.0)).all():
        raise ValueError("need one start time for every symbol, each symbol +1 or -1")
    if time.ndim != 1 or not np.all(np.diff(time) > 0):
        raise ValueError("times must rise")
    total = np.zeros_like(time)
    duration = pulse.size * step
    index = np.arange(pulse.size)
    for symbol, start in zip(symbols, starts):
        origin = start - pulse_start
        first, last = np.searchsorted(time, (origin, origin + duration))
        total[first:last] += symbol * np.interp((time[first:last] - origin) / step, index, pulse)
    return total


def crosstalk_waveform(time, source_time, source, step_response, step=TIME_STEP):
    """Far-end victim voltage from an aggressor's open-circuit source waveform, on the times given."""
    grid, uniform_source = uniform(source_time, source, step)
    length = uniform_source.size + step_response.size
    padded = np.concatenate([uniform_source, np.full(step_response.size, uniform_source[-1])])
    response = np.concatenate([step_response, np.full(length - step_response.size, step_response[-1])])
    far = fftconvolve(np.diff(padded, prepend=0.0), response)[:length]
    return np.interp(time, grid[0] + np.arange(length) * step, far)


# RESPONSE FILES

def write_table(path, columns, header):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def read_table(path, names):
    """Named columns of a table written by write_table; a missing column or a garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has rows that do not match its header {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks the columns {missing}")
    return {name: data[:, header.index(name)] for name in names}


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description="Statistical eye of a bench run's far-end responses.")
    parser.add_argument("responses", help="far_responses.txt written by the model step of a bench run")
    parser.add_argument("--tap", type=int, required=True)
    parser.add_argument("--even-odd-ps", type=float, required=True)
    parser.add_argument("--jitter-ps", type=float, default=JITTER_RMS * 1e12)
    parser.add_argument("--noise-mv", type=float, default=NOISE_RMS * 1e3)
    parser.add_argument("--unit-interval-ps", type=float, required=True,
                        help="model_unit_interval_ps of the same run")
    args = parser.parse_args(argv)

    table = read_table(args.responses, ["time_s", f"tap{args.tap}", "a1", "a2"])
    eye = statistical_eye(table[f"tap{args.tap}"], [table["a1"], table["a2"]], args.even_odd_ps * 1e-12,
                          args.jitter_ps * 1e-12, args.noise_mv * 1e-3, unit_interval=args.unit_interval_ps * 1e-12)
    print(f"stat_eye_width_ui = {eye.width_ui:.4f}")
    print(f"stat_eye_height_mv = {1e3 * eye.height_v:.3f}")
    print(f"estimate at {TARGET_BER:g}, assuming {args.jitter_ps:g} ps rms jitter, {args.noise_mv:g} mV rms noise, "
          f"even-odd {args.even_odd_ps:g} ps as a dual-Dirac")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
