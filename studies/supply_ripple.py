import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "studies"))
import aggressors  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from bench_supply import tank_timing  # noqa: E402
from lane_step import model_tables, read_codes  # noqa: E402
from wire_study import StudyError, read_figures  # noqa: E402

TANK_DECK = "studies/tank_ripple.cir"
REGULATOR_DECK = "studies/tank_supply.cir"
REGULATOR_FIGURES = (
    "regulated_v", "headroom_mv", "regulator_current_ma", "rejection_10mhz_db", "rejection_30mhz_db",
    "rejection_100mhz_db", "rejection_300mhz_db", "rejection_1ghz_db", "step_dip_mv", "step_overshoot_mv",
)
RIPPLE_VPP = 0.02
SINE_HZ = 100e6
DATA_RATE = 1e9
DATA_EDGE_S = 20e-12
DATA_ORDER = 15
DATA_SEED = 0x1ACE
TANK_SETTLE_S = 3e-9
TANK_STOP_S = 33e-9

CASES = {
    "none": {},
    "sine": {"ripple_vpp": RIPPLE_VPP, "ripple_hz": SINE_HZ},
    "data": {"ripple_vpp": RIPPLE_VPP, "ripple_file": 1},
}


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RIPPLE WAVEFORM

def write_ripple_file(path, stop_s, rate=DATA_RATE, edge_s=DATA_EDGE_S, seed=DATA_SEED):
    """Square wave of unit peak to peak, driven by PRBS15 bits at rate, with linear edges; returns the bits."""
    if not stop_s > 0:
        raise ValueError("stop_s must be positive")
    count = int(np.ceil(stop_s * rate)) + 2
    bits = aggressors.prbs(DATA_ORDER, count, seed)
    times, levels = aggressors.differential_waveform(bits, 0.0, 1.0 / rate, edge_s, 0.5)
    Path(path).write_text("".join(f"{time:.6e} {level:.6e}\n" for time, level in zip(times, levels)))
    return bits


# TANK SUPPLY

def tank_supply(time, supply, tank_top, tank_current, input_current, settle_s):
    """Ripple, level and current of the tank's supply after settle_s, and the headroom and own current of
    whatever stands between vdd and the tank (zero for a tank on vdd). Currents flow into the tank."""
    keep = time >= settle_s
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply samples after the settling time")
    headroom = supply[keep] - tank_top[keep]
    return {
        "supply_ripple_mv": 1e3 * float(np.ptp(tank_top[keep])),
        "tank_supply_v": float(np.mean(tank_top[keep])),
        "tank_current_ma": 1e3 * float(np.mean(tank_current[keep])),
        "regulator_current_ma": 1e3 * float(np.mean(input_current[keep] - tank_current[keep])),
        "regulator_headroom_mv": 1e3 * float(np.min(headroom)),
    }


def tank_case(run_dir, case, vtune, regulated=False, stop_s=TANK_STOP_S, band=0):
    run_dir = Path(run_dir) / case
    run_dir.mkdir(parents=True, exist_ok=True)
    if case == "data":
        write_ripple_file(run_dir / "supply_ripple.txt", stop_s + 2e-9)
    params = {"vtune": f"{vtune:.6f}", "band": band, "tstop": f"{stop_s:.4e}", "tank_regulated": int(regulated),
              **CASES[case]}
    simulate.run_deck(TANK_DECK, run_dir, params=params, name=f"tank_{case}")
    names = ["time", "v(ckp)", "v(ckn)", "v(vdd)", "v(tank_top)", "vtank_in#branch", "vsupply_in#branch"]
    wave = measure.read_vectors(run_dir / "tank_ripple.txt", names, minimum_rows=1000)
    result = tank_timing(wave["time"], wave["v(ckp)"], wave["v(ckn)"], TANK_SETTLE_S)
    # ngspice reads a source's current from its plus node through the source, which is the current into
    # the tank here.
    result |= tank_supply(wave["time"], wave["v(vdd)"], wave["v(tank_top)"], wave["vtank_in#branch"],
                          wave["vsupply_in#branch"], TANK_SETTLE_S)
    return result


# REGULATOR

def regulator_case(run_dir):
    """Level, headroom, own current, supply rejection and load step of the tank's regulator on a resistive load."""
    figures, _ = simulate.run_deck(REGULATOR_DECK, run_dir, expect=REGULATOR_FIGURES, name="tank_supply")
    return {name: figures[name] for name in REGULATOR_FIGURES}


# LANE

def lane_case(run_dir, case, figures):
    """The lane step alone, on the trained codes, tap, vtune and model tables of a sign-off lane run at the same
    corner. The lane holds the tank's regulator, so the ripple reaches the tank through it."""
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # The study keeps the lane in one run, as it was when its results were recorded, so the ripple file
    # goes into the one segment's folder.
    if case == "data":
        stop = (lane.SETTLE_BITS + lane.COMPARED_BITS + lane.SPARE_BITS) * lane.BIT_TIME
        folder = lane.segment_folder(run_dir, 0)
        folder.mkdir(parents=True, exist_ok=True)
        write_ripple_file(folder / "supply_ripple.txt", stop + 2e-9)

    # The lane step takes no deck parameters of its own, so the ripple joins every deck that it runs.
    plain = simulate.run_deck

    def rippled(deck, folder, params=None, **options):
        return plain(deck, folder, params={**(params or {}), **CASES[case]}, **options)

    simulate.run_deck = rippled
    try:
        return lane.run(run_dir, dict(figures), segments=1)
    finally:
        simulate.run_deck = plain


def report(case, result, seconds):
    for name, value in result.items():
        print(f"{case}_{name} = {float(value):.6g}")
    print(f"{case}_cpu_seconds = {seconds:.1f}", flush=True)


# TABLE

LANE_ROWS = (
    ("far_eye_height_mv", "far-end eye height, mV", 60, None),
    ("far_eye_width_ui", "far-end eye width on the fitted clock, UI", 0.55, None),
    ("far_eye_width_tank_ui", "far-end eye width on the tank's crossings, UI", None, None),
    ("prbs_errors", "bit errors", None, 0),
    ("prbs_bits", "bits compared", 1000, None),
    ("tank_timing_error_ps", "tank timing error against the fitted clock, ps peak to peak", None, None),
    ("tank_timing_error_rms_ps", "tank timing error, ps rms", None, None),
    ("lane_bit_rate_gbps", "bit rate, Gb/s", None, None),
    ("energy_pj_per_bit", "energy, pJ/bit", None, 3.2),
)
TANK_ROWS = (
    ("supply_ripple_mv", "supply ripple seen at the tank, mV peak to peak"),
    ("tank_frequency_ghz", "tank frequency, GHz"),
    ("tank_timing_error_ps", "tank timing error against the fitted clock, ps peak to peak"),
    ("tank_timing_error_rms_ps", "tank timing error, ps rms"),
)


def figure(figures, name, where):
    if name not in figures:
        raise StudyError(f"no {name} in {where}")
    return figures[name]


def verdict(value, low, high):
    if low is None and high is None:
        return ""
    held = (low is None or value >= low) and (high is None or value <= high)
    return " PASS" if held else " FAIL"


def limit(low, high):
    return " and ".join(part for part in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}")
                        if part)


def write_table(out, tank_log, lane_logs, baseline_log, commit, baseline_commit):
    tank = read_figures(tank_log)
    baseline = read_figures(baseline_log)
    lanes = {case: read_figures(path) for case, path in lane_logs.items()}
    lines = [
        "<!-- Generated by studies/supply_ripple.py (make supply-ripple) from the runs' command.log files. -->",
        "",
        "# Supply ripple",
        "",
        "The tank runs free, so its frequency follows the supply, and the lane's data is launched on the tank's "
        "own edges. Every bench of the sign-off has an ideal supply. We put 20 mV peak to peak on vdd, the one "
        "supply of the lane and of the tank deck, in two forms:",
        "",
        "- a sine at 100 MHz;",
        f"- a square wave driven by PRBS{DATA_ORDER} bits (seed 0x{DATA_SEED:X}) at 1 Gb/s with 20 ps edges, "
        "uncorrelated with the lane's data.",
        "",
        "The tank deck carries the tank's lane loads at the vtune of the sign-off lane run, and its timing error "
        f"is taken against a fixed-rate clock fitted to its crossings from {TANK_SETTLE_S * 1e9:g} ns to "
        f"{TANK_STOP_S * 1e9:g} ns. The lane runs only its lane step, on the trained codes, tap code and vtune "
        "of the sign-off lane run at typical, and folds the far-end eye on a clock fitted to the tank's "
        "crossings over the compared bits, as the sign-off does. Every figure is from the schematic, at the "
        "typical corner (tt, 0.70 V, 25 C).",
        "",
        "## Runs",
        "",
        "| Run | Commit | Command | Corner | CPU seconds |",
        "|---|---|---|---|---|",
        f"| tank, three cases | {commit} | `signoff sim studies/supply_ripple.toml tank --corner tt` | tt "
        f"| {sum(figure(tank, f'{case}_cpu_seconds', tank_log) for case in CASES):.0f} |",
    ]
    for case, figures in lanes.items():
        lines.append(f"| lane, {case} | {commit} | `signoff sim studies/supply_ripple.toml lane_{case} --corner tt` "
                     f"| tt | {figure(figures, f'{case}_cpu_seconds', lane_logs[case]):.0f} |")
    lines.append(f"| lane, no ripple | {baseline_commit} | `signoff run signoff/codat.toml` (lane bench) | tt "
                 f"| {figure(baseline, 'cpu_seconds_lane', baseline_log):.0f} |")

    lines += ["", "## Tank", "", "| Figure | Name | No ripple | 100 MHz sine | 1 Gb/s PRBS square |",
              "|---|---|---|---|---|"]
    for name, text in TANK_ROWS:
        values = [f"{figure(tank, f'{case}_{name}', tank_log):.4g}" for case in CASES]
        lines.append(f"| {text} | {name} | " + " | ".join(values) + " |")

    lines += ["", "## Lane", "", "The limits are the specification's, which states the eye rows at the slow corner; "
              "they are shown here for scale.", "",
              "| Figure | Name | Limit | No ripple (sign-off) | " + " | ".join(
                  {"sine": "100 MHz sine", "data": "1 Gb/s PRBS square"}[case] for case in lanes) + " |",
              "|---|---|---|---|" + "---|" * len(lanes)]
    for name, text, low, high in LANE_ROWS:
        cells = [f"{figure(baseline, name, baseline_log):.4g}{verdict(baseline[name], low, high)}"]
        for case, figures in lanes.items():
            value = figure(figures, f"{case}_{name}", lane_logs[case])
            cells.append(f"{value:.4g}{verdict(value, low, high)}")
        lines.append(f"| {text} | {name} | {limit(low, high)} | " + " | ".join(cells) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("tank", "lane", "regulator", "table"))
    parser.add_argument("codes", help="command.log of a sign-off lane run at the typical corner")
    parser.add_argument("--case", choices=sorted(CASES), action="append")
    parser.add_argument("--regulated", action="store_true", help="the tank on its own regulator (tank)")
    parser.add_argument("--band", type=int, choices=(0, 1, 2, 3), default=0, help="the tank's band (tank)")
    parser.add_argument("--vtune", type=float, help="vtune in place of the sign-off run's")
    parser.add_argument("--stop-ns", type=float, default=TANK_STOP_S * 1e9,
                        help="end of the tank deck's run, for a frequency and swing check (tank)")
    parser.add_argument("--runs", help="out-folder prefix of the study's runs (table)")
    parser.add_argument("--commit", help="commit of the study's runs (table)")
    parser.add_argument("--baseline-commit", help="commit of the sign-off run (table)")
    parser.add_argument("--out", help="document to write (table)")
    options = parser.parse_args(argv)

    if options.bench == "table":
        if not all((options.runs, options.commit, options.baseline_commit, options.out)):
            raise StudyError("table needs --runs, --commit, --baseline-commit and --out")
        lane_logs = {case: Path(f"{options.runs}_lane_{case}") / "spec" / f"lane_{case}" / "tt" / "command.log"
                     for case in ("sine", "data")}
        tank_log = Path(f"{options.runs}_tank") / "spec" / "tank" / "tt" / "command.log"
        write_table(options.out, tank_log, lane_logs, options.codes, options.commit, options.baseline_commit)
        return 0

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/supply_ripple"))
    if options.bench == "regulator":
        start = child_cpu_seconds()
        report("regulator", regulator_case(run_dir / "regulator"), child_cpu_seconds() - start)
        return 0

    codes = read_codes(options.codes)
    cases = options.case or (["none", "sine", "data"] if options.bench == "tank" else ["sine", "data"])
    for case in cases:
        start = child_cpu_seconds()
        if options.bench == "tank":
            vtune = codes["chain_vtune_v"] if options.vtune is None else options.vtune
            result = tank_case(run_dir / "tank", case, vtune, options.regulated, options.stop_ns * 1e-9, options.band)
        else:
            figures = read_figures(options.codes) | codes | model_tables(options.codes)
            if options.vtune is not None:
                figures["chain_vtune_v"] = options.vtune
            result = lane_case(run_dir / f"lane_{case}", case, figures)
        report(case, result, child_cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"supply ripple: {error}", file=sys.stderr)
        sys.exit(1)
