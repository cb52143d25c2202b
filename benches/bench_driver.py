"""Driver benches on the real tank: retimer levels, pad swing, pulse responses and even-odd timing."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

import chain
import measure
import simulate
import tuning

SWING_DECK = "benches/driver_swing.cir"
PULSE_DECK = "benches/driver_pulse.cir"
EVEN_ODD_DECK = "benches/even_odd.cir"
RETIMER_DECK = "benches/retimer_levels.cir"

TARGET_HZ = 8e9
SETTLE_S = 1e-9
STOP_S = 2.5e-9
TUNING_STEPS = 5
STATED_OFFSET_V = 0.015
STATED_IMBALANCE = 0.05
IMBALANCE_START_FF = 40.0
IMBALANCE_STEP_FF = 20.0
VTUNE_STEP_V = 0.05
SETTING_STEPS = 4
SETTING_TOLERANCE = 0.001
SEED_SIGMA_V = 0.005
SEEDS = range(8)
PULSE_UIS = 16
SAMPLES_PER_UI = 32
RETIMER_START_S = 2e-9
RETIMER_STOP_S = 4e-9
RETIMER_COLUMNS = ("time", "v(ckp)", "v(ckn)", "v(d_p)", "v(d_n)", "v(ra_p)", "v(ra_n)")
TIMING_FIGURES = ("driver_band", "driver_vtune_v", "driver_tank_period_ps", "driver_tank_rise_ns")
LEVEL_FIGURES = ("retimer_drive_high_v", "retimer_drive_swing_v")

# The data decks place each data edge mid-way through the other stream's half period, its 17 ps
# ramp 22.75 ps clear of both crossings, from a period and phase that their own timing runs
# measured at tap code 0. The tap's clock devices slow the tank, so a pulse run at code 15 moves
# its data 3.6 to 4.1 ps early against the tank at the three corners, and the swing deck's runs
# move by under 0.01 ps. Past 6 ps (about 0.1 UI) the edge comes within 17 ps of a crossing and the
# run no longer shows the lane's timing, so the step stops.
DATA_SKEW_LIMIT_PS = 6.0


# WAVEFORM FILES

def read_table(path, columns):
    """Columns of an ngspice wrdata file by vector name, checked against the header."""
    wave = measure.read_vectors(path, columns, minimum_rows=4)
    return [wave[name] for name in columns]


# TIMING MEASUREMENTS

def even_odd_s(time, differential, start):
    """Mean width of the half periods that begin on a rising zero crossing less that of the falling ones.

    Widths are taken between successive crossings after start, so a pad that stays high
    too long gives a positive figure."""
    crossings = measure.crossings(time, differential)
    crossings = crossings[crossings >= start]
    if crossings.size < 5:
        raise ValueError(f"only {crossings.size} zero crossings after {start:g} s")
    rising = np.interp(crossings + 1e-15, time, differential) > np.interp(crossings - 1e-15, time, differential)
    widths = np.diff(crossings)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    if high.size < 2 or low.size < 2:
        raise ValueError("the crossings do not alternate")
    return float(high.mean() - low.mean())


def worst_magnitude(values):
    """Largest magnitude among signed figures."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figure to pick from")
    return float(np.abs(values).max())


def tank_timing(time, ckp, ckn, start):
    """Period and first rising crossing of ckp - ckn after start."""
    rises = measure.crossings(time, ckp - ckn, direction="rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising tank crossings after {start:g} s")
    return float((rises[-1] - rises[0]) / (rises.size - 1)), float(rises[0])


def crossing_slope(time, differential, start):
    """Mean magnitude of the slope of a differential signal at its zero crossings after start, V/s."""
    crossings = measure.crossings(time, differential)
    crossings = crossings[crossings >= start]
    if crossings.size < 2:
        raise ValueError(f"only {crossings.size} zero crossings after {start:g} s")
    slope = np.abs(np.diff(differential) / np.diff(time))
    return float(np.interp(crossings, (time[1:] + time[:-1]) / 2, slope).mean())


def predicted_even_odd_s(offset, diff_peak, frequency):
    """Even-odd of a sinusoidal tank whose hand-over sits offset volts off the differential zero."""
    if not 0 < offset < diff_peak or frequency <= 0:
        raise ValueError("offset must lie between zero and the differential peak, frequency above zero")
    return float(4 * np.arcsin(offset / diff_peak) / (2 * np.pi * frequency))


def ui_centres(time, ckp, ckn, start, stop):
    """Mid-UI instants, half-way between successive tank crossings inside [start, stop]."""
    crossings = measure.crossings(time, ckp - ckn)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 3:
        raise ValueError("fewer than two UIs inside the window")
    return crossings, (crossings[:-1] + crossings[1:]) / 2


def pad_swing(time, differential, centres):
    """Mean mid-UI level of the ones less that of the zeros, peak to peak differential."""
    levels = np.interp(centres, time, differential)
    ones = levels > 0
    if ones.all() or not ones.any():
        raise ValueError("the pad holds one level at every mid-UI instant")
    return float(levels[ones].mean() - levels[~ones].mean())


# DECKS

TANK_BENCH_DECK = "benches/tank.cir"
TANK_NODES = ("ckp", "ckn")


def tank_loads(text):
    """Sorted cells on the tank nodes of a deck, each with the ports that carry ckp and ckn.

    The tank itself is left out, and a deck with no tank instance raises."""
    loads, tanks = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell, nodes = words[-1].lower(), [word.lower() for word in words[1:-1]]
        if cell == "tank":
            tanks += 1
            continue
        ports = tuple((index, node) for index, node in enumerate(nodes) if node in TANK_NODES)
        if ports:
            loads.append((cell, ports))
    if tanks != 1:
        raise ValueError(f"{tanks} tank instances in the deck")
    return sorted(loads)


def check_lane_loads(decks=(EVEN_ODD_DECK, SWING_DECK, PULSE_DECK, RETIMER_DECK), reference=TANK_BENCH_DECK):
    """Raises unless every deck loads its tank with the cells of the tank bench, on the same ports."""
    expected = tank_loads((simulate.ROOT / reference).read_text())
    for deck in decks:
        found = tank_loads((simulate.ROOT / deck).read_text())
        if found != expected:
            missing = sorted(set(expected) - set(found))
            extra = sorted(set(found) - set(expected))
            raise ValueError(f"{deck} does not load the tank as {reference} does "
                             f"(missing {missing}, extra {extra})")


def devices(cell, instance):
    """Flattened names of the transistors of one cell of SIGNOFF_NETLIST as instantiated in a bench."""
    names = re.findall(r"^\s*(N\w+)\s", simulate.subckt_text(cell), re.MULTILINE | re.IGNORECASE)
    if not names:
        raise ValueError(f"no transistor in cell {cell}")
    return [f"n.{instance}.{name.lower()}" for name in names]


def case_commands(name, offsets, stop=STOP_S, params=None):
    """Control lines of one case: deck parameters, then threshold offsets by flattened device name."""
    params = {"imbalance_p": 0, "imbalance_n": 0} | (params or {})
    commands = [f"echo case {name}"]
    commands += [f"alterparam {key}={value}" for key, value in params.items()]
    commands += ["reset"]
    commands += [f"alter @{device}[delvtrand] = {value:.6g}" for device, value in offsets.items()]
    commands += [f"tran 0.5p {stop:g} 0 0.5p uic",
                 f"wrdata even_odd_{name}.txt v(ckp) v(ckn) v(pad_p) v(pad_n)"]
    return commands


def run_cases(run_dir, cases, vtune, band, name, params=None):
    """Runs the even-odd netlist once per case, each with its own threshold offsets."""
    params = params or {}
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for case, offsets in cases.items():
        control += case_commands(case, offsets, params=params.get(case))
    lines = simulate.netlist_part(EVEN_ODD_DECK) + [".control"] + control + [".endc", ".end"]
    deck = Path(run_dir) / f"{name}_source.cir"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    simulate.run_deck(deck, run_dir, params={"vtune": vtune, "band": band}, name=name)
    return {case: read_table(Path(run_dir) / f"even_odd_{case}.txt", ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)"))
            for case in cases}


# TUNING

def tank_frequency(run_dir, band, vtune):
    # A folder a run, because the bands' ends run side by side and the wave file's name is fixed
    waves = run_cases(Path(run_dir) / f"tune_b{band}_{vtune:.6f}", {"tune": {}}, f"{vtune:.6f}", band, "tune")
    time, ckp, ckn, _, _ = waves["tune"]
    period, _ = tank_timing(time, ckp, ckn, SETTLE_S)
    return 1 / period


def find_vtune(run_dir, vdd):
    """Band and tuning onto 8 GHz with the driver on the tank, over vtune 0 to vdd."""
    return tuning.tune_banded(lambda band, vtune: tank_frequency(run_dir, band, vtune), TARGET_HZ, (0.0, vdd),
                              ends_together=simulate.side_by_side, steps=TUNING_STEPS)


# EVEN-ODD

def amplitude_imbalance(time, loaded, other, start):
    """Fraction by which the peak-to-peak swing of the loaded node falls short of the other's, after start."""
    settled = np.asarray(time) >= start
    if np.count_nonzero(settled) < 4:
        raise ValueError(f"too few samples after {start:g} s")
    return float(1 - np.ptp(loaded[settled]) / np.ptp(other[settled]))


def deck_cases(deck=EVEN_ODD_DECK):
    """Threshold offsets of each case in the deck's control block, by case name."""
    cases, current = {}, None
    for line in (simulate.ROOT / deck).read_text().splitlines():
        line = line.strip()
        case = re.match(r"echo case (\w+)$", line)
        offset = re.match(r"alter @([\w.]+)\[delvtrand\] = (\S+)$", line)
        if case:
            current = cases.setdefault(case.group(1), {})
        elif offset and current is not None:
            current[offset.group(1)] = float(offset.group(2))
    return cases


def newton_search(errors, start, steps, lower, upper, iterations=SETTING_STEPS, tolerance=SETTING_TOLERANCE):
    """Point between lower and upper at which every error lies within tolerance.

    errors takes a list of points and a run tag and returns one error vector a point. The first
    Jacobian comes from finite differences of size steps, and Broyden updates refresh it after
    every Newton step. A search whose last error is still outside tolerance raises."""
    x = np.asarray(start, dtype=float)
    steps = np.asarray(steps, dtype=float)
    base, *shifted = errors([x] + [x + step for step in np.diag(steps)], "imbalance_start")
    jacobian = np.column_stack([(error - base) / step for error, step in zip(shifted, steps)])
    error = base
    for iteration in range(iterations):
        if np.all(np.abs(error) < tolerance):
            return x
        target = np.clip(x - np.linalg.solve(jacobian, error), lower, upper)
        move = target - x
        if not move.any():
            raise ValueError(f"the search is held at a bound at {x}, errors {error}")
        new_error = errors([target], f"imbalance_step{iteration}")[0]
        jacobian += np.outer(new_error - error - jacobian @ move, move) / (move @ move)
        x, error = target, new_error
    if not np.all(np.abs(error) < tolerance):
        raise ValueError(f"errors {error} after {iterations} Newton steps at {x}, outside {tolerance:g}")
    return x


def stated_settings(run_dir, vtune, band, target_hz, vdd):
    """Imbalance capacitance (fF) and vtune that give the stated imbalance at the nominal frequency.

    The search runs on the plus pattern. The minus pattern is its mirror image and takes the
    same settings."""
    offsets = deck_cases()["stated_plus"]

    def errors(points, tag):
        cases = {f"{tag}{k}": offsets for k in range(len(points))}
        params = {f"{tag}{k}": {"imbalance_n": 1, "imbalance_plus": f"{cap * 1e-15:.4g}", "vtune_plus": f"{tune:.6f}"}
                  for k, (cap, tune) in enumerate(points)}
        waves = run_cases(run_dir, cases, vtune, band, tag, params)
        result = []
        for time, ckp, ckn, _, _ in waves.values():
            period, _ = tank_timing(time, ckp, ckn, SETTLE_S)
            result.append(np.array([amplitude_imbalance(time, ckn, ckp, SETTLE_S) - STATED_IMBALANCE,
                                    1 / (period * target_hz) - 1]))
        return result

    cap, tune = newton_search(errors, [IMBALANCE_START_FF, float(vtune)], [IMBALANCE_STEP_FF, VTUNE_STEP_V],
                              [1.0, 0.0], [np.inf, vdd])
    return cap * 1e-15, tune


def even_odd_figures(run_dir, vtune, band, cap, stated_vtune):
    """Stated-mismatch cases of the committed deck and the tails-only prediction."""
    params = {"vtune": vtune, "band": band, "imbalance_plus": f"{cap:.4g}", "imbalance_minus": f"{cap:.4g}",
              "vtune_plus": f"{stated_vtune:.6f}", "vtune_minus": f"{stated_vtune:.6f}"}
    figures, _ = simulate.run_deck(EVEN_ODD_DECK, run_dir, params=params, expect=("tank_freq_ghz", "tank_diff_peak_v"))
    results = {}
    for case in ("nominal", "tails_plus", "tails_minus", "stated_plus", "stated_minus"):
        time, ckp, ckn, pad_p, pad_n = read_table(Path(run_dir) / f"even_odd_{case}.txt",
                                                  ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)"))
        results[case] = even_odd_s(time, pad_p - pad_n, SETTLE_S)
    frequency = figures["tank_freq_ghz"] * 1e9
    diff_peak = figures["tank_diff_peak_v"]
    tails = worst_magnitude((results["tails_plus"], results["tails_minus"]))
    time, ckp, ckn, _, _ = read_table(Path(run_dir) / "even_odd_nominal.txt",
                                      ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)"))
    slope = crossing_slope(time, ckp - ckn, SETTLE_S)
    imbalance, stated_hz = {}, {}
    for case in ("stated_plus", "stated_minus"):
        time, ckp, ckn, _, _ = read_table(Path(run_dir) / f"even_odd_{case}.txt",
                                          ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)"))
        loaded, other = (ckn, ckp) if case == "stated_plus" else (ckp, ckn)
        imbalance[case] = amplitude_imbalance(time, loaded, other, SETTLE_S)
        stated_hz[case] = 1 / tank_timing(time, ckp, ckn, SETTLE_S)[0]
    return {
        "even_odd_ps": 1e12 * worst_magnitude((results["stated_plus"], results["stated_minus"])),
        "even_odd_nominal_ps": 1e12 * abs(results["nominal"]),
        "even_odd_tails_ps": 1e12 * tails,
        "even_odd_tails_predicted_ps": 1e12 * predicted_even_odd_s(2 * STATED_OFFSET_V, diff_peak, frequency),
        "even_odd_tails_from_slope_ps": 1e12 * 4 * 2 * STATED_OFFSET_V / slope,
        "tank_slope_ratio": slope / (diff_peak * 2 * np.pi * frequency),
        "tank_imbalance_plus_pct": 100 * imbalance["stated_plus"],
        "tank_imbalance_minus_pct": 100 * imbalance["stated_minus"],
        "tank_stated_plus_ghz": stated_hz["stated_plus"] / 1e9,
        "tank_stated_minus_ghz": stated_hz["stated_minus"] / 1e9,
        "even_odd_tank_diff_peak_v": diff_peak,
        "tank_freq_ghz": frequency / 1e9,
    }


def seed_offsets(seed, names, sigma=SEED_SIGMA_V):
    generator = np.random.default_rng(seed)
    return dict(zip(names, generator.normal(0.0, sigma, len(names))))


def even_odd_seeds(run_dir, vtune, band):
    """Worst even-odd over the fixed seeds, delvtrand on every transistor of tank and driver."""
    names = devices("tank", "xtank") + devices("driver", "xdriver")
    cases = {f"seed{seed}": seed_offsets(seed, names) for seed in SEEDS}
    waves = run_cases(run_dir, cases, vtune, band, "even_odd_seeds")
    skews = [even_odd_s(time, pad_p - pad_n, SETTLE_S) for time, _, _, pad_p, pad_n in waves.values()]
    return 1e12 * worst_magnitude(skews)


# SWING

SWING_COLUMNS = ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)", "@n.xdriver.nca[ids]", "@n.xdriver.ncb[ids]")
PULSE_COLUMNS = ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)")


def nearest_rise(time, ckp, ckn, phase):
    rises = measure.crossings(time, ckp - ckn, direction="rise")
    if rises.size == 0:
        raise ValueError("the tank never crosses")
    return float(rises[np.argmin(np.abs(rises - phase))])


def timed_run(deck, run_dir, name, params, columns):
    """One run of a data deck; its waveform file is kept under the run's own name."""
    simulate.run_deck(deck, run_dir, params=params, name=name)
    wave = Path(run_dir) / f"{Path(deck).stem}.txt"
    table = read_table(wave, columns)
    wave.rename(Path(run_dir) / f"{name}_wave.txt")
    return table


def data_params(vtune, band, period, phase, **extra):
    return {"vtune": vtune, "band": band, "period": f"{period:.6e}", "phase": f"{phase:.6e}"} | extra


def aligned_timing(deck, run_dir, vtune, band, period, phase, columns, passes=2, **extra):
    """Tank period and the rising crossing nearest phase, from runs of the deck itself.

    Data activity and the corner's rscale move the free-running tank by up to about 15 ps
    between decks, so each data deck is timed from runs of its own, each pass with the data
    placed by the one before."""
    for count in range(passes):
        name = f"{Path(deck).stem}_timing{count}" + "".join(f"_{key}{value}" for key, value in extra.items()
                                                            if not key.startswith("data_"))
        time, ckp, ckn, *_ = timed_run(deck, run_dir, name, data_params(vtune, band, period, phase, **extra), columns)
        period, _ = tank_timing(time, ckp, ckn, SETTLE_S)
        phase = nearest_rise(time, ckp, ckn, phase)
    return period, phase


def required(figures, names):
    """The named figures as floats; a missing or non-finite one raises."""
    missing = [name for name in names if figures is None or name not in figures]
    if missing:
        raise KeyError(f"missing input figures {', '.join(missing)}")
    values = {name: float(figures[name]) for name in names}
    garbled = [name for name, value in values.items() if not np.isfinite(value)]
    if garbled:
        raise ValueError(f"input figures {', '.join(garbled)} are not finite")
    return values


def data_levels(figures):
    """High level and swing of the data pairs' drive, from the retimer levels step at the corner."""
    levels = required(figures, LEVEL_FIGURES)
    high, swing = levels["retimer_drive_high_v"], levels["retimer_drive_swing_v"]
    if not 0 < swing < high:
        raise ValueError(f"retimer levels high {high} V and swing {swing} V cannot drive the data pairs")
    return {"data_high": f"{high:.6f}", "data_swing": f"{swing:.6f}"}


def check_data_skew(skew_ps, what):
    """Raises where the tank moved the data further than DATA_SKEW_LIMIT_PS against its clock."""
    if not np.isfinite(skew_ps) or abs(skew_ps) > DATA_SKEW_LIMIT_PS:
        raise ValueError(f"{what}: data skew {skew_ps:.2f} ps against the tank, beyond "
                         f"{DATA_SKEW_LIMIT_PS:g} ps")
    return skew_ps


def swing_point(run_dir, vtune, band, period, phase, rscale=None, levels=None):
    """Pad swing, tail currents and pad levels of the 11110000 pattern with the tap off."""
    extra = {} if rscale is None else {"rscale": rscale}
    levels = levels or {}
    period, phase = aligned_timing(SWING_DECK, run_dir, vtune, band, period, phase, SWING_COLUMNS, **extra, **levels)
    name = "driver_swing" + "".join(f"_r{value}" for value in extra.values())
    params = data_params(vtune, band, period, phase, tap_code=0, **extra, **levels)
    time, ckp, ckn, pad_p, pad_n, tail_a, tail_b = timed_run(SWING_DECK, run_dir, name, params, SWING_COLUMNS)

    crossings, centres = ui_centres(time, ckp, ckn, SETTLE_S, STOP_S)
    tail = tail_a + tail_b
    whole = (time >= crossings[0]) & (time <= crossings[-1 - (crossings.size - 1) % 2])
    return {
        "pad_swing_vppd": pad_swing(time, pad_p - pad_n, centres),
        "tail_peak_ma": 1e3 * float(max(tail_a[time >= SETTLE_S].max(), tail_b[time >= SETTLE_S].max())),
        "tail_mid_ui_ma": 1e3 * float(np.interp(centres, time, tail).mean()),
        "tail_crossing_ma": 1e3 * float(np.interp(crossings, time, tail).mean()),
        "tail_average_ma": 1e3 * float(np.trapezoid(tail[whole], time[whole]) / (time[whole][-1] - time[whole][0])),
        "pad_common_v": float(np.interp(centres, time, (pad_p + pad_n) / 2).mean()),
        "pad_low_v": float(np.interp(centres, time, np.minimum(pad_p, pad_n)).mean()),
        "data_skew_ps": 1e12 * (nearest_rise(time, ckp, ckn, phase) - phase),
    }


# PULSE RESPONSES

def pulse_grid(period):
    """Times of a pad pulse from its bit's start, one UI (half the tank period) before it to the pattern's half."""
    return np.arange(-SAMPLES_PER_UI, (PULSE_UIS // 2 - 1) * SAMPLES_PER_UI) * period / 2 / SAMPLES_PER_UI


def pulse_response(run_dir, vtune, band, period, phase, tap_code, levels=None):
    """Half the change of the differential pad voltage for one A bit, from one UI before its half period,
    and the data skew (s), the measured run's tank rise less phase.

    The all-zero level is read half a pattern later, where the pulse has died out, so the
    clock ripple at the crossings cancels."""
    time, ckp, ckn, pad_p, pad_n = timed_run(PULSE_DECK, run_dir, f"driver_pulse_{tap_code}",
                                             data_params(vtune, band, period, phase, tap_code=tap_code,
                                                         **(levels or {})),
                                             PULSE_COLUMNS)
    start = nearest_rise(time, ckp, ckn, phase)
    grid = pulse_grid(period)
    differential = pad_p - pad_n
    one = np.interp(start + grid, time, differential)
    zero = np.interp(start + grid + PULSE_UIS * period / 4, time, differential)
    return grid, (one - zero) / 2, start - phase


class PulseDeck(NamedTuple):
    vtune: str
    band: int
    levels: dict
    period: float           # s, the pulse deck's own tank period at the corner
    phase: float            # s, a rising tank crossing of the pulse deck after settling


def pulse_deck(run_dir, figures):
    """Tuning, data levels and the pulse deck's own tank timing at the corner.

    figures are those of timing_run and retimer_run at the same corner."""
    timing = required(figures, TIMING_FIGURES)
    levels = data_levels(figures)
    vtune = f"{timing['driver_vtune_v']:.6f}"
    band = int(timing["driver_band"])
    period, phase = aligned_timing(PULSE_DECK, run_dir, vtune, band, 1e-12 * timing["driver_tank_period_ps"],
                                   1e-9 * timing["driver_tank_rise_ns"], PULSE_COLUMNS, **levels)
    return PulseDeck(vtune, band, levels, period, phase)


def pulse_responses(run_dir, deck, tap_codes):
    """Time grid and pad pulses by tap code, each code's run in a folder of its own.

    A run whose data skew passes DATA_SKEW_LIMIT_PS raises. The worst skew (ps) comes back too."""
    tap_codes = list(tap_codes)
    found = simulate.side_by_side([lambda code=code: pulse_response(Path(run_dir) / f"tap{code}", deck.vtune, deck.band,
                                                                    deck.period, deck.phase, code, deck.levels)
                                   for code in tap_codes])
    skews = [1e12 * skew for _, _, skew in found]
    for code, skew in zip(tap_codes, skews):
        check_data_skew(skew, f"pulse deck at tap code {code}")
    return found[0][0], {code: pulse for code, (_, pulse, _) in zip(tap_codes, found)}, max(skews, key=abs)


def write_pulse_table(path, grid, pulses):
    """Pad pulses, one column a tap code in rising order, into a text table at path."""
    codes = sorted(pulses)
    header = "time_s " + " ".join(f"tap{code}" for code in codes)
    np.savetxt(path, np.column_stack([grid] + [pulses[code] for code in codes]), header=header, comments="")
    return path


def read_pulse_responses(path):
    """Time grid and a dict of pad pulses by tap code from a table written by write_pulse_table."""
    header = Path(path).read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if header[0] != "time_s" or data.shape[1] != len(header):
        raise ValueError(f"{path} is not a pulse table")
    return data[:, 0], {int(name[3:]): data[:, index + 1] for index, name in enumerate(header[1:])}


# BENCH

def corner_param(name):
    return simulate.corner_param(name)


def tuned_tank(run_dir):
    check_lane_loads()
    vdd = corner_param("vdd")
    tuned = find_vtune(Path(run_dir) / "tune", vdd)
    return tuned, f"{tuned.vtune:.6f}", vdd


def tuning_figures(tuned, vtune):
    return {"driver_band": tuned.band, "driver_vtune_v": float(vtune), "driver_tune_error_pct": 100 * tuned.error}


def run(run_dir, figures=None):
    """Driver timing figures at the corner in SIGNOFF_HEADER: tuning, stated even-odd cases and seeds."""
    run_dir = Path(run_dir)
    tuned, vtune, vdd = tuned_tank(run_dir)

    # The seeds need only the tuning, so they run beside the stated cases.
    seeds, results = simulate.side_by_side([
        lambda: even_odd_seeds(run_dir / "seeds", vtune, tuned.band),
        lambda: stated_cases(run_dir, vtune, tuned.band, tuned.frequency_hz, vdd),
    ])
    results["even_odd_seeds_ps"] = seeds
    results.update(tuning_figures(tuned, vtune))
    return results


def timing_run(run_dir, figures=None):
    """Tuning and the stated even-odd cases at the corner, without the seeds."""
    run_dir = Path(run_dir)
    tuned, vtune, vdd = tuned_tank(run_dir)
    results = stated_cases(run_dir, vtune, tuned.band, tuned.frequency_hz, vdd)
    results.update(tuning_figures(tuned, vtune))
    return results


def stated_cases(run_dir, vtune, band, target_hz, vdd):
    cap, stated_vtune = stated_settings(run_dir / "imbalance", vtune, band, target_hz, vdd)
    results = even_odd_figures(run_dir / "even_odd", vtune, band, cap, stated_vtune)
    results["tank_imbalance_cap_ff"] = 1e15 * cap
    results["tank_stated_vtune_v"] = stated_vtune

    time, ckp, ckn, _, _ = read_table(run_dir / "even_odd" / "even_odd_nominal.txt",
                                      ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)"))
    period, phase = tank_timing(time, ckp, ckn, SETTLE_S)
    results["driver_tank_period_ps"] = 1e12 * period
    results["driver_tank_rise_ns"] = 1e9 * phase
    return results


# RETIMER LEVELS

def retimer_run(run_dir, figures):
    """Settled high level and swing of retimer A's outputs, driven at the mux's levels on the driver step's tank.

    The deck runs the tank with the lane's loads for 4 ns at the driver step's vtune, mux A's output
    stepping through 11110000 at 8 Gb/s on the ckn rise. The levels are read over the last two
    patterns as the chain deck reads its retimer's. Read from 1 ns, while the retimer's output still
    settled from the start, the swing came out 30 mV low at the slow corner."""
    timing = required(figures, TIMING_FIGURES)
    run_dir = Path(run_dir)
    params = data_params(f"{timing['driver_vtune_v']:.6f}", int(timing["driver_band"]), 1e-12 * timing["driver_tank_period_ps"],
                         1e-9 * timing["driver_tank_rise_ns"])
    found, _ = simulate.run_deck(RETIMER_DECK, run_dir, params=params, expect=("mux_swing_v",))
    time, _, _, _, _, ra_p, ra_n = read_table(run_dir / "retimer_levels.txt", RETIMER_COLUMNS)
    if time[-1] < RETIMER_STOP_S - 1e-12:
        raise ValueError(f"the retimer run stopped at {time[-1]:g} s")
    high, swing = chain.retimer_levels(time, ra_p, ra_n, RETIMER_START_S)
    return {"retimer_drive_high_v": high, "retimer_drive_swing_v": swing, "retimer_mux_swing_v": found["mux_swing_v"]}


def swing_run(run_dir, figures):
    """Pad swing at the corner's resistors and at both resistor extremes, the data pairs driven at
    the retimer levels step's levels, on the driver step's tuning and tank timing."""
    run_dir = Path(run_dir)
    timing = required(figures, TIMING_FIGURES)
    levels = data_levels(figures)
    vtune = f"{timing['driver_vtune_v']:.6f}"
    band = int(timing["driver_band"])
    period, phase = 1e-12 * timing["driver_tank_period_ps"], 1e-9 * timing["driver_tank_rise_ns"]
    own_rscale = corner_param("rscale")
    other = [rscale for rscale in (0.85, 1.15) if rscale != own_rscale]
    points = simulate.side_by_side(
        [lambda: swing_point(run_dir / "swing", vtune, band, period, phase, levels=levels)]
        + [lambda rscale=rscale: swing_point(run_dir / f"swing_r{int(round(100 * rscale))}", vtune, band, period,
                                             phase, rscale=rscale, levels=levels) for rscale in other])
    own = points[0]
    by_rscale = dict(zip(other, points[1:]))
    results = dict(own)
    for rscale in (0.85, 1.15):
        point = by_rscale.get(rscale, own)
        tag = f"r{int(round(100 * rscale))}"
        results[f"pad_swing_{tag}_vppd"] = point["pad_swing_vppd"]
        results[f"tail_peak_{tag}_ma"] = point["tail_peak_ma"]
        results[f"tail_mid_ui_{tag}_ma"] = point["tail_mid_ui_ma"]
    results["data_skew_ps"] = max((point["data_skew_ps"] for point in points), key=abs)
    check_data_skew(results["data_skew_ps"], "swing deck")
    return results
