"""Interpolator bench: code-to-phase table over all 128 codes, steps, range and mixer input edges."""

import csv
from pathlib import Path

import numpy as np

import codes
import measure
import simulate

DECK = "benches/interpolator.cir"
STANDIN_DECK = "benches/interpolator_standin.cir"
WAVE_FILE = "interpolator_wave.txt"
CODE_FILE = "interpolator_codes.sp"
TABLE_FILE = "interpolator_phase.csv"
PLOT_FILE = "interpolator_steps.png"

PERIOD_S = 500e-12
START_STOP_S = 4e-9
START_SETTLE_S = 3e-9
LEAD_S = 250e-12
QUADRANT_SETTLE_S = 1.5e-9
FIRST_STEP_SETTLE_S = 1.25e-9
EARLY_STEP_SETTLE_S = 0.75e-9

# Divider output on its own bench, loaded by two interpolators: supply, high level, swing a
# leg and 20 to 80 % rise at the slow, typical and fast corners.
DIVIDER_LEVELS = (
    (0.665, 0.566, 0.311, 110e-12),
    (0.700, 0.610, 0.408, 101e-12),
    (0.735, 0.681, 0.476, 87e-12),
)


# WAVEFORMS

def read_wave(path):
    """Columns of a wrdata file with vector names, as a dict of arrays keyed by name."""
    return measure.read_vectors(path)


def column(wave, name):
    for key in wave:
        if key.replace(" ", "").lower() == name.lower():
            return wave[key]
    raise KeyError(f"no column {name} among {', '.join(wave)}")


# MEASUREMENTS

def rise_time(t, v, start, low=0.2, high=0.8):
    """Shortest low-to-high rise of v after start, between fractions of its swing there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t >= start
    if np.count_nonzero(window) < 4:
        raise ValueError("too few samples after start")
    t, v = t[window], v[window]
    bottom, top = v.min(), v.max()
    if not top > bottom:
        raise ValueError("signal does not move after start")

    lows = measure.crossings(t, v, bottom + low * (top - bottom), "rise")
    highs = measure.crossings(t, v, bottom + high * (top - bottom), "rise")
    rises = []
    for begin in lows:
        later = highs[highs > begin]
        if later.size:
            rises.append(later[0] - begin)
    if not rises:
        raise ValueError("no complete rising edge after start")
    return float(min(rises))


def code_schedule(first_crossing, count=codes.CODES, period=PERIOD_S):
    """Start times of codes 0 .. count-1 and the crossing each one is expected to give.

    Each code is set LEAD_S before its expected crossing. The first code of a quadrant is set
    earlier because its input filter settles from another phase, and the next three earlier
    because the step pair's tail wakes from no current through one, two and three units."""
    step = period / codes.CODES
    starts = [0.0]
    expected = []
    for code in range(count):
        settle = {0: QUADRANT_SETTLE_S, 1: FIRST_STEP_SETTLE_S, 2: EARLY_STEP_SETTLE_S,
                  3: EARLY_STEP_SETTLE_S}.get(code % codes.STEPS, LEAD_S)
        if code == 0:
            settle = START_SETTLE_S
        crossing = first_crossing + code * step
        crossing += period * np.ceil((starts[-1] + settle - crossing) / period)
        expected.append(crossing)
        starts.append(crossing + LEAD_S)
    return np.array(starts[:-1]), np.array(expected), starts[-1]


def code_crossings(crossing_times, expected, tolerance=PERIOD_S / 3):
    """The output crossing nearest each code's expected crossing, which must lie within tolerance."""
    crossing_times = np.asarray(crossing_times, dtype=float)
    if crossing_times.size == 0:
        raise ValueError("no output crossings")
    found = []
    for index, time in enumerate(np.asarray(expected, dtype=float)):
        nearest = crossing_times[np.argmin(np.abs(crossing_times - time))]
        if abs(nearest - time) > tolerance:
            raise ValueError(f"code {index} crossed {abs(nearest - time) * 1e12:.0f} ps from its expected time")
        found.append(nearest)
    return np.array(found)


def phases_after_reference(times, reference_times, period=PERIOD_S):
    """Delay of each time after the last reference crossing before it, in 0 .. period."""
    reference_times = np.asarray(reference_times, dtype=float)
    phases = []
    for time in np.asarray(times, dtype=float):
        before = reference_times[reference_times <= time]
        if before.size == 0:
            raise ValueError(f"no reference crossing before {time:g} s")
        phases.append(time - before[-1])
    phases = np.array(phases)
    if np.any(phases > 1.05 * period):
        raise ValueError("reference crossings are missing, a delay exceeds the period")
    return phases


def step_table(phases, period=PERIOD_S):
    """Unwrapped phase of each code, its step from the code below, largest step and range.

    Step k is phase(k) - phase(k-1), folded into +-period/2, and step 0 is taken across the
    wrap from the last code to code 0."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise ValueError("need the phases of at least two codes")
    if not np.all(np.isfinite(phases)):
        raise ValueError("phase holds NaN or infinity")
    steps = np.diff(np.append(phases[-1], phases))
    steps = (steps + period / 2) % period - period / 2
    unwrapped = phases[0] + np.append(0.0, np.cumsum(steps[1:]))
    return {
        "phase": unwrapped,
        "step": steps,
        "step_max": float(np.max(np.abs(steps))),
        "range": float(unwrapped.max() - unwrapped.min()),
    }


# TABLE AND PLOT

def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "phase_ps", "step_ps"])
        for code, (phase, step) in enumerate(zip(table["phase"], table["step"])):
            writer.writerow([code, f"{phase * 1e12:.3f}", f"{step * 1e12:.3f}"])


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no codes")
    return (np.array([int(row["code"]) for row in rows]),
            np.array([float(row["phase_ps"]) for row in rows]),
            np.array([float(row["step_ps"]) for row in rows]))


def plot_steps(table_path, png_path, limit_ps=8.0):
    """Small PNG of the step table; raises ImportError where matplotlib is not installed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    code, phase, step = read_table(table_path)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.plot(code, phase, linewidth=1)
    top.set_ylabel("phase (ps)")
    bottom.bar(code, step, width=0.8)
    bottom.axhline(limit_ps, color="red", linewidth=0.8)
    bottom.set_ylabel("step (ps)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


# BENCH

def source_params(vdd):
    """Source levels and rise of the divider at the corner whose supply is vdd."""
    for supply, high, swing, rise in DIVIDER_LEVELS:
        if abs(supply - vdd) < 5e-3:
            return {"src_high": high, "src_swing": swing, "src_rise": f"{rise * 1e12:g}p"}
    raise ValueError(f"no divider levels for a {vdd} V corner")


def output_swing(wave, start):
    """Single-ended swing of oi after start, half the differential peak to peak."""
    t = column(wave, "time")
    v = column(wave, "v(oi_p,oi_n)")[t >= start]
    if v.size < 4:
        raise ValueError("too few samples after start")
    return float(v.max() - v.min()) / 2


def converter_in_netlist():
    _, netlist = simulate.corner_files()
    return ".subckt cml_to_cmos " in Path(netlist).read_text().lower()


def output_crossings(wave, through_converter, vdd):
    t = column(wave, "time")
    if through_converter:
        return measure.crossings(t, column(wave, "v(p0)"), vdd / 2, "rise")
    return measure.crossings(t, column(wave, "v(oi_p,oi_n)"), 0.0, "rise")


def corner_vdd():
    return simulate.corner_param("vdd")


def run(run_dir, figures=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    through_converter = converter_in_netlist()
    deck = DECK if through_converter else STANDIN_DECK
    vdd = corner_vdd()
    sources = source_params(vdd)

    # CODE 0 AND INPUT EDGES
    (run_dir / CODE_FILE).write_text("\n".join(codes.code_sources("", 0)) + "\n")
    simulate.run_deck(deck, run_dir, params={"sweep_stop": START_STOP_S, **sources}, name="interpolator_start")
    wave = read_wave(run_dir / WAVE_FILE)
    t = column(wave, "time")
    rise = rise_time(t, column(wave, "v(xinterp.x_p,xinterp.x_n)"), START_SETTLE_S)
    source_rise = rise_time(t, column(wave, "v(i_p)"), START_SETTLE_S)
    swing = output_swing(wave, START_SETTLE_S)
    settled = output_crossings(wave, through_converter, vdd)
    settled = settled[settled >= START_SETTLE_S]
    if settled.size == 0:
        raise ValueError("no output crossing at code 0")

    # SWEEP
    starts, expected, stop = code_schedule(settled[0] % PERIOD_S + PERIOD_S)
    sequence = list(range(codes.CODES))
    (run_dir / CODE_FILE).write_text("\n".join(codes.schedule_sources("", sequence, list(starts))) + "\n")
    simulate.run_deck(deck, run_dir, params={"sweep_stop": stop, **sources}, name="interpolator_sweep")
    wave = read_wave(run_dir / WAVE_FILE)
    t = column(wave, "time")
    found = code_crossings(output_crossings(wave, through_converter, vdd), expected)
    reference = measure.crossings(t, column(wave, "v(i_p,i_n)"), 0.0, "rise")
    table = step_table(phases_after_reference(found, reference))

    write_table(run_dir / TABLE_FILE, table)
    try:
        plot_steps(run_dir / TABLE_FILE, run_dir / PLOT_FILE)
    except ImportError:
        print("matplotlib is not installed, no step plot written")

    return {
        "interpolator_step_max_ps": table["step_max"] * 1e12,
        "interpolator_range_ps": table["range"] * 1e12,
        "interpolator_rise_ps": rise * 1e12,
        "interpolator_source_rise_ps": source_rise * 1e12,
        "interpolator_out_swing_v": swing,
        "interpolator_through_converter": float(through_converter),
    }
