from pathlib import Path
from typing import NamedTuple

import numpy as np


TIE_V = 1e-6


class Eye(NamedTuple):
    height: float           # worst inner opening at the best phase, V
    width: float            # fraction of the UI with a positive opening
    phase: float            # best phase, fraction of the UI after its clock crossing
    samples: np.ndarray     # one sample a UI at the best phase, V
    phases: np.ndarray      # phase grid, fraction of the UI after the clock crossing
    opening: np.ndarray     # inner opening at each grid phase, V


class FittedClock(NamedTuple):
    times: np.ndarray       # edges of the fixed-rate clock, one for each fitted crossing, s
    period: float           # s
    error: np.ndarray       # each crossing less its fitted edge, s


class PrbsMatch(NamedTuple):
    errors: int
    bits: int
    latency: int            # received[k] is compared with sent[k - latency]


# WAVEFORM CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def _times(times, name, minimum):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return times


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold numbers 0 and 1")
    if not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


# WAVEFORM FILES

def read_vectors(path, names=None, minimum_rows=2):
    """Vectors of an ngspice wrdata file, written with wr_singlescale and wr_vecnames, by name.

    Returns a dict keyed by the names asked for (every column when names is None). Columns
    are found by the header's names only, so a file whose header lacks a name, repeats one or
    disagrees with its column count fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform {path}")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
    if not header or header[0] != "time":
        raise ValueError(f"{path} does not begin with a header of vector names")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError(f"{path} names {', '.join(repeated)} more than once")
    wanted = header if names is None else [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path} has no vector {', '.join(missing)} among {' '.join(header)}")

    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    if data.shape[0] < minimum_rows:
        raise ValueError(f"{path} holds {data.shape[0]} rows, fewer than {minimum_rows}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinity")
    keys = header if names is None else list(names)
    return {key: data[:, header.index(name)] for key, name in zip(keys, wanted)}


# CROSSINGS AND FREQUENCY

def crossings(t, v, level=0.0, direction="both"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _waveform(t, v)
    if direction not in ("both", "rise", "fall"):
        raise ValueError(f"direction must be both, rise or fall, not {direction!r}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    d = v - level
    before, after = d[:-1], d[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    chosen = {"both": rising | falling, "rise": rising, "fall": falling}[direction]

    k = np.nonzero(chosen)[0]
    return t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1])


def frequency(t, v, start_time, level=0.0):
    """Mean frequency over the whole periods between rising crossings after start_time."""
    t, v = _waveform(t, v)
    if not np.isfinite(start_time):
        raise ValueError("start_time must be finite")
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start_time]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising crossings after {start_time} s, two periods are needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def fitted_clock(crossing_times):
    """Fixed-rate clock fitted by least squares to crossing times against their index.

    A missing or extra crossing moves every later residual by a whole period, so a residual
    of half a period or more raises."""
    crossing = _times(crossing_times, "crossing_times", 3)
    index = np.arange(crossing.size, dtype=float)
    slope, intercept = np.polyfit(index, crossing - crossing[0], 1)
    times = crossing[0] + intercept + slope * index
    error = crossing - times
    if np.max(np.abs(error)) >= slope / 2:
        raise ValueError(f"crossings lie up to {np.max(np.abs(error)) / slope:.2f} periods off a fixed rate, "
                         "one is missing or extra")
    return FittedClock(times, float(slope), error)


# SETTLING

def cycle_peaks(t, v, crossing_times):
    """Largest magnitude of v between each pair of consecutive crossings, timed at the earlier crossing."""
    t, v = _waveform(t, v)
    crossing = _times(crossing_times, "crossing_times", 2)
    first, last = np.searchsorted(t, crossing[:-1]), np.searchsorted(t, crossing[1:])
    if np.any(last <= first):
        raise ValueError("a cycle holds no sample of the waveform")
    peaks = np.array([np.max(np.abs(v[start:stop])) for start, stop in zip(first, last)])
    return crossing[:-1], peaks


def cycle_means(t, v, crossing_times):
    """Time average of v between each pair of consecutive crossings, timed at the earlier crossing."""
    t, v = _waveform(t, v)
    crossing = _times(crossing_times, "crossing_times", 2)
    if crossing[0] < t[0] or crossing[-1] > t[-1]:
        raise ValueError("the crossings reach outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return crossing[:-1], np.diff(np.interp(crossing, t, area)) / np.diff(crossing)


def settled_time(times, values, tolerance, final_share=0.25, relative=False):
    """Time from which every value stays within the final band, and the final value.

    A value that stands for an interval is timed at the interval's start, so that the run has
    settled from the start of the first interval after the last one outside the band.
    The final band is the range of the last final_share of the values widened by tolerance
    either way, so that a steady modulation of the values, such as supply ripple on the tank, is
    not read as settling. A value that still drifts over the whole run settles only within that
    last share. The final value is the median of the share, and a relative tolerance is a
    fraction of it."""
    times = _times(times, "times", 4)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ValueError("need one finite value at each time")
    if not (tolerance > 0 and 0 < final_share <= 0.5):
        raise ValueError("tolerance must be positive and final_share within (0, 0.5]")
    last = values[-max(2, int(values.size * final_share)):]
    final = float(np.median(last))
    if relative:
        if final == 0:
            raise ValueError("a relative tolerance needs a final value other than zero")
        tolerance = tolerance * abs(final)
    outside = np.nonzero((values < last.min() - tolerance) | (values > last.max() + tolerance))[0]
    if outside.size == 0:
        return float(times[0]), final
    return float(times[outside[-1] + 1]), final


# EYE

def _ui_sampler(clock_crossing_times):
    """Maps a UI position (crossing index plus fraction) to time along the clock crossings."""
    index = np.arange(clock_crossing_times.size, dtype=float)
    return lambda position: np.interp(position, index, clock_crossing_times)


def _sent_labels(sent, count):
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size != count:
        raise ValueError(f"sent must hold one label for each of the {count} clock crossings")
    if sent.dtype.kind not in "biuf" or not np.all(np.isin(sent, (-1, 0, 1))):
        raise ValueError("sent must hold 1, 0 or -1 (no bit known)")
    return sent.astype(np.int8)


def fold_eye(t, v_diff, clock_crossing_times, phases=128, threshold=0.0, sent=None, decision_phase=None):
    """Folds v_diff on the UIs between consecutive clock crossings and finds the best phase.

    The window is centred on the widest span of phase that no data crossing enters. Each UI is
    labelled one or zero by the bit sent in it where sent is given, and by its own sign at the
    window centre where it is not. sent holds the bit decided decision_phase (a fraction of the
    UI) after each clock crossing, -1 where none is known, and a window takes the label of the
    decision that lies in it. The opening at a phase is the lowest one less the highest zero
    while the threshold lies between them. A bit on the wrong side of the threshold closes the
    eye, and the opening is then the distance of the worst such bit past the threshold, negative.
    The best phase is that of the largest opening, the middle one where several phases share it."""
    t, v = _waveform(t, v_diff)
    crossing = _times(clock_crossing_times, "clock_crossing_times", 4)
    if int(phases) != phases or phases < 8:
        raise ValueError("phases must be an integer of at least 8")
    phases = int(phases)
    labels = None
    if sent is not None:
        labels = _sent_labels(sent, crossing.size)
        if decision_phase is None or not (np.isfinite(decision_phase) and 0.0 <= decision_phase < 1.0):
            raise ValueError("labels need the decision phase they were decided at, within [0, 1)")
    inside = np.nonzero((crossing >= t[0]) & (crossing <= t[-1]))[0]
    crossing = crossing[inside]
    if crossing.size < 4:
        raise ValueError("fewer than three UIs lie inside the waveform")

    # EYE CENTRE
    data_crossing = crossings(t, v, threshold, "both")
    data_crossing = data_crossing[(data_crossing >= crossing[0]) & (data_crossing <= crossing[-1])]
    if data_crossing.size == 0:
        raise ValueError("the folded signal holds only one bit value")
    index = np.arange(crossing.size, dtype=float)
    crossing_phase = np.sort(np.interp(data_crossing, crossing, index) % 1.0)
    gaps = np.diff(np.append(crossing_phase, crossing_phase[0] + 1.0))
    widest = int(np.argmax(gaps))
    centre = (crossing_phase[widest] + gaps[widest] / 2) % 1.0
    start = (centre - 0.5) % 1.0

    # FOLD
    at = _ui_sampler(crossing)
    grid = np.arange(phases) / phases
    uis = np.arange(crossing.size - 2)
    window = np.interp(at(uis[:, None] + start + grid[None, :]), t, v) - threshold

    if labels is None:
        ones = window[:, phases // 2] > 0
    else:
        # A window that starts after the decision phase holds the decision of the next crossing.
        centred = labels[inside[0] + uis + int(decision_phase < start)]
        window = window[centred >= 0]
        ones = centred[centred >= 0] == 1
    if ones.all() or not ones.any():
        raise ValueError("the folded signal holds only one bit value")
    above = window[ones].min(axis=0)
    below = -window[~ones].max(axis=0)
    opening = np.where((above >= 0) & (below >= 0), above + below, np.minimum(above, below))

    # A flat-topped eye has many phases at its largest opening, and argmax would take the
    # first of them, at the left edge of the top. The decision takes the middle of that run.
    peak = int(np.argmax(opening))
    tied = np.abs(opening - opening[peak]) <= TIE_V
    left, right = peak, peak
    while left > 0 and tied[left - 1]:
        left -= 1
    while right < phases - 1 and tied[right + 1]:
        right += 1
    best = (left + right) // 2
    return Eye(
        height=float(opening[best]),
        width=float(np.count_nonzero(opening > 0) / phases),
        phase=float((start + grid[best]) % 1.0),
        samples=window[:, best] + threshold,
        phases=(start + grid) % 1.0,
        opening=opening,
    )


def decide_bits(t, v_diff, clock_crossing_times, phase, threshold=0.0):
    """Bit decisions, one a UI, at phase (fraction of the UI after each clock crossing)."""
    t, v = _waveform(t, v_diff)
    crossing = _times(clock_crossing_times, "clock_crossing_times", 2)
    if not (np.isfinite(phase) and 0.0 <= phase < 1.0):
        raise ValueError("phase must lie in [0, 1)")

    at = _ui_sampler(crossing)
    instants = at(np.arange(crossing.size - 1) + phase)
    instants = instants[(instants >= t[0]) & (instants <= t[-1])]
    if instants.size == 0:
        raise ValueError("no decision instant lies inside the waveform")
    return (np.interp(instants, t, v) > threshold).astype(np.int8)


# PRBS COMPARISON

def compare_prbs(received_bits, sent_bits, max_latency, min_bits, min_latency=0):
    """Errors at the latency with the lowest error ratio; polarity is never searched."""
    received = _bits(received_bits, "received_bits")
    sent = _bits(sent_bits, "sent_bits")
    if int(min_bits) != min_bits or min_bits < 1:
        raise ValueError("min_bits must be a positive integer")
    if int(max_latency) != max_latency or int(min_latency) != min_latency or min_latency > max_latency:
        raise ValueError("latencies must be integers with min_latency <= max_latency")

    best = None
    for latency in range(int(min_latency), int(max_latency) + 1):
        first_received = max(latency, 0)
        first_sent = max(-latency, 0)
        count = min(received.size - first_received, sent.size - first_sent)
        if count < min_bits:
            continue
        errors = int(np.count_nonzero(
            received[first_received:first_received + count] != sent[first_sent:first_sent + count]))
        if best is None or errors * best.bits < best.errors * count:
            best = PrbsMatch(errors, count, latency)

    if best is None:
        raise ValueError(f"fewer than {min_bits} bits can be compared at any latency")
    return best


# ENERGY

def energy_pj_per_bit(supply_current_avg_a, vdd, bit_rate):
    """Energy a bit in pJ from the mean current drawn from the supply (positive, A)."""
    for name, value in (("supply_current_avg_a", supply_current_avg_a), ("vdd", vdd), ("bit_rate", bit_rate)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if supply_current_avg_a < 0:
        raise ValueError("supply current must be the current drawn, a positive number")
    if vdd <= 0 or bit_rate <= 0:
        raise ValueError("vdd and bit_rate must be positive")
    return supply_current_avg_a * vdd / bit_rate * 1e12
