"""Interpolator bench: code-to-phase table over all 128 codes on the tank and divider, steps, range and levels."""

import csv
from pathlib import Path

import numpy as np

import codes
import measure
import simulate
import tuning

DECK = "benches/interpolator.cir"
WAVE_FILE = "interpolator_wave.txt"
CODE_FILE = "interpolator_codes.sp"
TABLE_FILE = "interpolator_phase.csv"
PLOT_FILE = "interpolator_steps.png"

PERIOD_S = 500e-12
TANK_HZ = 8e9
TANK_PERIODS = 4                # a divider period
START_STOP_S = 4e-9
START_SETTLE_S = 3e-9
LEAD_S = 250e-12
QUADRANT_SETTLE_S = 3e-9
FIRST_STEP_SETTLE_S = 1.25e-9
EARLY_STEP_SETTLE_S = 0.75e-9

# Interpolator A sweeps the first half of the codes and B the second, both on the one divider.
STREAMS = (("a", 0), ("b", codes.CODES // 2))
SWEEP_CODES = codes.CODES // 2
CHUNK_CODES = codes.CODES // 4
DIVIDER_LEGS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(h_p)", "v(h_n)", "v(m_p)", "v(m_n)")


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


def code_schedule(first_crossing, count=codes.CODES, period=PERIOD_S, first_code=0,
                  quadrant_settle=QUADRANT_SETTLE_S):
    """Start times of codes first_code .. first_code+count-1 and the crossing each one is expected to give.

    first_crossing is the crossing of first_code. Each code is set LEAD_S before its expected
    crossing. The first code of a quadrant is set earlier because its input filter settles from
    another phase, and the next three earlier because the step pair's tail wakes from no current
    through one, two and three units."""
    step = period / codes.CODES
    starts = [0.0]
    expected = []
    for index in range(count):
        code = first_code + index
        codes.check_code(code)
        settle = {0: quadrant_settle, 1: FIRST_STEP_SETTLE_S, 2: EARLY_STEP_SETTLE_S,
                  3: EARLY_STEP_SETTLE_S}.get(code % codes.STEPS, LEAD_S)
        if index == 0:
            settle = START_SETTLE_S
        crossing = first_crossing + index * step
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
    """Unwrapped phase of each code, its step from the code below, largest and most negative step, range.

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
        "step_min": float(np.min(steps)),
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


# LEVELS

def output_swing(wave, start, stream="a"):
    """Single-ended swing of a stream's oi after start, half the differential peak to peak."""
    t = column(wave, "time")
    v = (column(wave, f"v(oi{stream}_p)") - column(wave, f"v(oi{stream}_n)"))[t >= start]
    if v.size < 4:
        raise ValueError("too few samples after start")
    return float(v.max() - v.min()) / 2


def least_swing(t, legs, edges):
    """Smallest peak to peak of any leg inside any whole period between consecutive edges."""
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need two edges for one whole period")
    if not legs:
        raise ValueError("no legs to measure")
    least = np.inf
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (t >= begin) & (t < end)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"too few samples between {begin:g} and {end:g} s")
        for leg in legs:
            leg = np.asarray(leg, dtype=float)[inside]
            least = min(least, float(leg.max() - leg.min()))
    return least


def code_levels(t, positive, negative, crossings, period):
    """Least single-ended swing and least high level of a CML pair over a window about each crossing.

    The window runs half a period either side of the code's rising crossing, so it holds both
    peaks of that code and no other code's."""
    t = np.asarray(t, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise ValueError("no crossings to measure levels at")
    swings, highs = [], []
    for crossing in crossings:
        inside = (t >= crossing - period / 2) & (t < crossing + period / 2)
        if np.count_nonzero(inside) < 4 or t[0] > crossing - period / 2 or t[-1] < crossing + period / 2:
            raise ValueError(f"no whole period of samples about {crossing:g} s")
        differential = positive[inside] - negative[inside]
        swings.append((differential.max() - differential.min()) / 2)
        highs.append(min(positive[inside].max(), negative[inside].max()))
    return float(min(swings)), float(min(highs))


# BENCH

def converter_in_netlist():
    _, netlist = simulate.corner_files()
    return ".subckt cml_to_cmos " in Path(netlist).read_text().lower()


def corner_vdd():
    return simulate.corner_param("vdd")


def settled_crossings(wave, stream, vdd, start):
    """Rising crossings of a stream's 0 degree phase after start."""
    t = column(wave, "time")
    found = measure.crossings(t, column(wave, f"v(p{stream}0)"), vdd / 2, "rise")
    found = found[found >= start]
    if found.size == 0:
        raise ValueError(f"no crossing of p{stream}0 after {start:g} s")
    return found


def start_run(run_dir, vtune, band):
    """Start run at code 0 and code 64 with the tank at vtune and band; its tank frequency and wave file."""
    run_dir = Path(run_dir)
    start_codes = [line for prefix, first in STREAMS for line in codes.code_sources(prefix, first)]
    (run_dir / CODE_FILE).write_text("\n".join(start_codes) + "\n")
    name = f"interpolator_start_{vtune:.6f}"
    simulate.run_deck(DECK, run_dir, params={"sweep_stop": START_STOP_S, "vtune": f"{vtune:.6f}", "band": band},
                      name=name)
    wave_path = (run_dir / WAVE_FILE).rename(run_dir / f"{name}_wave.txt")
    wave = read_wave(wave_path)
    return measure.frequency(column(wave, "time"), column(wave, "v(ckp,ckn)"), START_SETTLE_S), wave_path


RETUNE_STEPS = 3


def tuned_start(run_dir, figures, vdd):
    """vtune, band, tank frequency and start wave of the sweep, the tank on 8 GHz.

    The divider step of the same bench has the same tank and divider loads, so its band and vtune
    are taken and checked. Without them the sweep does not run, because a tuning of its own would
    stand in for a step that failed."""
    missing = [name for name in ("divider_band", "divider_vtune_v") if name not in (figures or {})]
    if missing:
        raise KeyError(f"the interpolator sweep needs {', '.join(missing)} from the divider step of the same bench")
    vtune = round(float(figures["divider_vtune_v"]), 6)
    band = int(figures["divider_band"])
    tank_hz, wave_path = start_run(run_dir, vtune, band)
    if abs(tank_hz / TANK_HZ - 1) > tuning.TOLERANCE:
        # Where the band is steep at the divider's vtune, the deck's own loads can pull its tank
        # further off than the tolerance, so vtune is found again in the same band on the start run.
        runs = {vtune: wave_path}

        def frequency_at(point):
            frequency, runs[point] = start_run(run_dir, point, band)
            return frequency

        tuned = tuning.tune(frequency_at, TANK_HZ, (0.0, vdd), known=[(vtune, tank_hz)], steps=RETUNE_STEPS)
        vtune, tank_hz, wave_path = tuned.vtune, tuned.frequency_hz, runs[tuned.vtune]
    tuning.check(tank_hz, TANK_HZ, what="interpolator bench tank")
    return vtune, band, tank_hz, read_wave(wave_path)


def sweep_chunk(run_dir, start_wave, offset, period, vtune, band, vdd):
    """Phases and levels of codes offset .. offset+CHUNK_CODES-1 of each stream, from one run.

    Code 0 of each stream crossed first_crossing in the start run, and the first code of the
    chunk is expected offset steps later, modulo the period."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    schedules = {}
    lines = []
    for prefix, first in STREAMS:
        crossing = settled_crossings(start_wave, prefix, vdd, START_SETTLE_S)[0] + offset * period / codes.CODES
        starts, expected, stop = code_schedule(crossing, CHUNK_CODES, period, first_code=first + offset)
        schedules[prefix] = (expected, stop)
        lines += codes.schedule_sources(prefix, list(range(first + offset, first + offset + CHUNK_CODES)),
                                        list(starts))
    (run_dir / CODE_FILE).write_text("\n".join(lines) + "\n")
    # Half a period past the last crossing, so that its levels are read over a whole period.
    stop = max(stop for _, stop in schedules.values()) + period / 2
    simulate.run_deck(DECK, run_dir, params={"sweep_stop": stop, "vtune": f"{vtune:.6f}", "band": band},
                      name="interpolator_sweep")
    wave = read_wave(run_dir / WAVE_FILE)
    t = column(wave, "time")
    reference = measure.crossings(t, column(wave, "v(i_p,i_n)"), 0.0, "rise")
    found = {prefix: code_crossings(settled_crossings(wave, prefix, vdd, 0.0), schedules[prefix][0])
             for prefix, _ in STREAMS}
    periods = reference[reference >= START_SETTLE_S]
    return {
        "phases": {prefix: phases_after_reference(found[prefix], reference, period) for prefix, _ in STREAMS},
        "levels": [code_levels(t, column(wave, f"v(oi{prefix}_p)"), column(wave, f"v(oi{prefix}_n)"),
                               found[prefix], period) for prefix, _ in STREAMS],
        "divider_swing": least_swing(t, [column(wave, leg) for leg in DIVIDER_LEGS], periods),
    }


def run(run_dir, figures=None):
    """Interpolator rows at the corner in SIGNOFF_HEADER, driven by the tank and divider."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not converter_in_netlist():
        raise simulate.SimulationError("the corner netlist holds no cml_to_cmos, which the sweep needs")
    vdd = corner_vdd()

    # CODE 0 AND INPUT EDGES
    vtune, band, tank_hz, wave = tuned_start(run_dir, figures, vdd)
    t = column(wave, "time")
    period = TANK_PERIODS / tank_hz
    rise = rise_time(t, column(wave, "v(xinterp_a.x_p,xinterp_a.x_n)"), START_SETTLE_S)
    source_rise = rise_time(t, column(wave, "v(i_p)"), START_SETTLE_S)
    swing = output_swing(wave, START_SETTLE_S)

    # SWEEP
    # Two runs side by side, split at a quadrant edge, where the sweep settles a code from scratch anyway.
    chunks = simulate.side_by_side([lambda offset=offset: sweep_chunk(run_dir / f"sweep_{offset}", wave, offset,
                                                                      period, vtune, band, vdd)
                                    for offset in range(0, SWEEP_CODES, CHUNK_CODES)])
    phases = np.concatenate([chunk["phases"][prefix] for prefix, _ in STREAMS for chunk in chunks])
    table = step_table(phases, period)

    # LEVELS OVER THE SWEEP
    levels = [level for chunk in chunks for level in chunk["levels"]]
    divider_swing = min(chunk["divider_swing"] for chunk in chunks)

    write_table(run_dir / TABLE_FILE, table)
    try:
        plot_steps(run_dir / TABLE_FILE, run_dir / PLOT_FILE)
    except ImportError:
        print("matplotlib is not installed, no step plot written")

    return {
        "interpolator_step_max_ps": table["step_max"] * 1e12,
        "interpolator_step_min_ps": table["step_min"] * 1e12,
        "interpolator_range_ps": table["range"] * 1e12,
        "interpolator_rise_ps": rise * 1e12,
        "interpolator_source_rise_ps": source_rise * 1e12,
        "interpolator_out_swing_v": swing,
        "interpolator_out_swing_min_v": min(swing for swing, _ in levels),
        "interpolator_out_high_v": min(high for _, high in levels),
        "interpolator_divider_swing_v": divider_swing,
        "interpolator_tank_ghz": tank_hz / 1e9,
        "interpolator_band": band,
        "interpolator_vtune_v": vtune,
        "interpolator_period_ps": period * 1e12,
        "interpolator_through_converter": 1.0,
    }
