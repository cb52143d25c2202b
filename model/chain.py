"""Chain deck: absolute timing of the clock path, and the code where the edge sample flips."""

from pathlib import Path

import numpy as np

import codes
import measure
import simulate

DECK = "benches/chain.cir"
WAVE_FILE = "chain.txt"
SETTLE_S = 3.5e-9
HOLD_S = 1.5e-9
MEASURE_S = 1.0e-9
CHAIN_CODES = (0, 6, 12, 18, 24)
TANK_PERIOD_S = 125e-12
CODE_SPAN = 32
COLUMNS = ("time", "ckp", "ckn", "ma_p", "ma_n", "mb_p", "mb_n", "edge_a", "edge_b", "pa0", "ck270", "dn0")


def read_wave(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path} does not hold the chain's waveforms")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def schedule(chain_codes=CHAIN_CODES):
    starts = [SETTLE_S - HOLD_S + index * HOLD_S for index in range(len(chain_codes))]
    starts[0] = 0.0
    return starts


def wrapped(offset, period=TANK_PERIOD_S):
    return (offset + period / 2) % period - period / 2


def transition_offsets(time, data, clock_rise, start, stop):
    """Mean offset of the data's transitions from the nearest clock rising crossing, and their count."""
    transitions = measure.crossings(time, data, 0.0, "both")
    transitions = transitions[(transitions >= start) & (transitions <= stop)]
    if transitions.size == 0:
        raise ValueError(f"no data transition between {start:.3e} and {stop:.3e} s")
    nearest = clock_rise[np.clip(np.searchsorted(clock_rise, transitions), 1, clock_rise.size - 1)]
    before = clock_rise[np.clip(np.searchsorted(clock_rise, transitions) - 1, 0, clock_rise.size - 1)]
    closest = np.where(np.abs(transitions - before) < np.abs(transitions - nearest), before, nearest)
    offsets = wrapped(transitions - closest)
    return float(np.mean(offsets)), transitions.size


def sampler_votes(time, data, sample, clock_rise, start, stop, vdd):
    """Votes, one per data transition: +1 where the sampler already shows the new value (data early)."""
    transitions = measure.crossings(time, data, 0.0, "both")
    transitions = transitions[(transitions >= start) & (transitions <= stop)]
    votes = []
    for moment in transitions:
        index = np.searchsorted(clock_rise, moment)
        candidates = clock_rise[max(index - 1, 0):index + 1]
        edge = candidates[np.argmin(np.abs(candidates - moment))]
        read_at = edge + 0.45 * TANK_PERIOD_S
        if read_at > time[-1]:
            continue
        new_value = np.interp(moment + 0.3 * TANK_PERIOD_S, time, data) > 0
        shown = np.interp(read_at, time, sample) > vdd / 2
        votes.append(1 if shown == new_value else -1)
    return votes


def flip_code(chain_codes, offsets, period=TANK_PERIOD_S):
    """Code where the transition offset crosses zero upward, from offsets unwrapped along the codes.

    Returns every such code within one period of codes, by linear interpolation between the
    neighbouring measured codes (and the first code one span on)."""
    chain_codes = np.asarray(chain_codes, dtype=float)
    offsets = np.unwrap(np.asarray(offsets, dtype=float) * 2 * np.pi / period) * period / (2 * np.pi)
    if chain_codes.size < 2 or np.any(np.diff(chain_codes) <= 0):
        raise ValueError("need at least two increasing codes")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the transition offset does not rise with the code")
    slope = (offsets[-1] - offsets[0]) / (chain_codes[-1] - chain_codes[0])
    codes_ext = np.append(chain_codes, chain_codes[0] + CODE_SPAN)
    offsets_ext = np.append(offsets, offsets[0] + period)
    if offsets_ext[-1] <= offsets_ext[-2]:
        offsets_ext[-1] = offsets_ext[-2] + slope * (codes_ext[-1] - codes_ext[-2])
    base = np.floor(offsets_ext[0] / period) * period
    found = []
    for target in (base, base + period):
        if offsets_ext[0] <= target <= offsets_ext[-1]:
            found.append(float(np.interp(target, offsets_ext, codes_ext)))
    if not found:
        raise ValueError("no zero crossing of the offset within the measured codes")
    return found[0] % CODE_SPAN, slope


def launch_margin(time, wave, start, stop):
    """Window start of stream 0 after its launch transition, as a share of the 500 ps cycle."""
    window_open = measure.crossings(time, wave["pa0"], wave["pa0"].max() / 2, "rise")
    launched = measure.crossings(time, wave["dn0"], wave["dn0"].max() / 2, "both")
    window_open = window_open[(window_open >= start) & (window_open <= stop)]
    if window_open.size == 0 or launched.size == 0:
        raise ValueError("no window or launch edge to time")
    previous = launched[np.searchsorted(launched, window_open[0]) - 1]
    return float(window_open[0] - previous)


def run(run_dir, figures, vtune=None):
    import bench_tank
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = lane.corner_vdd()
    if vtune is None:
        vtune = bench_tank.find_vtune(run_dir / "vtune", 8e9, wire_tank=1)

    starts = schedule()
    lines = codes.schedule_sources("a", list(CHAIN_CODES), starts)
    lines += codes.schedule_sources("b", [(code + 16) % codes.CODES for code in CHAIN_CODES], starts)
    (run_dir / "chain_codes.inc").write_text("\n".join(lines) + "\n")
    stop = starts[-1] + HOLD_S
    simulate.run_deck(DECK, run_dir, params={"vtune": f"{vtune:.6f}", "tstop": f"{stop:.4e}"})
    wave = read_wave(run_dir / WAVE_FILE)
    time = wave["time"]

    clock_a = measure.crossings(time, wave["ckn"] - wave["ckp"], 0.0, "rise")
    clock_b = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    offsets_a, offsets_b, votes, margins = [], [], [], []
    for code, begin in zip(CHAIN_CODES, starts):
        window = (begin + HOLD_S - MEASURE_S, begin + HOLD_S)
        if code == CHAIN_CODES[0]:
            window = (SETTLE_S - MEASURE_S, SETTLE_S)
        offsets_a.append(transition_offsets(time, wave["ma_p"] - wave["ma_n"], clock_a, *window)[0])
        offsets_b.append(transition_offsets(time, wave["mb_p"] - wave["mb_n"], clock_b, *window)[0])
        votes.append(sum(sampler_votes(time, wave["ma_p"] - wave["ma_n"], wave["edge_a"], clock_a, *window, vdd)))
        margins.append(launch_margin(time, wave, *window))

    flip, slope = flip_code(CHAIN_CODES, offsets_a)
    flip_b, _ = flip_code(CHAIN_CODES, offsets_b)

    # LOCK ALIAS
    # Of the four codes a quadrant apart that put the edge on the sampler, take the one whose
    # windows for A and B (B a quarter span later) sit best inside the launch span.
    margin_at_zero = margins[0] - slope * CHAIN_CODES[0]
    best = None
    for alias in range(4):
        code = flip + alias * CODE_SPAN
        margin = (margin_at_zero + slope * code) % 500e-12
        centre_error = abs(margin - 93.75e-12)
        if best is None or centre_error < best[0]:
            best = (centre_error, code, margin)
    code_a = int(round(best[1])) % codes.CODES

    result = {
        "chain_vtune_v": vtune,
        "chain_flip_code": flip,
        "chain_flip_code_b": flip_b,
        "chain_code_a": code_a,
        "chain_slope_ps_per_code": slope * 1e12,
        "chain_launch_margin_ps": best[2] * 1e12,
    }
    for code, offset, vote in zip(CHAIN_CODES, offsets_a, votes):
        result[f"chain_offset_ps_code{code}"] = offset * 1e12
        result[f"chain_votes_code{code}"] = vote
    return result
