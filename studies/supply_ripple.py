import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "studies"))
import aggressors  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import tuning  # noqa: E402
from bench_supply import supply_levels, tank_timing  # noqa: E402
from lane_step import model_tables  # noqa: E402
from wire_study import StudyError, read_figures  # noqa: E402

TANK_DECK = "studies/tank_ripple.cir"
REGULATOR_DECK = "studies/tank_supply.cir"
REGULATOR_FIGURES = (
    "regulated_v", "headroom_mv", "regulator_current_ma", "rejection_10mhz_db", "rejection_30mhz_db",
    "rejection_100mhz_db", "rejection_300mhz_db", "rejection_1ghz_db", "step_dip_mv", "step_overshoot_mv",
)
# Below this the regulator's op sits in the zero-current state of its reference core.
LEAST_REGULATED_V = 0.4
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
RUN_CODES = ("chain_band", "chain_vtune_v", "trained_code_a", "trained_code_b", "register_tap_code")


class CaseFailed(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def farm_build():
    """1 for the faster ngspice build that FARM_NGSPICE=1 selects, 0 for the stock build, which runs
    when FARM_NGSPICE is 0 or unset."""
    text = os.environ.get("FARM_NGSPICE", "0")
    if text not in ("0", "1"):
        raise StudyError(f"FARM_NGSPICE={text!r} names no ngspice build, give 0 or 1")
    return int(text)


# Folders whose files the study's decks and benches read, besides the study's own
PRODUCT_FOLDERS = ("spice", "benches", "channel", "model", "rtl", "tb", "flow")


def checkout():
    """Commit of the checkout at ROOT, and any uncommitted change to the product's files in it."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *PRODUCT_FOLDERS).splitlines()]
    return f"{commit} with uncommitted changes to {', '.join(changed)}" if changed else commit


def run_codes(path):
    """Band, vtune, trained codes and tap code of a sign-off lane run, from its command.log."""
    figures = read_figures(path)
    missing = [name for name in RUN_CODES if name not in figures]
    if missing:
        raise StudyError(f"no {', '.join(missing)} in {path}")
    if figures["chain_band"] not in tuning.BANDS:
        raise StudyError(f"chain_band {figures['chain_band']:g} in {path} is not a band of the tank")
    return {name: figures[name] for name in RUN_CODES}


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

def tank_supply(time, supply, tank_top, bias, tank_current, input_current, settle_s):
    """Levels and ripple of vdd, of the regulated tank supply and of the bias output vbn after settle_s,
    the least headroom from vdd to the tank supply, and the mean currents of the tank and of the
    regulator itself. Currents flow into the tank and into the regulator's input."""
    figures = supply_levels(time, supply, tank_top, settle_s)
    keep = np.asarray(time) >= settle_s
    bias, tank_current, input_current = (np.asarray(wave, dtype=float)[keep]
                                         for wave in (bias, tank_current, input_current))
    return figures | {
        "vbn_v": float(np.mean(bias)),
        "vbn_ripple_mv": 1e3 * float(np.ptp(bias)),
        "tank_current_ma": 1e3 * float(np.mean(tank_current)),
        "regulator_current_ma": 1e3 * float(np.mean(input_current - tank_current)),
    }


def tank_case(run_dir, case, vtune, band, stop_s=TANK_STOP_S):
    """The tank on its regulator with its lane loads at vtune and band, under one ripple case."""
    run_dir = Path(run_dir) / case
    run_dir.mkdir(parents=True, exist_ok=True)
    if case == "data":
        write_ripple_file(run_dir / "supply_ripple.txt", stop_s + 2e-9)
    params = {"vtune": f"{vtune:.6f}", "band": int(band), "tstop": f"{stop_s:.4e}", **CASES[case]}
    simulate.run_deck(TANK_DECK, run_dir, params=params, name=f"tank_{case}")
    names = ["time", "v(ckp)", "v(ckn)", "v(vdd)", "v(tank_top)", "v(vbn)", "vtank_in#branch", "vsupply_in#branch"]
    wave = measure.read_vectors(run_dir / "tank_ripple.txt", names, minimum_rows=1000)
    result = tank_timing(wave["time"], wave["v(ckp)"], wave["v(ckn)"], TANK_SETTLE_S)
    # ngspice reads a source's current from its plus node through the source, which is the current into
    # the tank and into the regulator here.
    result |= tank_supply(wave["time"], wave["v(vdd)"], wave["v(tank_top)"], wave["v(vbn)"], wave["vtank_in#branch"],
                          wave["vsupply_in#branch"], TANK_SETTLE_S)
    return result


def tank_cases(run_dir, cases, vtune, band):
    """Every case side by side, as {case: figures or the exception that stopped it}."""
    def attempt(case):
        try:
            return tank_case(run_dir, case, vtune, band)
        except Exception as error:
            return error

    return dict(zip(cases, simulate.side_by_side([lambda case=case: attempt(case) for case in cases])))


# REGULATOR

def regulator_case(run_dir):
    """Level, headroom, own current, supply rejection and load step of the tank's regulator on a resistive load."""
    figures, _ = simulate.run_deck(REGULATOR_DECK, run_dir, expect=REGULATOR_FIGURES, name="tank_supply")
    result = {name: figures[name] for name in REGULATOR_FIGURES}
    if result["regulated_v"] < LEAST_REGULATED_V:
        raise CaseFailed(f"the regulator's op sits at {result['regulated_v']:.3f} V, its reference core is off")
    return result


# LANE

def lane_case(run_dir, case, figures):
    """The lane step alone, on the band, trained codes, tap, vtune and model tables of a sign-off lane run at the
    same corner. The lane holds the tank's regulator, so the ripple reaches the tank through it."""
    import lane

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # The study keeps the lane in one run, as it was when its results were first recorded, so the
    # ripple file goes into the one segment's folder.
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
        result = lane.run(run_dir, dict(figures), segments=1)
    finally:
        simulate.run_deck = plain
    check_ripple_params(lane.segment_folder(run_dir, 0) / "lane.cir", case)
    return result


def check_ripple_params(deck, case):
    """Raises unless the deck that ran carries the case's ripple parameters, or no ripple for the case none."""
    deck = Path(deck)
    if not deck.is_file():
        raise CaseFailed(f"no deck {deck} of the lane run")
    lines = {line.strip() for line in deck.read_text().splitlines()}
    expected = CASES[case] or {"ripple_vpp": 0}
    missing = [f".param {name}={value}" for name, value in expected.items()
               if f".param {name}={value}" not in lines]
    if missing:
        raise CaseFailed(f"{deck} ran without {', '.join(missing)}")


def report(case, result):
    for name, value in result.items():
        print(f"{case}_{name} = {float(value):.6g}", flush=True)


def report_failure(case, error):
    """One line that the table reads as the case's failure."""
    text = str(error).strip().splitlines()
    print(f"{case} failed: {type(error).__name__}: {text[0] if text else 'no message'}", flush=True)


# TABLE

LANE_ROWS = (
    ("far_eye_height_mv", "far-end eye height, mV", ".4g", 60, None),
    ("far_eye_width_ui", "far-end eye width on the fitted clock, UI", ".4g", 0.55, None),
    ("far_eye_width_tank_ui", "far-end eye width on the tank's crossings, UI", ".4g", None, None),
    ("prbs_errors", "bit errors", ".0f", None, 0),
    ("prbs_bits", "bits compared", ".0f", 1000, None),
    ("tank_timing_error_ps", "tank timing error against the fitted clock, ps peak to peak", ".4g", None, None),
    ("tank_timing_error_rms_ps", "tank timing error, ps rms", ".4g", None, None),
    ("lane_bit_rate_gbps", "bit rate, Gb/s", ".5g", None, None),
    ("lane_settled_bits", "lane settled, bits", ".0f", None, None),
    ("energy_pj_per_bit", "energy, pJ/bit", ".4g", None, 3.2),
)
TANK_ROWS = (
    ("supply_ripple_mv", "ripple on vdd, mV peak to peak", ".3g"),
    ("tank_supply_v", "regulated tank supply, V", ".4f"),
    ("tank_supply_ripple_mv", "ripple on the tank supply, mV peak to peak", ".3g"),
    ("vbn_ripple_mv", "ripple on the bias output vbn, mV peak to peak", ".3g"),
    ("regulator_headroom_mv", "least headroom from vdd to the tank supply, mV", ".3g"),
    ("tank_current_ma", "tank current, mA", ".3g"),
    ("regulator_current_ma", "regulator's own current, mA", ".3g"),
    ("tank_frequency_ghz", "tank frequency, GHz", ".4f"),
    ("tank_peak_v", "tank differential peak, V", ".3f"),
    ("tank_timing_error_ps", "tank timing error against the fitted clock, ps peak to peak", ".3g"),
    ("tank_timing_error_rms_ps", "tank timing error, ps rms", ".3g"),
)
REGULATOR_ROWS = (
    ("regulated_v", "regulated level, V", ".4f"),
    ("headroom_mv", "headroom from vdd, mV", ".3g"),
    ("regulator_current_ma", "own current, mA", ".3g"),
    ("rejection_10mhz_db", "vdd to output at 10 MHz, dB", ".3g"),
    ("rejection_30mhz_db", "vdd to output at 30 MHz, dB", ".3g"),
    ("rejection_100mhz_db", "vdd to output at 100 MHz, dB", ".3g"),
    ("rejection_300mhz_db", "vdd to output at 300 MHz, dB", ".3g"),
    ("rejection_1ghz_db", "vdd to output at 1 GHz, dB", ".3g"),
    ("step_dip_mv", "dip on a 1 mA load step, mV", ".3g"),
    ("step_overshoot_mv", "overshoot when the step ends, mV", ".3g"),
)
CASE_TITLES = {"none": "No ripple", "sine": "100 MHz sine", "data": "1 Gb/s PRBS square"}
CASE_PHRASES = {"none": "without ripple", "sine": "with the sine", "data": "with the PRBS square"}
LANE_RUNS = {"none": "lane, no ripple", "sine": "lane, 100 MHz sine", "data": "lane, 1 Gb/s PRBS square"}
LANE_CASES = ("none", "sine", "data")
FAILED_CASE = re.compile(r"^(\w+) failed: (.+)$")
COMMIT_LINE = re.compile(r"^commit: (\S.*)$")
STOPPED = re.compile(r"^(?:supply ripple: (.+)|((?:\w+\.)*\w*(?:Error|Exception|Interrupt)\b.*))$")
BUILDS = {0: "stock", 1: "faster"}
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}


class Run(NamedTuple):
    name: str               # as the table names it
    bench: str              # bench of studies/supply_ripple.toml
    log: Path
    commit: str             # of the checkout it ran in, as the run printed it
    figures: dict
    outcomes: dict          # case: None when its figures are there, else the failure


def figure(figures, name, where):
    if name not in figures:
        raise StudyError(f"no {name} in {where}")
    return figures[name]


def read_run(name, bench, log, cases, rows):
    """A run's figures and, for each case, None or the failure that its command.log records.

    A case has run when the log holds CASE_ROW for every row. A case with neither its figures nor
    a failure line, in a log that records no error either, is a garbled log and raises."""
    log = Path(log)
    figures = read_figures(log)
    failed, stopped, commits = {}, None, []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        match = COMMIT_LINE.match(line)
        if match:
            commits.append(match.group(1))
            continue
        match = FAILED_CASE.match(line)
        if match:
            failed[match.group(1)] = match.group(2)
            continue
        match = STOPPED.match(line)
        if match:
            stopped = match.group(1) or match.group(2)
    outcomes = {}
    for case in cases:
        if all(f"{case}_{row}" in figures for row in rows):
            outcomes[case] = None
        elif case in failed:
            outcomes[case] = failed[case]
        elif stopped is not None:
            outcomes[case] = stopped
        else:
            raise StudyError(f"{log} holds neither the figures of {case} nor a failure")
    if len(commits) != 1:
        raise StudyError(f"{log} names {len(commits)} commits, one is expected")
    return Run(name, bench, log, commits[0], figures, outcomes)


def farm_figure(figures, log):
    value = figure(figures, "ngspice_farm_build", log)
    if value not in BUILDS:
        raise StudyError(f"{log}: ngspice_farm_build = {value:g} names no build")
    return int(value)


def build_text(farm):
    return f"{BUILDS[farm]} (FARM_NGSPICE={farm})"


def cpu_text(figures, name):
    return f"{figures[name]:.0f}" if name in figures else "not printed"


def outcome_text(run):
    failures = [f"{case} failed: {text}" for case, text in run.outcomes.items() if text is not None]
    return "; ".join(failures).replace("|", "/") if failures else "ran"


def check_codes(run, prefix, names, codes):
    """Raises unless a run with a case that ran printed the band, vtune and codes of the codes file."""
    if all(outcome is not None for outcome in run.outcomes.values()):
        return
    for printed, code in names:
        name = f"{prefix}{printed}"
        if abs(figure(run.figures, name, run.log) - codes[code]) > 1e-6:
            raise StudyError(f"{run.log}: {name} = {run.figures[name]:g}, but {code} = {codes[code]:g}")


def cell(run, case, name, fmt, low=None, high=None):
    if run.outcomes[case] is not None:
        return "failed"
    value = figure(run.figures, name, run.log)
    return f"{value:{fmt}}{verdict(value, low, high)}"


def verdict(value, low, high):
    if low is None and high is None:
        return ""
    held = (low is None or value >= low) and (high is None or value <= high)
    return " PASS" if held else " FAIL"


def limit(low, high):
    return " and ".join(part for part in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}")
                        if part)


def summary(tank, regulator, lanes):
    """Paragraphs of the main figures, or a sentence that none is given where a case failed."""
    if any(outcome is not None for run in (tank, regulator, *lanes.values()) for outcome in run.outcomes.values()):
        return ["A run or case failed, as the runs table says, so no summary is drawn here."]

    def tank_figure(case, name):
        return tank.figures[f"{case}_{name}"]

    def lane_figure(case, name):
        return lanes[case].figures[f"{case}_{name}"]

    widths = {lane_figure(case, "far_eye_width_ui") for case in lanes}
    width = (f"is {widths.pop():.4g} UI in every case" if len(widths) == 1 else
             "is " + ", ".join(f"{lane_figure(case, 'far_eye_width_ui'):.4g} UI {CASE_PHRASES[case]}"
                               for case in lanes))
    errors = sum(lane_figure(case, "prbs_errors") for case in lanes)
    return [
        f"With 20 mV peak to peak on vdd the regulated tank wanders {tank_figure('sine', 'tank_timing_error_ps'):.3g} ps "
        f"(sine) and {tank_figure('data', 'tank_timing_error_ps'):.3g} ps (PRBS square) peak to peak against the "
        f"fitted clock, and {tank_figure('none', 'tank_timing_error_ps'):.3g} ps without ripple. The regulator alone "
        f"passes {regulator.figures['regulator_rejection_100mhz_db']:.3g} dB of vdd to its output at 100 MHz. The "
        f"tank supply carries {tank_figure('sine', 'tank_supply_ripple_mv'):.3g} and "
        f"{tank_figure('data', 'tank_supply_ripple_mv'):.3g} mV peak to peak, against "
        f"{tank_figure('none', 'tank_supply_ripple_mv'):.3g} mV of the tank's own with a quiet vdd. The bias "
        f"output vbn, which is not regulated, carries {tank_figure('sine', 'vbn_ripple_mv'):.3g} and "
        f"{tank_figure('data', 'vbn_ripple_mv'):.3g} mV peak to peak, against "
        f"{tank_figure('none', 'vbn_ripple_mv'):.3g} mV with a quiet vdd.",
        "",
        f"In the lane the far-end eye width on the fitted clock {width}, where the fold's step is 1/128 UI. The "
        f"eye height is {lane_figure('none', 'far_eye_height_mv'):.4g} mV without ripple and "
        f"{lane_figure('sine', 'far_eye_height_mv'):.4g} and {lane_figure('data', 'far_eye_height_mv'):.4g} mV "
        f"with it, and the lane's tank wanders {lane_figure('none', 'tank_timing_error_ps'):.3g}, "
        f"{lane_figure('sine', 'tank_timing_error_ps'):.3g} and {lane_figure('data', 'tank_timing_error_ps'):.3g} ps "
        f"peak to peak over the compared bits. The three runs made {errors:.0f} bit errors in "
        f"{sum(lane_figure(case, 'prbs_bits') for case in lanes):.0f} bits compared.",
    ]


def write_table(out, runs, codes_log, baseline):
    """doc/supply_ripple.md from the study's runs ({"tank", "regulator", "none", "sine", "data"}: Run) and the
    sign-off lane run that gave the codes (baseline: commit, command and build of that run)."""
    import lane

    codes = run_codes(codes_log)
    reference = read_figures(codes_log)
    tank, regulator = runs["tank"], runs["regulator"]
    lanes = {case: runs[case] for case in LANE_CASES}
    check_codes(tank, "tank_", (("band", "chain_band"), ("vtune_v", "chain_vtune_v")), codes)
    for case, run in lanes.items():
        check_codes(run, f"{case}_lane_", (("band", "chain_band"), ("vtune_v", "chain_vtune_v"),
                                           ("code_a", "trained_code_a"), ("code_b", "trained_code_b"),
                                           ("tap_code", "register_tap_code")), codes)
    farms = {farm_figure(run.figures, run.log) for run in runs.values()}
    if len(farms) == 1:
        builds = f"every run used the {BUILDS[farms.pop()]} ngspice build, as the runs table says"
    else:
        builds = "the runs used the ngspice builds that the runs table names"
    band, vtune = int(codes["chain_band"]), codes["chain_vtune_v"]

    lines = [
        "<!-- Generated by studies/supply_ripple.py (make supply-ripple) from the runs' command.log files. -->",
        "",
        "# Supply ripple",
        "",
        "The tank runs free, so its frequency follows its supply, and the lane's data is launched on the tank's "
        "own edges. The tank runs from its own regulator with the constant-gm bias reference, as in the lane, "
        "and every bench of the sign-off has an ideal vdd. We put 20 mV peak to peak on vdd, which feeds the "
        "regulator, the bias reference and every other block, in two forms.",
        "",
        "- A sine at 100 MHz.",
        f"- A square wave driven by PRBS{DATA_ORDER} bits (seed 0x{DATA_SEED:X}) at 1 Gb/s with 20 ps edges, "
        "uncorrelated with the lane's data.",
        "",
        f"Every run takes the band, vtune, trained codes and tap code of the sign-off lane run at typical named "
        f"below. Its tuning step chose band {band} by the power-up rule, the band that holds 8.0 GHz farthest "
        f"from its ends, and tuned vtune to {vtune:.6f} V in it. The tank deck carries the tank's lane loads on "
        "its regulator, and its timing error is taken against a fixed-rate clock fitted to its crossings from "
        f"{TANK_SETTLE_S * 1e9:g} ns to {TANK_STOP_S * 1e9:g} ns. The lane runs only its lane step, in one run "
        f"of {lane.SETTLE_BITS + lane.COMPARED_BITS + lane.SPARE_BITS} bits that compares at least "
        f"{lane.COMPARED_BITS}, where the sign-off lane compares as many in {COUNTS[lane.SEGMENTS]} runs from reset. "
        "It folds the far-end eye on a clock fitted to the tank's crossings over the compared bits, as the "
        "sign-off does. The regulator is also run alone on a resistor that draws the tank's current. Every "
        f"figure is from the schematic at the typical corner (tt, 0.70 V, 25 C), and {builds}.",
        "",
        "Each run names the commit of the checkout that it ran in. The study's own decks, script and "
        "configuration ran as they stand in the commit that holds this document.",
        "",
        "The study's earlier runs were on the single-band tank on vdd, and in part on a regulator of the study's "
        "own. They no longer describe the product, so their figures are not shown here.",
        "",
        "## Summary",
        "",
        *summary(tank, regulator, lanes),
        "",
        "## Runs",
        "",
        "| Run | Commit | Command | Corner | ngspice | CPU seconds | Outcome |",
        "|---|---|---|---|---|---|---|",
    ]
    for run, cpu in ((tank, "tank_cpu_seconds"), (regulator, "regulator_cpu_seconds"),
                     *((run, f"{case}_cpu_seconds") for case, run in lanes.items())):
        command = (f"signoff sim studies/supply_ripple.toml {run.bench} --corner tt --out {run.log.parents[3]} "
                   f"-D codes={codes_log}")
        lines.append(f"| {run.name} | {run.commit} | `{command}` | tt "
                     f"| {build_text(farm_figure(run.figures, run.log))} | {cpu_text(run.figures, cpu)} | {outcome_text(run)} |")
    lines.append(f"| lane, no ripple (sign-off lane run) | {baseline['commit']} | `{baseline['command']}` | tt "
                 f"| {baseline['build']} | {cpu_text(reference, 'cpu_seconds_lane')} (lane step) | ran |")

    lines += ["", "## Tank", "", "| Figure | Name | " + " | ".join(CASE_TITLES[case] for case in CASES) + " |",
              "|---|---|" + "---|" * len(CASES)]
    for name, text, fmt in TANK_ROWS:
        lines.append(f"| {text} | {name} | " + " | ".join(cell(tank, case, f"{case}_{name}", fmt) for case in CASES)
                     + " |")

    lines += ["", "## Regulator alone", "", "| Figure | Name | Value |", "|---|---|---|"]
    for name, text, fmt in REGULATOR_ROWS:
        lines.append(f"| {text} | {name} | {cell(regulator, 'regulator', f'regulator_{name}', fmt)} |")

    lines += ["", "## Lane", "",
              "The limits are the specification's, which states the eye rows at the slow corner. They are shown "
              "here for scale. The first column is the sign-off lane run, which compares its bits in "
              f"{COUNTS[lane.SEGMENTS]} runs from reset. The study's own lane without ripple runs as the rippled "
              "ones do, in one run, so the last three columns compare like for like. The lane deck saves no bias "
              "node, so the lane prints no ripple of vbn, and the tank deck's vbn row stands for it.", "",
              "| Figure | Name | Limit | No ripple, sign-off | " + " | ".join(CASE_TITLES[case] for case in lanes)
              + " |", "|---|---|---|---|" + "---|" * len(lanes)]
    for name, text, fmt, low, high in LANE_ROWS:
        value = figure(reference, name, codes_log)
        cells = [f"{value:{fmt}}{verdict(value, low, high)}"]
        cells += [cell(run, case, f"{case}_{name}", fmt, low, high) for case, run in lanes.items()]
        lines.append(f"| {text} | {name} | {limit(low, high)} | " + " | ".join(cells) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


def table_runs(prefix):
    """Every run of the study under the out-folder prefix, read from its command.log."""
    def log(bench):
        return Path(f"{prefix}_{bench}") / "spec" / bench / "tt" / "command.log"

    runs = {"tank": read_run("tank, three cases", "tank", log("tank"), list(CASES), [row[0] for row in TANK_ROWS]),
            "regulator": read_run("regulator alone", "regulator", log("regulator"), ["regulator"],
                                  [row[0] for row in REGULATOR_ROWS])}
    for case in LANE_CASES:
        runs[case] = read_run(LANE_RUNS[case], f"lane_{case}", log(f"lane_{case}"), [case],
                              [row[0] for row in LANE_ROWS])
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("tank", "lane", "regulator", "table"))
    parser.add_argument("codes", help="command.log of a sign-off lane run at the typical corner")
    parser.add_argument("--case", choices=sorted(CASES), action="append")
    parser.add_argument("--runs", help="out-folder prefix of the study's runs (table)")
    parser.add_argument("--baseline-commit", help="commit of the sign-off lane run (table)")
    parser.add_argument("--baseline-command", help="command of the sign-off lane run (table)")
    parser.add_argument("--baseline-farm-ngspice", choices=("0", "1"),
                        help="FARM_NGSPICE of the sign-off lane run, 1 for the faster ngspice build (table)")
    parser.add_argument("--out", help="document to write (table)")
    options = parser.parse_args(argv)

    if options.bench == "table":
        given = (options.runs, options.baseline_commit, options.baseline_command,
                 options.baseline_farm_ngspice, options.out)
        if not all(value and value.strip() for value in given):
            raise StudyError("table needs --runs, --baseline-commit, --baseline-command, "
                             "--baseline-farm-ngspice and --out")
        baseline = {"commit": options.baseline_commit, "command": options.baseline_command,
                    "build": build_text(int(options.baseline_farm_ngspice))}
        write_table(options.out, table_runs(options.runs), options.codes, baseline)
        return 0

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/supply_ripple"))
    print(f"commit: {checkout()}\nngspice_farm_build = {farm_build()}", flush=True)
    start = child_cpu_seconds()
    failed = []
    if options.bench == "regulator":
        try:
            report("regulator", regulator_case(run_dir / "regulator"))
        except Exception as error:
            report_failure("regulator", error)
            failed.append("regulator")
        print(f"regulator_cpu_seconds = {child_cpu_seconds() - start:.1f}", flush=True)
        return 1 if failed else 0

    codes = run_codes(options.codes)
    if options.bench == "tank":
        cases = options.case or list(CASES)
        print(f"tank_band = {codes['chain_band']:g}\ntank_vtune_v = {codes['chain_vtune_v']:.6f}", flush=True)
        for case, result in tank_cases(run_dir / "tank", cases, codes["chain_vtune_v"], codes["chain_band"]).items():
            if isinstance(result, Exception):
                report_failure(case, result)
                failed.append(case)
            else:
                report(case, result)
        print(f"tank_cpu_seconds = {child_cpu_seconds() - start:.1f}", flush=True)
        return 1 if failed else 0

    figures = read_figures(options.codes) | codes | model_tables(options.codes)
    for case in options.case or list(LANE_CASES):
        start = child_cpu_seconds()
        try:
            report(case, lane_case(run_dir / f"lane_{case}", case, figures))
        except Exception as error:
            report_failure(case, error)
            failed.append(case)
        print(f"{case}_cpu_seconds = {child_cpu_seconds() - start:.1f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"supply ripple: {error}", file=sys.stderr)
        sys.exit(1)
