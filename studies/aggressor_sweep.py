import argparse
import sys
import time
from pathlib import Path
from typing import NamedTuple

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "studies"))
import statistical  # noqa: E402
from bench_model import PAD_TABLE, RESPONSE_TABLE, STEP_TABLE  # noqa: E402
from wire_study import StudyError, read_figures  # noqa: E402

UI = statistical.UNIT_INTERVAL
LOG_FIGURES = ("tap_code", "stat_eye_even_odd_ps", "stat_eye_width_ui", "stat_eye_height_mv",
               "stat_eye_jitter_rms_ps", "stat_eye_noise_rms_mv")
CORNER_COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class CornerInputs(NamedTuple):
    folder: Path
    figures: dict           # the run's command.log
    victim: np.ndarray      # far-end pulse of the chosen tap code (V)
    steps: dict             # channel step responses of a1 and a2 (V)
    bit_start: float        # s, victim bit start on the model grid


# INPUTS

def read_corner(folder):
    """The chosen tap's far-end pulse, the aggressors' channel steps and the run's figures, for one corner."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    missing = [name for name in LOG_FIGURES if name not in figures]
    if missing:
        raise StudyError(f"{folder / 'command.log'} prints no {', '.join(missing)}")
    code = figures["tap_code"]
    if code != int(code):
        raise StudyError(f"{folder / 'command.log'}: tap_code {code} is not a whole code")

    # The sweep runs at the model's own jitter and noise, so a run made with others cannot be its reference.
    assumed = {"stat_eye_jitter_rms_ps": 1e12 * statistical.JITTER_RMS,
               "stat_eye_noise_rms_mv": 1e3 * statistical.NOISE_RMS}
    for name, value in assumed.items():
        if not np.isclose(figures[name], value):
            raise StudyError(f"{folder / 'command.log'}: {name} = {figures[name]:g}, the model assumes {value:g}")

    model = folder / "model"
    tap = f"tap{int(code)}"
    far = statistical.read_table(model / RESPONSE_TABLE, ["time_s", tap, "a1", "a2"])
    steps = statistical.read_table(model / STEP_TABLE, ["time_s", "a1", "a2"])
    pads = statistical.read_table(model / PAD_TABLE, ["time_s"])
    for name, table in ((RESPONSE_TABLE, far), (STEP_TABLE, steps)):
        if table["time_s"].size < 2 or not np.allclose(np.diff(table["time_s"]), statistical.TIME_STEP):
            raise StudyError(f"{model / name} is not on the model's {1e12 * statistical.TIME_STEP:g} ps grid")
    if far["time_s"].size != steps["time_s"].size:
        raise StudyError(f"{model}: the response and step tables differ in length")

    # The bench puts the victim's bit start at time 0 of the pad table, whose grid begins before it.
    bit_start = -float(pads["time_s"][0])
    steps = {name: steps[name] for name in ("a1", "a2")}

    # CROSSTALK AT PHASE 0 MUST BE THE RUN'S OWN
    rebuilt = statistical.crosstalk_pulses(steps, bit_start)
    for name, pulse in zip(("a1", "a2"), rebuilt):
        if not np.allclose(pulse, far[name], rtol=1e-9, atol=1e-12):
            raise StudyError(f"{model}: the channel steps and pad table do not give the run's {name} crosstalk")

    return CornerInputs(folder, figures, far[tap], steps, bit_start)


# SWEEP

def sweep_corner(inputs, count):
    started = time.process_time()
    sweep = statistical.aggressor_phase_sweep(inputs.victim, inputs.steps, inputs.bit_start,
                                              1e-12 * inputs.figures["stat_eye_even_odd_ps"], count)
    return sweep, time.process_time() - started


def aggressor_mismatch(inputs):
    """Largest difference between the two aggressors' step responses over the larger peak."""
    first, second = inputs.steps["a1"], inputs.steps["a2"]
    return float(np.max(np.abs(first - second)) / max(np.max(np.abs(first)), np.max(np.abs(second))))


# PLOT

def write_plot(path, results, commit):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner, (inputs, sweep, seconds) in results.items():
        phases = [point.phase_s / UI for point in sweep] + [1.0]
        widths = [point.width_ui for point in sweep] + [sweep[0].width_ui]
        heights = [1e3 * point.height_v for point in sweep] + [1e3 * sweep[0].height_v]
        worst = statistical.worst_phase(sweep)
        colour = CORNER_COLOURS.get(corner)
        left.plot(phases, widths, marker=".", color=colour, label=corner)
        right.plot(phases, heights, marker=".", color=colour, label=corner)
        left.plot(worst.phase_s / UI, worst.width_ui, marker="o", fillstyle="none", markersize=9, color=colour)
        right.plot(worst.phase_s / UI, 1e3 * worst.height_v, marker="o", fillstyle="none", markersize=9,
                   color=colour)
    left.set_ylabel("eye width (UI)")
    right.set_ylabel("eye height (mV)")
    for axis in (left, right):
        axis.set_xlabel("aggressor phase (UI)")
        axis.set_xlim(0, 1)
        axis.grid(alpha=0.3)
    right.legend(fontsize="small")
    figure.suptitle(f"Model estimate at 1e-12, {1e12 * statistical.JITTER_RMS:g} ps rms jitter and "
                    f"{1e3 * statistical.NOISE_RMS:g} mV rms noise\nblocks run of commit {commit}, "
                    "worst phase circled", fontsize="medium")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# DOCUMENT

def write_doc(path, png, results, runs, commit, count):
    jitter = f"{1e12 * statistical.JITTER_RMS:g} ps rms"
    noise = f"{1e3 * statistical.NOISE_RMS:g} mV rms"
    mismatch = max(aggressor_mismatch(inputs) for inputs, _, _ in results.values())
    symmetric = mismatch < 1e-6
    pairs = count * (count + 1) // 2 if symmetric else count * count
    corners = ", ".join(results)

    lines = [
        f"<!-- Generated by studies/aggressor_sweep.py (make aggressor-sweep) from the blocks run folder {runs}, "
        f"made at commit {commit}. -->",
        "",
        "# Aggressor phase sweep",
        "",
        "The model's two aggressors are the near-end driven pairs on either side of the victim, and the "
        "blocks bench starts their bits at the victim's bit start. We moved both aggressors' bits together "
        f"over one UI in {count} steps of {1e12 * UI / count:.3g} ps and took the model's statistical eye at "
        "each step, on the far-end pulse of the tap code that the run chose at each corner. The eye repeats "
        "every UI of aggressor phase, because a whole UI only renames the aggressors' symbols. Phase 0 is "
        "the bench's own case.",
        "",
        f"Every width and height below is a model estimate at an error rate of 1e-12, assuming {jitter} "
        f"Gaussian jitter, {noise} Gaussian noise at the far end and the run's even-odd difference as a "
        "dual-Dirac, with the equations of the Statistical eye model note (section Equations). The inputs "
        f"are the model files of the blocks run of commit {commit} at {corners}: the far-end pulses, the "
        "channel's step responses and the pad pulses. At phase 0 the crosstalk rebuilt from the step "
        "responses equals the run's own.",
        "",
        "The worst phase is the one of least width. Widths move in whole steps of the model's "
        f"{1e12 * statistical.TIME_STEP:g} ps phase grid ({statistical.TIME_STEP / UI:g} UI), so they often "
        "tie, and then the lower height decides, and after that the earlier phase. The least height over "
        "the sweep is listed beside it, because it need not fall at the worst phase.",
        "",
    ]
    if symmetric:
        lines.append(
            "Both aggressors move together. Their step responses in the run agree to within "
            f"{mismatch:.0e} of their peak, because the stripline is symmetric about the victim, so a sweep of "
            f"each aggressor's phase on its own would need {pairs} eyes a corner against {count}.")
    else:
        lines.append(
            "Both aggressors move together. Their step responses in the run differ by up to "
            f"{100 * mismatch:.2g} % of their peak, so a sweep of each aggressor's phase on its own needs "
            f"{pairs} eyes a corner against {count}.")
    lines += [
        "",
        "## Runs",
        "",
        "| Corner | Tap code | Even-odd (ps) | Bench width (UI) | Bench height (mV) | Sweep CPU seconds |",
        "|---|---|---|---|---|---|",
    ]
    for corner, (inputs, sweep, seconds) in results.items():
        figures = inputs.figures
        lines.append(f"| {corner} | {int(figures['tap_code'])} | {figures['stat_eye_even_odd_ps']:.2f} | "
                     f"{figures['stat_eye_width_ui']:.3f} | {figures['stat_eye_height_mv']:.1f} | {seconds:.0f} |")
    lines += [
        "",
        "The bench's width and height are those that the run printed, at phase 0. The CPU seconds are the "
        f"process time of one sweep of {count} eyes, run on one core.",
        "",
        "## Worst phase",
        "",
        f"Model estimate at 1e-12, {jitter} jitter, {noise} noise.",
        "",
        "| Corner | Worst phase (UI) | Width (UI) | Height (mV) | Width at phase 0 (UI) | Height at phase 0 (mV) "
        "| Least height (mV) | at phase (UI) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, (inputs, sweep, seconds) in results.items():
        worst = statistical.worst_phase(sweep)
        lowest = min(sweep, key=lambda point: (round(point.height_v, 9), point.phase_s))
        lines.append(f"| {corner} | {worst.phase_s / UI:.4f} | {worst.width_ui:.3f} | {1e3 * worst.height_v:.1f} | "
                     f"{sweep[0].width_ui:.3f} | {1e3 * sweep[0].height_v:.1f} | {1e3 * lowest.height_v:.1f} | "
                     f"{lowest.phase_s / UI:.4f} |")
    worst_points = [(sweep[0], statistical.worst_phase(sweep)) for _, sweep, _ in results.values()]
    width_change = max(abs(first.width_ui - worst.width_ui) for first, worst in worst_points)
    height_change = max(abs(first.height_v - worst.height_v) for first, worst in worst_points)
    lines += [
        "",
        f"At every corner the worst phase lies within {width_change:.3f} UI of width and "
        f"{1e3 * height_change:.1f} mV of height of phase 0." if width_change > 1e-9 else
        "At every corner the worst phase has the width of phase 0, and its height differs from phase 0 by "
        f"at most {1e3 * height_change:.1f} mV.",
        "",
        f"![Eye width and height against aggressor phase, model estimate, blocks run of commit {commit}]"
        f"({Path(png).name})",
        "",
        f"The plot shows the same sweep (model estimate at 1e-12, {jitter} jitter, {noise} noise, blocks run "
        f"of commit {commit}), with the worst phase of each corner circled.",
        "",
    ]
    for corner, (inputs, sweep, seconds) in results.items():
        lines += [
            f"## Corner {corner}",
            "",
            f"Model estimate at 1e-12, {jitter} jitter, {noise} noise, even-odd "
            f"{inputs.figures['stat_eye_even_odd_ps']:.2f} ps, tap code {int(inputs.figures['tap_code'])}.",
            "",
            "| Phase (UI) | Phase (ps) | Width (UI) | Height (mV) |",
            "|---|---|---|---|",
        ]
        for point in sweep:
            lines.append(f"| {point.phase_s / UI:.4f} | {1e12 * point.phase_s:.2f} | {point.width_ui:.3f} | "
                         f"{1e3 * point.height_v:.1f} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye against the aggressors' phase, from the model "
                                                 "files of a blocks run at each corner.")
    parser.add_argument("runs", help="blocks run folder, one folder a corner")
    parser.add_argument("--corners", default="tt ss ff")
    parser.add_argument("--commit", required=True, help="commit of the run that made the model files")
    parser.add_argument("--steps", type=int, default=statistical.SWEEP_STEPS, help="phases over one UI")
    parser.add_argument("--out", required=True)
    parser.add_argument("--png", required=True)
    options = parser.parse_args(argv)
    if not options.commit.strip():
        raise StudyError("the run's commit is empty")
    corners = options.corners.split()
    if not corners:
        raise StudyError("no corners")

    # Every corner's inputs are read before any sweep, so that a bad file fails at once.
    inputs = {corner: read_corner(Path(options.runs) / corner) for corner in corners}
    results = {}
    for corner in corners:
        sweep, seconds = sweep_corner(inputs[corner], options.steps)
        results[corner] = (inputs[corner], sweep, seconds)
        worst = statistical.worst_phase(sweep)
        print(f"{corner}: worst phase {worst.phase_s / UI:.4f} UI, {worst.width_ui:.3f} UI, "
              f"{1e3 * worst.height_v:.1f} mV, {seconds:.1f} CPU seconds")

    write_plot(options.png, results, options.commit)
    write_doc(options.out, options.png, results, options.runs, options.commit, options.steps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
