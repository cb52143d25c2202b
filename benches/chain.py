"""Chain deck: absolute timing of the clock path, and the code where the edge sample flips."""

from pathlib import Path

import numpy as np

import codes
import measure
import simulate

DECK = "benches/chain.cir"
WAVE_FILE = "chain.txt"
SETTLE_S = 3.0e-9
HOLD_S = 1.25e-9
MEASURE_S = 0.75e-9
TANK_PERIOD_S = 125e-12
CODE_SPAN = 32
CYCLE_S = 500e-12
LAUNCH_TARGET_S = 93.75e-12
LOCATE_STOP_S = 3.0e-9
OFFSET_CODES = (-12, -6, 0, 6, 12)
COLUMNS = ("time", "ckp", "ckn", "ma_p", "ma_n", "mb_p", "mb_n", "edge_a", "edge_b", "pa0", "ck270", "dn0")


def read_wave(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path} does not hold the chain's waveforms")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def schedule(count):
    """Start of each code: the first holds through the settling time, the others HOLD_S each."""
    starts = [SETTLE_S - HOLD_S + index * HOLD_S for index in range(count)]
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


def flip_code(chain_codes, offsets, centre, period=TANK_PERIOD_S):
    """Code nearest centre at which the transition offset crosses zero, rising with the code.

    The offsets are unwrapped along the increasing codes and interpolated linearly between
    them, and extended past either end with the mean slope. Returns (code, slope in s a code)."""
    chain_codes = np.asarray(chain_codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if chain_codes.size < 2 or chain_codes.size != offsets.size:
        raise ValueError("need at least two codes, each with its offset")
    if np.any(np.diff(chain_codes) <= 0) or not np.all(np.isfinite(offsets)):
        raise ValueError("codes must increase and offsets must be finite")
    offsets = np.unwrap(offsets * 2 * np.pi / period) * period / (2 * np.pi)
    slope = (offsets[-1] - offsets[0]) / (chain_codes[-1] - chain_codes[0])
    if slope <= 0:
        raise ValueError("the transition offset does not rise with the code")

    reach = period / slope
    codes_ext = np.concatenate(([chain_codes[0] - reach], chain_codes, [chain_codes[-1] + reach]))
    offsets_ext = np.concatenate(([offsets[0] - period], offsets, [offsets[-1] + period]))
    if np.any(np.diff(offsets_ext) <= 0):
        raise ValueError("the transition offset is not monotonic in the code")
    candidates = []
    for turn in range(int(np.floor(offsets_ext[0] / period)), int(np.ceil(offsets_ext[-1] / period)) + 1):
        target = turn * period
        if offsets_ext[0] <= target <= offsets_ext[-1]:
            candidates.append(float(np.interp(target, offsets_ext, codes_ext)))
    if not candidates:
        raise ValueError("no zero crossing of the offset near the measured codes")
    return min(candidates, key=lambda code: abs(code - centre)), slope


def centre_code(table_phases, margin_at_code0, target=LAUNCH_TARGET_S):
    """Code whose launch margin, margin at code 0 moved by the interpolator's phase, is nearest target."""
    phases = np.asarray(table_phases, dtype=float)
    if phases.size != codes.CODES or not np.all(np.isfinite(phases)):
        raise ValueError(f"need a finite phase for each of the {codes.CODES} codes")
    margins = margin_at_code0 + phases - phases[0]
    error = (margins - target + CYCLE_S / 2) % CYCLE_S - CYCLE_S / 2
    return int(np.argmin(np.abs(error)))


def launch_margin(time, wave, start, stop):
    """Window start of stream 0 after its launch transition, as a share of the 500 ps cycle."""
    window_open = measure.crossings(time, wave["pa0"], wave["pa0"].max() / 2, "rise")
    launched = measure.crossings(time, wave["dn0"], wave["dn0"].max() / 2, "both")
    window_open = window_open[(window_open >= start) & (window_open <= stop)]
    if window_open.size == 0 or launched.size == 0:
        raise ValueError("no window or launch edge to time")
    previous = launched[np.searchsorted(launched, window_open[0]) - 1]
    return float(window_open[0] - previous)


def simulate_codes(run_dir, name, codes_a, vtune):
    starts = schedule(len(codes_a))
    lines = codes.schedule_sources("a", [code % codes.CODES for code in codes_a], starts)
    lines += codes.schedule_sources("b", [(code + 16) % codes.CODES for code in codes_a], starts)
    (run_dir / "chain_codes.inc").write_text("\n".join(lines) + "\n")
    stop = starts[-1] + HOLD_S if len(codes_a) > 1 else LOCATE_STOP_S
    simulate.run_deck(DECK, run_dir, params={"vtune": f"{vtune:.6f}", "tstop": f"{stop:.4e}"}, name=name)
    (run_dir / WAVE_FILE).rename(run_dir / f"{name}.txt")
    wave = read_wave(run_dir / f"{name}.txt")
    windows = [(begin + HOLD_S - MEASURE_S, begin + HOLD_S) for begin in starts]
    windows[0] = (SETTLE_S - MEASURE_S, SETTLE_S)
    return wave, windows


def run(run_dir, figures, vtune=None):
    import bench_interpolator
    import bench_tank
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = lane.corner_vdd()
    if vtune is None:
        vtune = bench_tank.find_vtune(run_dir / "vtune", lane.tank_target_hz(), wire_tank=1)
    _, table_phases_ps, _ = bench_interpolator.read_table(figures["interpolator_table"])

    # LOCATE THE LAUNCH SPAN AT CODE 0
    wave, windows = simulate_codes(run_dir, "chain_locate", [0], vtune)
    margin0 = launch_margin(wave["time"], wave, *windows[0])
    centre = centre_code(table_phases_ps * 1e-12, margin0)

    # EDGE OFFSET AT FIVE CODES ACROSS THE SPAN
    chain_codes = [centre + step for step in OFFSET_CODES]
    wave, windows = simulate_codes(run_dir, "chain_codes", chain_codes, vtune)
    time = wave["time"]
    clock_a = measure.crossings(time, wave["ckn"] - wave["ckp"], 0.0, "rise")
    clock_b = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    offsets_a, offsets_b, votes, margins = [], [], [], []
    for window in windows:
        offsets_a.append(transition_offsets(time, wave["ma_p"] - wave["ma_n"], clock_a, *window)[0])
        offsets_b.append(transition_offsets(time, wave["mb_p"] - wave["mb_n"], clock_b, *window)[0])
        votes.append(sum(sampler_votes(time, wave["ma_p"] - wave["ma_n"], wave["edge_a"], clock_a, *window, vdd)))
        margins.append(launch_margin(time, wave, *window))

    flip, slope = flip_code(chain_codes, offsets_a, centre)
    flip_b, _ = flip_code(chain_codes, offsets_b, centre)
    code_a = int(round(flip)) % codes.CODES
    margin = margins[2] + slope * (round(flip) - centre)

    result = {
        "chain_vtune_v": vtune,
        "chain_centre_code": centre,
        "chain_flip_code": flip,
        "chain_flip_code_b": flip_b,
        "chain_code_a": code_a,
        "chain_slope_ps_per_code": slope * 1e12,
        "chain_launch_margin_code0_ps": margin0 * 1e12,
        "chain_launch_margin_ps": margin * 1e12,
    }
    for step, offset, vote in zip(OFFSET_CODES, offsets_a, votes):
        label = f"m{-step}" if step < 0 else f"p{step}"
        result[f"chain_offset_ps_{label}"] = offset * 1e12
        result[f"chain_votes_{label}"] = vote
    return result
