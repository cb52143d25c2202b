"""Chain deck: absolute timing of the clock path, captured edge votes, flip codes and capture timing."""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import codes
import measure
import simulate

DECK = "benches/chain.cir"
WAVE_FILE = "chain.txt"
STREAMS_FILE = "chain_streams.inc"
CODES_FILE = "chain_codes.inc"
TANK_PERIOD_S = 125e-12
CAPTURE_PERIOD_S = 250e-12
HANDOVER_PERIOD_S = 500e-12
BITS_PER_PATTERN = 8
LOCATE_SPAN_S = (1.6e-9, 2.6e-9)
LOCATE_STOP_S = 2.7e-9
FIRST_VOTE_S = 2.0e-9
CHANGE_AFTER_S = 150e-12
READ_AFTER_S = 100e-12
TAIL_S = 0.5e-9
FLIP_OFFSETS = tuple(range(-2, 4))   # two codes below the predicted flip, where the slow corner now puts stream A
FLIP_RESCANS = 3                # scans from the end the votes point to, when a scan keeps one sign
SCAN_REACH = 2
VOTES_PER_CODE = 2
B_START_OFFSET = 16
PREDICTION_REACH = 24

VECTORS = {
    "time": "time",
    "ckp": "v(xlane.ckp)",
    "ckn": "v(xlane.ckn)",
    "ma_p": "v(xlane.ma_p)",
    "ma_n": "v(xlane.ma_n)",
    "mb_p": "v(xlane.mb_p)",
    "mb_n": "v(xlane.mb_n)",
    "edge_a": "v(xlane.edge_a)",
    "edge_b": "v(xlane.edge_b)",
    "capture_clock_a": "v(xlane.capture_clock_a)",
    "capture_clock_b": "v(xlane.capture_clock_b)",
    "captured_a_n": "v(xlane.captured_a_n)",
    "captured_b_n": "v(xlane.captured_b_n)",
    "ck90": "v(ck90)",
    "vote_a": "v(vote_a)",
    "vote_b": "v(vote_b)",
    "pa0": "v(xlane.pa0)",
    "ck270": "v(xlane.ck270)",
    "dn0": "v(xlane.dn0)",
    "ra_p": "v(xlane.ra_p)",
    "ra_n": "v(xlane.ra_n)",
}
RETIMER_LEVEL_PERCENTILE = 1.0
LEAST_RETIMER_SWING_V = 0.05


# WAVEFORMS

def read_wave(path):
    """The chain's waveforms by vector name, keyed as in VECTORS."""
    wave = measure.read_vectors(path, list(VECTORS.values()), minimum_rows=100)
    return {key: wave[name] for key, name in VECTORS.items()}


class Stream:
    """Waveforms of one stream's edge path: mux output, sampler clock, capture and hand-over."""

    def __init__(self, wave, name, vdd):
        if name not in ("a", "b"):
            raise ValueError(f"stream must be a or b, not {name!r}")
        time = wave["time"]
        sampler_clock = wave["ckn"] - wave["ckp"] if name == "a" else wave["ckp"] - wave["ckn"]
        half = vdd / 2
        self.time = time
        self.data = wave[f"m{name}_p"] - wave[f"m{name}_n"]
        self.decisions = measure.crossings(time, sampler_clock, 0.0, "rise")
        self.sample = wave[f"edge_{name}"]
        self.sample_changes = measure.crossings(time, self.sample, half, "both")
        self.capture_edges = measure.crossings(time, wave[f"capture_clock_{name}"], half, "rise")
        self.captured_changes = measure.crossings(time, wave[f"captured_{name}_n"], half, "both")
        self.handover_edges = measure.crossings(time, wave["ck90"], half, "rise")
        self.vote = wave[f"vote_{name}"]
        self.vdd = vdd


# TIMING OF EVENTS

def wrapped(offset, period=TANK_PERIOD_S):
    return (offset + period / 2) % period - period / 2


def in_span(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times <= stop)]


def transition_offsets(time, data, clock_rise, start, stop, direction="both"):
    """Mean offset of the data's transitions from the nearest clock rising crossing, and their count."""
    transitions = in_span(measure.crossings(time, data, 0.0, direction), start, stop)
    if transitions.size == 0:
        raise ValueError(f"no data transition between {start:.3e} and {stop:.3e} s")
    nearest = clock_rise[np.clip(np.searchsorted(clock_rise, transitions), 1, clock_rise.size - 1)]
    before = clock_rise[np.clip(np.searchsorted(clock_rise, transitions) - 1, 0, clock_rise.size - 1)]
    closest = np.where(np.abs(transitions - before) < np.abs(transitions - nearest), before, nearest)
    offsets = wrapped(transitions - closest)
    return float(np.mean(offsets)), transitions.size


def delay_after(events, causes, period):
    """Median delay of the events from the latest cause before each, causes being periodic.

    Used for the sampler's decision-to-output delay and a flop's clock-to-output delay."""
    events = np.asarray(events, dtype=float)
    causes = np.asarray(causes, dtype=float)
    index = np.searchsorted(causes, events) - 1
    usable = index >= 0
    if not np.any(usable):
        raise ValueError("no event follows a cause")
    delays = events[usable] - causes[index[usable]]
    if np.any(delays >= period):
        raise ValueError(f"an event lies {np.max(delays) * 1e12:.1f} ps after its cause, a whole period or more")
    return float(np.median(delays))


def setup_hold(changes, clock_edges, start, stop):
    """Worst setup and hold of data changes against rising clock crossings, over the span.

    Setup is the time from each change to the next clock edge and hold the time from the
    previous clock edge to the change. Returns (setup, hold), each the least over the changes."""
    changes = in_span(changes, start, stop)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if changes.size == 0:
        raise ValueError(f"no data change between {start:.3e} and {stop:.3e} s")
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("need rising clock edges in time order")
    after = np.searchsorted(clock_edges, changes)
    if np.any(after == 0) or np.any(after == clock_edges.size):
        raise ValueError("a data change lies outside the clock edges")
    setup = clock_edges[after] - changes
    hold = changes - clock_edges[after - 1]
    return float(np.min(setup)), float(np.min(hold))


def handover_reads(decisions, capture_edges, sampler_delay, capture_delay, handover_edges, handover_delay):
    """Time at which each decision's sample can be read after the hand-over flop, NaN where none.

    A decision is captured by a capture edge that comes after its output appears and before the
    next decision's output. A capture is handed over by the first hand-over edge after the
    capture flop's output changes, unless the next capture's output arrives first. The read is
    placed READ_AFTER_S after the hand-over flop's output change."""
    decisions = np.asarray(decisions, dtype=float)
    capture_edges = np.asarray(capture_edges, dtype=float)
    handover_edges = np.asarray(handover_edges, dtype=float)
    reads = np.full(decisions.shape, np.nan)
    for index, decision in enumerate(decisions):
        capture = np.searchsorted(capture_edges, decision + sampler_delay)
        if capture >= capture_edges.size - 1:
            continue
        if capture_edges[capture] >= decision + TANK_PERIOD_S + sampler_delay:
            continue
        handover = np.searchsorted(handover_edges, capture_edges[capture] + capture_delay)
        if handover >= handover_edges.size:
            continue
        if handover_edges[handover] < capture_edges[capture + 1] + capture_delay:
            reads[index] = handover_edges[handover] + handover_delay + READ_AFTER_S
    return reads


def nearest_index(times, moment):
    times = np.asarray(times, dtype=float)
    return int(np.argmin(np.abs(times - moment)))


# VOTES

def rising_votes(stream, start, stop, sampler_delay, capture_delay, handover_delay):
    """Handed-over sample at the decision nearest each rising data transition in the span.

    Returns a list of 1 (the sample shows the new bit, data early) and 0 (late). A rising
    transition whose decision is not handed over raises, because its rotation is wrong."""
    rises = in_span(measure.crossings(stream.time, stream.data, 0.0, "rise"), start, stop)
    if rises.size == 0:
        raise ValueError(f"no rising transition between {start:.3e} and {stop:.3e} s")
    decisions = np.array([stream.decisions[nearest_index(stream.decisions, rise)] for rise in rises])
    reads = handover_reads(decisions, stream.capture_edges, sampler_delay, capture_delay,
                           stream.handover_edges, handover_delay)
    if np.any(np.isnan(reads)):
        raise ValueError("the decision at a rising transition is not handed over")
    if np.any(reads > stream.time[-1]):
        raise ValueError("a vote is read after the end of the run")
    return [int(np.interp(moment, stream.time, stream.vote) > stream.vdd / 2) for moment in reads]


def rotation_shift(transition, decisions, handed):
    """Bits (0 to 3) by which the data must move earlier so that a transition meets a handed-over decision.

    handed holds, for each decision, whether its sample reaches the hand-over flop."""
    handed = np.asarray(handed, dtype=bool)
    if handed.size != len(decisions) or not np.any(handed):
        raise ValueError("no decision is handed over")
    nearest = nearest_index(decisions, transition)
    handed_index = int(np.nonzero(handed)[0][0])
    return (nearest - handed_index) % 4


def stream_lines(shift_a, shift_b):
    """Stream inputs of the lane for the data moved shift bits earlier on each mux.

    With every stream on the step, a mux sends four ones and four zeros. Stream j of a mux then
    carries bit 4m + j, so moving the data k bits earlier gives stream j the step itself where
    (j + k) div 4 is even and its complement where it is odd."""
    lines = []
    for first, shift in ((0, shift_a), (4, shift_b)):
        if isinstance(shift, bool) or not isinstance(shift, int) or not 0 <= shift < 8:
            raise ValueError(f"shift must be an integer 0 to 7, not {shift!r}")
        for j in range(4):
            source = "step" if ((j + shift) // 4) % 2 == 0 else "step_bar"
            lines.append(f"Rstream{first + j} st{first + j} {source} {{1*rscale}}")
    return lines


def vote_flip(scan_codes, ones, zeros):
    """Fractional code where the share of ones falls through one half as the code rises.

    Codes must be consecutive and rising. Between a code above one half and the next below it,
    the share is interpolated linearly; codes at exactly one half between them give their
    middle. Returns None when no code lies on one side of one half or none on the other, and
    raises when the shares reverse more than once."""
    scan_codes = np.asarray(scan_codes, dtype=float)
    ones = np.asarray(ones, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    if scan_codes.size < 2 or ones.shape != scan_codes.shape or zeros.shape != scan_codes.shape:
        raise ValueError("need at least two codes, each with its count of ones and zeros")
    if np.any(np.diff(scan_codes) != 1):
        raise ValueError("codes must be consecutive and rising")
    if np.any(ones < 0) or np.any(zeros < 0) or np.any(ones + zeros == 0):
        raise ValueError("every code needs at least one vote")
    excess = ones / (ones + zeros) - 0.5
    early = np.nonzero(excess > 0)[0]
    late = np.nonzero(excess < 0)[0]
    if early.size == 0 or late.size == 0:
        return None
    if early[-1] > late[0]:
        raise ValueError(f"votes reverse more than once over the scan: {list(ones)} ones, {list(zeros)} zeros")
    last, first = early[-1], late[0]
    if first == last + 1:
        return float(scan_codes[last] + excess[last] / (excess[last] - excess[first]))
    return float((scan_codes[last + 1] + scan_codes[first - 1]) / 2)


def nearest_zero(chain_codes, values, centre):
    """Code nearest centre where values, given at consecutive rising codes, cross zero (linear)."""
    chain_codes = np.asarray(chain_codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if chain_codes.size < 2 or values.shape != chain_codes.shape:
        raise ValueError("need at least two codes, each with its value")
    if np.any(np.diff(chain_codes) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("codes must rise and values must be finite")
    crossings = []
    for index in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        low, high = values[index], values[index + 1]
        crossings.append(chain_codes[index] + (chain_codes[index + 1] - chain_codes[index]) * low / (low - high))
    if not crossings:
        raise ValueError(f"no zero crossing between codes {chain_codes[0]:g} and {chain_codes[-1]:g}")
    return float(min(crossings, key=lambda code: abs(code - centre)))


def predicted_flip(offset, centre, phases, divider_period, reach=PREDICTION_REACH):
    """Code nearest centre where the rising transition meets its sampler clock crossing, from one offset.

    offset is the transition's offset from its nearest clock crossing at the centre code, and
    phases is the interpolator's phase of every code (s, rising with the code). The offset
    moves with the phase, and a table that steps back a little at a quadrant change is allowed."""
    phases = np.asarray(phases, dtype=float)
    if phases.size != codes.CODES or not np.all(np.isfinite(phases)):
        raise ValueError(f"need a finite phase for each of the {codes.CODES} codes")
    if not abs(offset) <= TANK_PERIOD_S / 2:
        raise ValueError(f"offset {offset} s lies farther than half a tank period from its clock")
    steps = (np.diff(phases) + divider_period / 2) % divider_period - divider_period / 2
    unwrapped = np.concatenate(([0.0], np.cumsum(steps)))
    near = np.arange(centre - reach, centre + reach + 1)
    turns, within = np.divmod(near, codes.CODES)
    moved = unwrapped[within] + turns * divider_period - (unwrapped[centre % codes.CODES]
                                                          + (centre // codes.CODES) * divider_period)
    return nearest_zero(near, offset + moved, centre)


def clock_flip(chain_codes, offsets, centre, period=TANK_PERIOD_S):
    """Code where a line fitted to measured offsets crosses zero, and its slope (s a code).

    The offsets, each wrapped into one tank period, are unwrapped along the codes, and moved by
    whole periods so that the offset at the code nearest centre lies within half a period. The
    crossing may lie a little outside the codes measured."""
    chain_codes = np.asarray(chain_codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if chain_codes.size < 2 or offsets.shape != chain_codes.shape:
        raise ValueError("need at least two codes, each with its offset")
    if np.any(np.diff(chain_codes) <= 0) or not np.all(np.isfinite(offsets)):
        raise ValueError("codes must rise and offsets must be finite")
    offsets = np.unwrap(offsets * 2 * np.pi / period) * period / (2 * np.pi)
    offsets -= period * np.round(offsets[nearest_index(chain_codes, centre)] / period)
    slope, intercept = np.polyfit(chain_codes, offsets, 1)
    if not slope > 0:
        raise ValueError("the offset does not rise with the code")
    return float(-intercept / slope), float(slope)


def launch_margin(time, wave, start, stop):
    """Window start of stream 0 after its launch transition."""
    window_open = measure.crossings(time, wave["pa0"], wave["pa0"].max() / 2, "rise")
    launched = measure.crossings(time, wave["dn0"], wave["dn0"].max() / 2, "both")
    window_open = in_span(window_open, start, stop)
    if window_open.size == 0 or launched.size == 0:
        raise ValueError("no window or launch edge to time")
    previous = launched[np.searchsorted(launched, window_open[0]) - 1]
    return float(window_open[0] - previous)


def mux_slope(time, data, start, stop):
    """Mean slope (V/s) of the data's rising zero crossings in the span."""
    rises = in_span(measure.crossings(time, data, 0.0, "rise"), start, stop)
    if rises.size == 0:
        raise ValueError(f"no rising transition between {start:.3e} and {stop:.3e} s")
    step = 1e-12
    slopes = (np.interp(rises + step, time, data) - np.interp(rises - step, time, data)) / (2 * step)
    return float(np.mean(slopes))


# SCHEDULE

class Located(NamedTuple):
    offset: float           # rising transition less its nearest decision, s
    shift: int              # bits the data moves earlier so that its decision is handed over
    slot: float             # time of that handed-over decision, s
    period: float           # pattern period, eight decisions, s


def pair_slots(located_a, located_b):
    """Shifts of both streams and the time of their rising slot, the later of the two.

    B may move four bits more, which moves its rising transition by half a pattern period, and
    takes whichever of the two places lies nearer A's."""
    period = located_a.period
    near = wrapped(located_b.slot - located_a.slot, period)
    far = wrapped(located_b.slot - period / 2 - located_a.slot, period)
    shift_b, lead = (located_b.shift, near) if abs(near) <= abs(far) else (located_b.shift + 4, far)
    return located_a.shift, shift_b, located_a.slot + max(lead, 0.0)


def vote_schedule(slot, period, slots_per_code, votes_per_code, first_vote=FIRST_VOTE_S):
    """Code start times, each code's vote windows and the stop time of a run.

    Rising transitions of both streams fall within a quarter period before slot + k period.
    Each code starts CHANGE_AFTER_S after the last slot of the code before, and its votes are
    the rising transitions of its last votes_per_code slots, so the first vote comes most of a
    pattern period after the change."""
    if len(slots_per_code) != len(votes_per_code) or not slots_per_code:
        raise ValueError("need a count of slots and of votes for each code")
    if any(votes < 1 or slots < votes for slots, votes in zip(slots_per_code, votes_per_code)):
        raise ValueError("every code needs at least one vote and a slot for each")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    first = int(np.ceil((first_vote - slot) / period))
    starts, windows = [0.0], []
    for index, (slots, votes) in enumerate(zip(slots_per_code, votes_per_code)):
        last = first + slots - 1
        windows.append((slot + (last - votes + 1) * period - period / 2, slot + last * period + period / 2))
        if index + 1 < len(slots_per_code):
            starts.append(slot + last * period + CHANGE_AFTER_S)
        first = last + 1
    return starts, windows, slot + (first - 1) * period + TAIL_S


def quadrant_edge(code):
    """Codes that enter or leave step 0 of a quadrant, which settle over about a nanosecond."""
    return code % codes.STEPS in (0, 1)


# SIMULATION

def simulate_codes(run_dir, name, codes_a, codes_b, shifts, vtune, band, starts, stop, reruns):
    """One chain run with both interpolators stepping through their codes from the start times.

    The name of a run repeated on Sparse 1.3 is appended to the list reruns."""
    if not len(codes_a) == len(codes_b) == len(starts):
        raise ValueError("need a start time for each code of both streams")
    lines = codes.schedule_sources("a", [code % codes.CODES for code in codes_a], starts)
    lines += codes.schedule_sources("b", [code % codes.CODES for code in codes_b], starts)
    (run_dir / CODES_FILE).write_text("\n".join(lines) + "\n")
    (run_dir / STREAMS_FILE).write_text("\n".join(stream_lines(*shifts)) + "\n")
    params = {"vtune": f"{vtune:.6f}", "band": int(band), "tstop": f"{stop:.4e}"}
    try:
        simulate.run_deck(DECK, run_dir, params=params, name=name)
    except simulate.TimestepTooSmall as error:
        # KLU refactors on the pivots of its first time point, and that factorization can stop
        # converging while a capture flop switches. Sparse 1.3 runs the same deck through with the
        # same figures, at about twice the CPU time.
        print(f"{name}: {error}, run again on Sparse 1.3", file=sys.stderr, flush=True)
        reruns.append(name)
        simulate.run_deck(DECK, run_dir, params=params, name=f"{name}_sparse", sparse=True)
    (run_dir / WAVE_FILE).rename(run_dir / f"{name}.txt")
    return read_wave(run_dir / f"{name}.txt")


def path_delays(stream, start, stop):
    """Sampler, capture and hand-over delays of a stream, measured on the span."""
    sampler = delay_after(in_span(stream.sample_changes, start, stop), stream.decisions, TANK_PERIOD_S)
    capture = delay_after(in_span(stream.captured_changes, start, stop), stream.capture_edges, CAPTURE_PERIOD_S)
    handover_changes = measure.crossings(stream.time, stream.vote, stream.vdd / 2, "both")
    handover = delay_after(in_span(handover_changes, start, stop), stream.handover_edges, HANDOVER_PERIOD_S)
    return sampler, capture, handover


def locate(wave, name, vdd, start, stop):
    """Rising-transition offset at the held code, and the shift and slot that hand its decision over."""
    stream = Stream(wave, name, vdd)
    offset, _ = transition_offsets(stream.time, stream.data, stream.decisions, start, stop, "rise")
    sampler, capture, handover = path_delays(stream, start, stream.time[-1])
    reads = handover_reads(stream.decisions, stream.capture_edges, sampler, capture, stream.handover_edges,
                           handover)
    handed = ~np.isnan(reads) & (stream.decisions >= start - TANK_PERIOD_S)
    rise = in_span(measure.crossings(stream.time, stream.data, 0.0, "rise"), start, stop)[0]
    shift = rotation_shift(rise, stream.decisions, handed)
    spacing = float(np.mean(np.diff(in_span(stream.decisions, start, stop))))
    slot = stream.decisions[nearest_index(stream.decisions, rise) - shift]
    return Located(offset, shift, float(slot), BITS_PER_PATTERN * spacing)


def locate_both(run_dir, name, code_a, code_b, vtune, band, vdd, reruns):
    """Located streams at one held code each, from a short run with the data unshifted."""
    wave = simulate_codes(run_dir, name, [code_a], [code_b], (0, 0), vtune, band, [0.0], LOCATE_STOP_S, reruns)
    return wave, {stream: locate(wave, stream, vdd, *LOCATE_SPAN_S) for stream in ("a", "b")}


def scan(run_dir, name, codes_a, codes_b, located, vtune, band, votes, reruns):
    """Run stepping both streams through their codes.

    Returns the wave, each code's vote window, the span from the first window to the last slot,
    over which every change has the clock edges that time it, and the shifts."""
    shift_a, shift_b, slot = pair_slots(located["a"], located["b"])
    slots = [votes + int(quadrant_edge(a) or quadrant_edge(b)) for a, b in zip(codes_a, codes_b)]
    starts, windows, stop = vote_schedule(slot, located["a"].period, slots, [votes] * len(slots))
    wave = simulate_codes(run_dir, name, codes_a, codes_b, (shift_a, shift_b), vtune, band, starts, stop, reruns)
    return wave, windows, (windows[0][0], stop - TAIL_S), {"a": shift_a, "b": shift_b}


def scan_votes(wave, name, vdd, windows, span):
    """Votes (ones, zeros) in each code's window, and the stream they were read on."""
    stream = Stream(wave, name, vdd)
    delays = path_delays(stream, *span)
    ones, zeros = [], []
    for window in windows:
        votes = rising_votes(stream, *window, *delays)
        ones.append(sum(votes))
        zeros.append(len(votes) - sum(votes))
    return stream, ones, zeros


def capture_timing(stream, span):
    """Setup and hold of the capture flop and of the hand-over flop over the span (s)."""
    capture = setup_hold(stream.sample_changes, stream.capture_edges, *span)
    handover = setup_hold(stream.captured_changes, stream.handover_edges, *span)
    return capture, handover


def tank_ghz(wave, start):
    return measure.frequency(wave["time"], wave["ckp"] - wave["ckn"], start) / 1e9


def offset_label(offset):
    return f"m{-offset}" if offset < 0 else f"p{offset}"


def interpolator_phases(figures):
    import bench_interpolator
    table_codes, phases_ps, _ = bench_interpolator.read_table(figures["interpolator_table"])
    if not np.array_equal(table_codes, np.arange(codes.CODES)):
        raise ValueError("the interpolator table does not list every code in order")
    return phases_ps * 1e-12


# ENTRY POINTS

def flip_scan(run_dir, name, bases, located, vtune, band, vdd, reruns):
    """Captured votes over FLIP_OFFSETS from each stream's base, and the flip where they change sign."""
    scan_codes = {stream: [bases[stream] + offset for offset in FLIP_OFFSETS] for stream in ("a", "b")}
    wave, windows, span, shifts = scan(run_dir, name, scan_codes["a"], scan_codes["b"], located, vtune, band, 1,
                                       reruns)
    votes = {stream: scan_votes(wave, stream, vdd, windows, span) for stream in ("a", "b")}
    flips = {stream: vote_flip(scan_codes[stream], *votes[stream][1:]) for stream in ("a", "b")}
    return scan_codes, wave, windows, span, shifts, votes, flips


def flip_figures(name, votes, scan_codes, windows, span, shift):
    """Figures of one stream from its flip run: flip, clock crossing, slopes and capture timing."""
    stream, ones, zeros = votes
    flip = vote_flip(scan_codes, ones, zeros)
    if flip is None:
        raise ValueError(f"stream {name}: captured votes do not change sign over codes "
                         f"{scan_codes[0]} to {scan_codes[-1]}: {ones} ones, {zeros} zeros")
    offsets = [transition_offsets(stream.time, stream.data, stream.decisions, *window, "rise")[0]
               for window in windows]
    crossing, slope = clock_flip(scan_codes, offsets, flip)
    nearest = int(np.clip(np.searchsorted(scan_codes, flip), 1, len(windows) - 1))
    slope_span = (windows[nearest - 1][0], windows[nearest][1])
    (setup, hold), (handover_setup, handover_hold) = capture_timing(stream, span)
    result = {
        f"chain_flip_code_{name}": flip % codes.CODES,
        f"chain_clock_flip_code_{name}": crossing % codes.CODES,
        f"chain_sampler_lag_{name}_ps": (flip - crossing) * slope * 1e12,
        f"chain_slope_{name}_ps_per_code": slope * 1e12,
        f"chain_mux_slope_{name}_v_per_ps": mux_slope(stream.time, stream.data, *slope_span) * 1e-12,
        f"chain_rotation_{name}": shift,
        f"chain_capture_setup_{name}_ps": setup * 1e12,
        f"chain_capture_hold_{name}_ps": hold * 1e12,
        f"chain_handover_setup_{name}_ps": handover_setup * 1e12,
        f"chain_handover_hold_{name}_ps": handover_hold * 1e12,
    }
    for code, one, zero in zip(scan_codes, ones, zeros):
        result[f"chain_flip_votes_{name}_{offset_label(code - scan_codes[0])}"] = one - zero
    return result


def weighted_median(values, weights):
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


def retimer_levels(time, positive, negative, start):
    """Settled high level and single-ended swing of retimer A's outputs after start.

    The lane's retimer drives the driver's data pairs, so the driver benches take their data
    levels from here. Each leg's high and low levels are the time-weighted medians of its samples
    above and below its mid-level, so the clock's kicks past the rails at every latch edge stay out
    of the levels. The high level is the mean of the legs' and the swing the smaller leg's."""
    after = time >= start
    if np.count_nonzero(after) < 10:
        raise ValueError("too few retimer samples after the start")
    span = time[after]
    weights = np.gradient(span)
    highs, swings = [], []
    for leg in (positive[after], negative[after]):
        middle = (np.percentile(leg, 100 - RETIMER_LEVEL_PERCENTILE) + np.percentile(leg, RETIMER_LEVEL_PERCENTILE)) / 2
        upper, lower = leg > middle, leg < middle
        if np.count_nonzero(upper) < 2 or np.count_nonzero(lower) < 2:
            raise ValueError("a retimer output never toggled")
        high = weighted_median(leg[upper], weights[upper])
        highs.append(high)
        swings.append(high - weighted_median(leg[lower], weights[lower]))
    if min(swings) < LEAST_RETIMER_SWING_V:
        raise ValueError(f"a retimer output swings only {1e3 * min(swings):.0f} mV, it never toggled")
    return float(np.mean(highs)), min(swings)


def tune(run_dir, figures=None):
    """Band and vtune that put the chain's tank, which has the tank bench's loads, on the lane's target."""
    import bench_tank
    import lane

    tuned = bench_tank.tune(run_dir, lane.tank_target_hz(), wire_tank=1)
    return {"chain_band": tuned.band, "chain_vtune_v": tuned.vtune}


def run(run_dir, figures):
    """Flips, clock timing, capture timing and retimer levels of the chain at the tuning step's band and vtune."""
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = lane.corner_vdd()
    vtune = figures["chain_vtune_v"]
    band = int(figures["chain_band"])
    phases = interpolator_phases(figures)
    reruns = []
    centre_a = codes.reset_code_a()
    centres = {"a": centre_a, "b": (centre_a + B_START_OFFSET) % codes.CODES}

    # LOCATE EACH STREAM'S FLIP FROM ITS START CODE
    wave, located = locate_both(run_dir, "chain_locate", centres["a"], centres["b"], vtune, band, vdd, reruns)
    divider_period = located["a"].period / 2
    margin = launch_margin(wave["time"], wave, *LOCATE_SPAN_S)
    bases = {}
    for name in ("a", "b"):
        flip = predicted_flip(located[name].offset, centres[name], phases, divider_period)
        bases[name] = int(np.floor(flip + 0.5))

    # CONSECUTIVE CODES ACROSS THE FLIPS
    # Where a stream's votes keep one sign, both are scanned again, that one from the end its votes
    # point to, up to FLIP_RESCANS times.
    scan_codes, wave, windows, span, shifts, votes, flips = flip_scan(run_dir, "chain_flip", bases, located, vtune,
                                                                       band, vdd, reruns)
    for rescan in range(1, FLIP_RESCANS + 1):
        missed = [name for name in ("a", "b") if flips[name] is None]
        if not missed:
            break
        for name in missed:
            early = votes[name][1][-1] > votes[name][2][-1]
            # Half a scan, so that the edge code, whose vote can change between runs, lies inside the next
            bases[name] += len(FLIP_OFFSETS) // 2 if early else -(len(FLIP_OFFSETS) // 2)
        scan_codes, wave, windows, span, shifts, votes, flips = flip_scan(
            run_dir, "chain_flip_again" if rescan == 1 else f"chain_flip_again{rescan}", bases, located, vtune,
            band, vdd, reruns)

    result = {"chain_band": band, "chain_vtune_v": vtune, "chain_tank_ghz": tank_ghz(wave, FIRST_VOTE_S),
              "chain_centre_code": centres["a"], "chain_centre_code_b": centres["b"],
              "chain_launch_margin_ps": margin * 1e12, "chain_sparse_reruns": len(reruns)}
    for name in ("a", "b"):
        result.update(flip_figures(name, votes[name], scan_codes[name], windows, span, shifts[name]))
    high, swing = retimer_levels(wave["time"], wave["ra_p"], wave["ra_n"], FIRST_VOTE_S)
    result["chain_retimer_high_v"] = high
    result["chain_retimer_swing_v"] = swing
    result["chain_capture_margin_ps"] = min(result[f"chain_capture_{kind}_{name}_ps"]
                                            for kind in ("setup", "hold") for name in ("a", "b"))
    result["chain_flip_code"] = result["chain_flip_code_a"]
    result["chain_code_a"] = int(np.floor(result["chain_flip_code_a"] + 0.5)) % codes.CODES
    result["chain_slope_ps_per_code"] = result["chain_slope_a_ps_per_code"]
    result["chain_mux_slope_v_per_ps"] = result["chain_mux_slope_a_v_per_ps"]
    return result


def vote_scan(run_dir, figures, code_a, code_b, vtune, band, votes_per_code=VOTES_PER_CODE):
    """Captured votes with A at code_a + d and B at code_b + d, d = -SCAN_REACH to SCAN_REACH, and each flip's distance.

    Votes are the number of handed-over samples at the rising boundary that read 1 less those
    that read 0. The flip error is the distance in codes from the given code to the captured
    sign change, or SCAN_REACH + 1 where the votes keep one sign over the whole scan."""
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for code in (code_a, code_b):
        codes.check_code(code)
    vdd = lane.corner_vdd()

    reruns = []
    _, located = locate_both(run_dir, "chain_scan_locate", code_a, code_b, vtune, band, vdd, reruns)
    offsets = list(range(-SCAN_REACH, SCAN_REACH + 1))
    scan_codes = {"a": [code_a + offset for offset in offsets], "b": [code_b + offset for offset in offsets]}
    wave, windows, span, _ = scan(run_dir, "chain_scan", scan_codes["a"], scan_codes["b"], located, vtune, band,
                                  votes_per_code, reruns)
    result = {"chain_scan_tank_ghz": tank_ghz(wave, FIRST_VOTE_S), "chain_scan_sparse_reruns": len(reruns)}
    trained = {"a": code_a, "b": code_b}
    for name in ("a", "b"):
        _, ones, zeros = scan_votes(wave, name, vdd, windows, span)
        for offset, one, zero in zip(offsets, ones, zeros):
            result[f"chain_scan_votes_{name}_{offset_label(offset)}"] = one - zero
        flip = vote_flip(scan_codes[name], ones, zeros)
        result[f"chain_scan_flip_error_{name}"] = SCAN_REACH + 1 if flip is None else abs(flip - trained[name])
    return result
