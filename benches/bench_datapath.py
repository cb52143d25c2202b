"""Converter, mux4, retimer and edge sampler benches: duty, swing, eye width, aperture, offset and valid window."""

from pathlib import Path

import numpy as np

import bench_divider
import measure
import simulate
import tuning


def read_columns(path, names):
    """Time and the named vectors of a wrdata file written with one time column and vector names."""
    wave = measure.read_vectors(path, ["time"] + list(names))
    return wave["time"], [wave[name] for name in names]


def open_window(t, v, edges, period, is_open, step=0.25e-12):
    """Longest run of phases after the edges where is_open holds in every period.

    Returns (width, centre phase). The run wraps around the period."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= t[0]) & (edges + period <= t[-1])]
    if edges.size < 2:
        raise ValueError("fewer than two whole periods to fold")
    phases = np.arange(0.0, period, step)
    grid = edges[:, None] + phases[None, :]
    samples = np.interp(grid, t, v)
    good = np.all(is_open(samples), axis=0)
    if good.all():
        raise ValueError("the output never leaves its valid levels, so it has no edges to bound a window")
    if not good.any():
        return 0.0, float("nan")
    start = np.argmin(good)
    rolled = np.roll(good, -start)
    best_length, best_end, length = 0, 0, 0
    for index, flag in enumerate(rolled):
        length = length + 1 if flag else 0
        if length > best_length:
            best_length, best_end = length, index
    centre = (start + best_end - (best_length - 1) / 2) % phases.size
    return best_length * step, centre * step


def aperture(offsets, held, fraction=0.8):
    """Span of data-edge offsets over which the normalised held output falls from +fraction to -fraction.

    offsets are data edge times less the hold edge, and held is signed so that an edge well
    before the hold edge gives +1 and one well after it -1."""
    offsets = np.asarray(offsets, dtype=float)
    held = np.asarray(held, dtype=float)
    if offsets.size < 3 or offsets.size != held.size or not np.all(np.isfinite(held)):
        raise ValueError("aperture needs three or more finite, paired points")
    order = np.argsort(offsets)
    offsets, held = offsets[order], held[order]
    high = np.nonzero(held >= fraction)[0]
    if high.size == 0:
        raise ValueError("no offset gives a full early decision")
    early = high[-1]
    low = np.nonzero(held[early:] <= -fraction)[0]
    if low.size == 0 or early == offsets.size - 1:
        raise ValueError("no offset after the early ones gives a full late decision")
    late = early + low[0]

    def between(i, level):
        return offsets[i] + (level - held[i]) / (held[i + 1] - held[i]) * (offsets[i + 1] - offsets[i])

    return between(late - 1, -fraction) - between(early, fraction)


def trip_point(inputs, decisions):
    """Input at which a ramped comparator first decides the other way (midpoint of the two samples)."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size < 2 or inputs.size != decisions.size:
        raise ValueError("trip_point needs paired inputs and decisions")
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if flips.size == 0:
        raise ValueError("the decision never flips over the ramp")
    first = flips[0]
    return (inputs[first] + inputs[first + 1]) / 2


# DRIVE LEVELS

def drive_levels(figures, vdd):
    """High level and single-ended swing of the interpolator outputs, from the sweep of the same run.

    The swing is the least over all codes, so the converter and mux benches see the weakest
    phase that the lane can give."""
    if figures is None:
        raise KeyError("the converter and mux benches need the interpolator sweep's figures")
    high = float(figures["interpolator_out_high_v"])
    swing = float(figures["interpolator_out_swing_min_v"])
    if not (np.isfinite(high) and np.isfinite(swing)):
        raise ValueError(f"interpolator levels {high} V and {swing} V are not numbers")
    if not 0 < swing < high <= 1.05 * vdd:
        raise ValueError(f"interpolator high level {high:.3f} V with swing {swing:.3f} V is not a CML level "
                         f"under a {vdd} V supply")
    return {"drive_high": f"{high:.6f}", "drive_swing": f"{swing:.6f}"}


# CONVERTER

CONVERTER_DECK = "benches/cml_to_cmos.cir"
CONVERTER_DUTIES = ("converter_duty_mux_pct", "converter_duty_flop_pct", "converter_duty_edge_pct")
CONVERTER_FIGURES = CONVERTER_DUTIES + ("converter_delay_ps", "converter_current_mux_ma",
                                        "converter_current_flop_ma")

# Measures inside the deck's loop over phases print once a phase.
CONVERTER_LOOP_MEASURES = ("edge_rise", "edge_fall", "edge_next")


def run_converter(run_dir, drive, launch_duty):
    """Converter figures at the drive levels, and the worst duty together with the launch clock's."""
    converter, _ = simulate.run_deck(CONVERTER_DECK, run_dir, params=drive, expect=CONVERTER_FIGURES,
                                     repeated=CONVERTER_LOOP_MEASURES)
    result = {name: converter[name] for name in CONVERTER_FIGURES}
    result["converter_duty_pct"] = bench_divider.worst_duty([converter[name] for name in CONVERTER_DUTIES]
                                                            + [launch_duty])
    return result


# MUX4

def mux_figures(t, vdd, p0, out_p, out_n, start):
    """Half the differential eye height (the single-ended swing) and the eye width at the retimer input.

    The eye is folded on quarters of the measured p0 period."""
    level = np.median(vdd) / 2
    rises = measure.crossings(t, p0, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise ValueError("fewer than three p0 periods after the start")
    quarters = (rises[:-1, None] + np.diff(rises)[:, None] * np.arange(4)[None, :] / 4).ravel()
    ui = np.mean(np.diff(rises)) / 4
    eye = measure.fold_eye(t, out_p - out_n, quarters)
    return {"mux_swing_v": eye.height / 2, "mux_eye_width_ps": eye.width * ui * 1e12}


# RETIMER

def retimer_figures(t, ck, ckb, d_p, d_n, q_p, q_n, start, settled=50e-12):
    """Held swing, and aperture from data edges walked across the hold edge (ck falling through ckb).

    The aperture is read from the output at the hold edge itself, before regeneration, and is
    the worse of rising and falling data edges."""
    holds = measure.crossings(t, ck - ckb, 0.0, "fall")
    period = np.median(np.diff(holds))
    holds = holds[(holds >= start) & (holds + period <= t[-1])]
    edges = measure.crossings(t, d_p - d_n, 0.0, "both")
    if holds.size < 8 or edges.size < 8:
        raise ValueError("too few hold edges or data edges")
    q = q_p - q_n
    nearest = edges[np.argmin(np.abs(edges[None, :] - holds[:, None]), axis=1)]
    offsets = nearest - holds
    rising = np.interp(nearest + 5e-12, t, d_p - d_n) > 0
    sign = np.where(rising, 1.0, -1.0)
    quiet = np.abs(offsets) > settled
    if quiet.sum() < 2:
        raise ValueError("no hold edge is clear of the data edges")

    held = np.interp(holds + settled, t, q)
    at_edge = np.interp(holds, t, q)
    full = np.median(np.abs(at_edge[quiet]))
    near = np.abs(offsets) < period / 2
    apertures = [aperture(offsets[near & (rising == direction)],
                          at_edge[near & (rising == direction)] * sign[near & (rising == direction)] / full)
                 for direction in (True, False)]
    return {"retimer_swing_v": float(np.min(np.abs(held[quiet]))),
            "retimer_aperture_ps": float(max(apertures)) * 1e12,
            "retimer_clock_ghz": 1e-9 / period}


# EDGE SAMPLER

def sampler_decisions(t, vdd, ck, ckb, in_p, in_n, out, delay):
    """Decision times (rises of ck through ckb with a whole period after them), the input at each and
    the decision read delay later."""
    if not all(np.all(np.isfinite(wave)) for wave in (vdd, in_p, in_n, out)):
        raise ValueError("the sampler waveforms hold values that are not finite")
    fires = measure.crossings(t, ck - ckb, 0.0, "rise")
    if fires.size < 3:
        raise ValueError("fewer than three sampler clock edges")
    period = np.median(np.diff(fires))
    fires = fires[fires + period <= t[-1]]
    inputs = np.interp(fires, t, in_p - in_n)
    decisions = np.interp(fires + delay, t, out) > np.median(vdd) / 2
    return fires, period, inputs, decisions


def sampler_offset(t, vdd, ck, ckb, in_p, in_n, out, ramps, delay=100e-12):
    """Offset (mean of the up and down trip points) and hysteresis from the two ramps.

    ramps is ((start, stop), (start, stop)) of the up and down ramp."""
    fires, _, inputs, decisions = sampler_decisions(t, vdd, ck, ckb, in_p, in_n, out, delay)
    trips = []
    for low, high in ramps:
        inside = (fires >= low) & (fires <= high)
        trips.append(trip_point(inputs[inside], decisions[inside]))
    return {"sampler_offset_mv": float(np.mean(trips)) * 1e3,
            "sampler_hysteresis_mv": float(trips[0] - trips[1]) * 1e3}


def sampler_valid_window(t, vdd, ck, ckb, in_p, in_n, out, square_start, delay=100e-12, periods=8):
    """Output valid window over a square wave that reverses the input between every two decisions.

    The input must change only in the middle quarters between decisions, and the output must
    follow it at every decision with one crossing of vdd/2 each period. A sampler that is stuck
    or misses a decision fails rather than reading as a wide window."""
    supply = np.median(vdd)
    fires, period, inputs, decisions = sampler_decisions(t, vdd, ck, ckb, in_p, in_n, out, delay)
    square = fires >= square_start
    fires, inputs, decisions = fires[square], inputs[square], decisions[square]
    if fires.size < periods:
        raise ValueError(f"{fires.size} decisions on the square wave, fewer than {periods}")

    # Input edges near a decision
    edges = measure.crossings(t, in_p - in_n, 0.0, "both")
    edges = edges[(edges >= fires[0] - period / 2) & (edges <= fires[-1])]
    if edges.size and np.min(np.abs(edges[:, None] - fires[None, :])) < period / 4:
        raise ValueError("the square wave changes within a quarter period of a decision")
    if not np.all(np.diff(inputs > 0)):
        raise ValueError("the square wave does not reverse the input between every two decisions")

    # Output that follows the input
    missed = np.count_nonzero(np.diff(decisions) == 0)
    if missed:
        raise ValueError(f"the output missed {missed} of {fires.size - 1} decisions of the square wave")
    toggles = measure.crossings(t, out, supply / 2, "both")
    toggles = toggles[(toggles > fires[0] + delay) & (toggles <= fires[-1] + delay)]
    if toggles.size != fires.size - 1:
        raise ValueError(f"the output crosses vdd/2 {toggles.size} times in {fires.size - 1} periods")

    valid, _ = open_window(t, out, fires[:-1], period, lambda v: (v < 0.1 * supply) | (v > 0.9 * supply))
    return {"sampler_valid_ps": valid * 1e12}


# MISMATCH

# ASAP7 carries no mismatch model, so each device gets a seeded threshold shift of this sigma
# for one fin, divided by the root of its fin count. The figure is assumed, not from the kit.
SIGMA_ONE_FIN = 25e-3
SEEDS = (1, 2, 3, 4, 5)


def seeded_sampler(block_text, seed):
    """Copy of the edge sampler renamed edge_sampler_seeded, each device with its own delvtrand."""
    rng = np.random.default_rng(seed)
    lines = []
    renamed = 0
    for line in block_text.splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] in ([".subckt", "edge_sampler"], [".ends", "edge_sampler"]):
            line = " ".join([words[0], "edge_sampler_seeded"] + words[2:])
            renamed += words[0].lower() == ".subckt"
        elif line[:1] in ("N", "n"):
            body = line.split("$")[0].rstrip()
            fins = int(body.lower().split("nfin=")[1].split()[0])
            shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins))
            line = f"{body} delvtrand={shift:.6g}"
        lines.append(line)
    if renamed != 1:
        raise ValueError("the block text does not hold exactly one edge_sampler subcircuit")
    return "\n".join(lines) + "\n"


def seeded_deck(deck_text, include):
    """The sampler deck with its edge_sampler instance on edge_sampler_seeded, and include added."""
    title, body = deck_text.split("\n", 1)
    lines = body.splitlines()
    instances = [index for index, line in enumerate(lines)
                 if line[:1] in ("X", "x") and line.split()[-1].lower() == "edge_sampler"]
    if len(instances) != 1:
        raise ValueError(f"the sampler deck has {len(instances)} edge_sampler instances, not one")
    lines[instances[0]] = lines[instances[0]].rstrip()[:-len("edge_sampler")] + "edge_sampler_seeded"
    return "\n".join([title, f".include {include}"] + lines) + "\n"


# RETIMER TUNING

RETIMER_DECK = "benches/retimer.cir"
TARGET_HZ = 8e9
TUNE_STOP_S = 3e-9
TUNE_SETTLE_S = 1.5e-9
TUNING_STEPS = 5


def retimer_frequency(run_dir, band, vtune):
    """Tank frequency of the retimer bench at band and vtune, from a short run of its own netlist with data."""
    # A folder a run, because the bands' ends run side by side and the wave file's name is fixed
    run_dir = Path(run_dir) / f"tune_b{band}_{vtune:.6f}"
    run_dir.mkdir(parents=True, exist_ok=True)
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {TUNE_STOP_S:g} 0 1p uic",
               "wrdata retimer_tune.dat v(ckp) v(ckn)", ".endc", ".end"]
    deck = run_dir / "retimer_tune_source.cir"
    deck.write_text("\n".join(simulate.netlist_part(RETIMER_DECK) + control) + "\n")
    name = f"retimer_tune_b{band}_{vtune:.4f}"
    simulate.run_deck(deck, run_dir, params={"vtune": f"{vtune:.6f}", "band": band}, name=name)
    t, (ckp, ckn) = read_columns(run_dir / "retimer_tune.dat", ["v(ckp)", "v(ckn)"])
    (run_dir / "retimer_tune.dat").rename(run_dir / f"{name}.dat")
    return measure.frequency(t, ckp - ckn, TUNE_SETTLE_S)


def tune_retimer(run_dir, vdd):
    return tuning.tune_banded(lambda band, vtune: retimer_frequency(run_dir, band, vtune), TARGET_HZ, (0.0, vdd),
                              ends_together=simulate.side_by_side, steps=TUNING_STEPS)


# BENCHES

SAMPLER_DECK = "benches/edge_sampler.cir"
MUX_START = 2.5e-9
RETIMER_START = 3.0e-9
SAMPLER_RAMPS = ((0.6e-9, 4.5e-9), (4.5e-9, 8.5e-9))
SAMPLER_SQUARE = 8.6e-9


def run_sampler(deck, run_dir, window=True):
    """Offset and hysteresis of the sampler deck, and its valid window unless window is false.

    The seeded runs take no window, because a seed with nearly 10 mV of offset may rightly miss
    decisions of the 10 mV square wave."""
    simulate.run_deck(deck, run_dir)
    t, columns = read_columns(Path(run_dir) / "edge_sampler.dat",
                              ["v(vdd)", "v(ckn)", "v(ckp)", "v(in_ps)", "v(in_ns)", "v(edge)"])
    figures = sampler_offset(t, *columns, ramps=SAMPLER_RAMPS)
    if window:
        figures.update(sampler_valid_window(t, *columns, square_start=SAMPLER_SQUARE))
    return figures


def seeded_offsets(run_dir):
    """Sampler offsets (mV) of the seeded runs, on the edge sampler of SIGNOFF_NETLIST."""
    block = simulate.subckt_text("edge_sampler")
    deck = (simulate.ROOT / SAMPLER_DECK).read_text()
    offsets = []
    for seed in SEEDS:
        seed_dir = Path(run_dir) / f"sampler_seed{seed}"
        seed_dir.mkdir(parents=True, exist_ok=True)
        block_file = seed_dir / "edge_sampler_seeded.sp"
        block_file.write_text(seeded_sampler(block, seed))
        deck_file = seed_dir / "edge_sampler_seeded.cir"
        deck_file.write_text(seeded_deck(deck, block_file))
        offsets.append(run_sampler(deck_file, seed_dir, window=False)["sampler_offset_mv"])
    return offsets


def run(run_dir, figures=None):
    """Runs the converter, mux4, retimer and edge sampler benches and the seeded sampler runs at one corner.

    The converters and the mux are driven at the interpolator's levels from the sweep of the
    same run. The offset sigma is the rms of the seeded offsets about zero, since the nominal offset is
    zero by symmetry."""
    run_dir = Path(run_dir)
    drive = drive_levels(figures, simulate.corner_param("vdd"))
    if "launch_duty_pct" not in figures:
        raise KeyError("the converter duty needs launch_duty_pct from the divider bench of the same run")
    result = {"datapath_drive_high_v": float(drive["drive_high"]),
              "datapath_drive_swing_v": float(drive["drive_swing"])}

    result.update(run_converter(run_dir, drive, figures["launch_duty_pct"]))

    mux, _ = simulate.run_deck("benches/mux4.cir", run_dir, params=drive, expect=["mux_current_ma"])
    t, columns = read_columns(run_dir / "mux4.dat", ["v(vdd)", "v(p0)", "v(m_p)", "v(m_n)"])
    result.update(mux_figures(t, *columns, start=MUX_START))
    result["mux_current_ma"] = mux["mux_current_ma"]

    tuned = tune_retimer(run_dir / "retimer_tune", simulate.corner_param("vdd"))
    retimer, _ = simulate.run_deck(RETIMER_DECK, run_dir, params={"vtune": f"{tuned.vtune:.6f}", "band": tuned.band},
                                   expect=["retimer_current_ma"])
    t, columns = read_columns(run_dir / "retimer.dat",
                              ["v(ckn)", "v(ckp)", "v(d_p)", "v(d_n)", "v(q_p)", "v(q_n)"])
    result.update(retimer_figures(t, *columns, start=RETIMER_START))
    tuning.check(1e9 * result["retimer_clock_ghz"], TARGET_HZ, what="retimer bench tank over its whole run")
    result["retimer_current_ma"] = retimer["retimer_current_ma"]
    result["retimer_band"] = tuned.band
    result["retimer_vtune_v"] = tuned.vtune
    result["retimer_tune_error_pct"] = 100 * tuned.error

    result.update(run_sampler(simulate.ROOT / SAMPLER_DECK, run_dir))

    offsets = np.array(seeded_offsets(run_dir))
    result["sampler_offset_sigma_mv"] = float(np.sqrt(np.mean(offsets ** 2)))
    result["sampler_offset_worst_mv"] = float(np.max(np.abs(offsets)))
    return result
