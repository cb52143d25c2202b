"""Statistical eye at the corner from the driver's pad pulses and the channel ladder, and the tap it picks."""

import sys
from pathlib import Path

import numpy as np

import bench_driver
import simulate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "model"))
import build  # noqa: E402
import statistical  # noqa: E402

PAD_TABLE = "pad_pulses.txt"
STEP_TABLE = "channel_steps.txt"
RESPONSE_TABLE = "far_responses.txt"
STEP_DURATION = 3e-9
STEP_EDGE = 1e-12
STEP_DELAY = 20e-12
DRIVES = {"victim": "v", "a1": "a1", "a2": "a2"}
TAP_CODES = range(16)
FIRST_TAP_CODES = (0, 5, 10, 15)
INPUT_FIGURES = bench_driver.TIMING_FIGURES + ("even_odd_ps",) + bench_driver.LEVEL_FIGURES

# Driver back termination and the pulse bench's pad load, a leg, before rscale and cscale
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
PAD_FARADS = 150e-15
AGGRESSOR_SOURCE_OHMS = 50.0


def channel_steps(run_dir, cscale, rscale):
    """Far-end victim response to a 1 V open-circuit step on each pair, from the ladder in ngspice.

    The victim is driven through the driver's back termination and each aggressor through its
    bench source's 50 ohm. The three runs go side by side, each in a folder of its own."""
    def step(name, drive):
        source_ohms = SOURCE_OHMS * rscale if name == "victim" else AGGRESSOR_SOURCE_OHMS
        time, far = build.ladder_pulse(Path(run_dir) / f"step_{name}", drive=drive, cscale=cscale,
                                       bit_time=2 * STEP_DURATION, edge_time=STEP_EDGE, delay=STEP_DELAY,
                                       time_step=statistical.TIME_STEP, duration=STEP_DURATION,
                                       source_ohms=source_ohms)
        return statistical.aligned_step(time, far, STEP_DELAY, STEP_EDGE)

    found = simulate.side_by_side([lambda name=name, drive=drive: step(name, drive) for name, drive in DRIVES.items()])
    return dict(zip(DRIVES, found))


def write_steps(path, steps):
    size = min(values.size for values in steps.values())
    columns = [np.arange(size) * statistical.TIME_STEP] + [steps[name][:size] for name in DRIVES]
    statistical.write_table(path, columns, ["time_s"] + list(DRIVES))


def read_steps(path):
    table = statistical.read_table(path, ["time_s"] + list(DRIVES))
    return {name: table[name] for name in DRIVES}


def write_responses(path, responses):
    codes = sorted(responses.far_pulses)
    size = responses.steps["victim"].size
    columns = [np.arange(size) * statistical.TIME_STEP]
    columns += [responses.far_pulses[code] for code in codes] + responses.crosstalk
    statistical.write_table(path, columns, ["time_s"] + [f"tap{code}" for code in codes] + ["a1", "a2"])


def corner_loads():
    """Back termination, pulse deck load and pad capacitance a leg at the corner."""
    rscale = simulate.corner_param("rscale")
    cscale = simulate.corner_param("cscale")
    return SOURCE_OHMS * rscale, LOAD_OHMS * rscale, PAD_FARADS * cscale


def responses_at_corner(run_dir, pad_table, step_table, unit_interval):
    time, pad_pulses = bench_driver.read_pulse_responses(pad_table)
    return statistical.far_responses(time, pad_pulses, read_steps(step_table), *corner_loads(), bit_start=0.0,
                                     unit_interval=unit_interval)


def run(run_dir, figures):
    """Pad pulses at the tap codes that the search needs, channel steps, their statistical eyes and the chosen tap.

    figures are those of the driver's timing step and the retimer levels step at the same corner."""
    inputs = bench_driver.required(figures, INPUT_FIGURES)
    even_odd_s = 1e-12 * inputs["even_odd_ps"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = bench_driver.pulse_deck(run_dir, figures)
    unit_interval = deck.period / 2
    steps = channel_steps(run_dir, simulate.corner_param("cscale"), simulate.corner_param("rscale"))
    write_steps(run_dir / STEP_TABLE, steps)
    steps = read_steps(run_dir / STEP_TABLE)
    loads = corner_loads()
    grid = bench_driver.pulse_grid(deck.period)
    crosstalk = statistical.crosstalk_pulses(steps, -grid[0], unit_interval=unit_interval)

    # TAP SEARCH
    pads, skews = {}, []

    def simulate_codes(codes):
        found_grid, found, skew = bench_driver.pulse_responses(run_dir, deck, codes)
        if not np.array_equal(found_grid, grid):
            raise ValueError("a pad pulse came back on a grid of its own")
        pads.update(found)
        skews.append(skew)
        return {code: statistical.far_pulse(grid, found[code], steps, *loads)[1] for code in codes}

    def eye(pulse):
        return statistical.statistical_eye(pulse, crosstalk, even_odd_s, unit_interval=unit_interval)

    search = statistical.search_tap(simulate_codes, eye, TAP_CODES, FIRST_TAP_CODES)
    bench_driver.write_pulse_table(run_dir / PAD_TABLE, grid, pads)
    responses = responses_at_corner(run_dir, run_dir / PAD_TABLE, run_dir / STEP_TABLE, unit_interval)
    write_responses(run_dir / RESPONSE_TABLE, responses)
    figures["model_responses"] = str(run_dir / RESPONSE_TABLE)
    figures["model_steps"] = str(run_dir / STEP_TABLE)
    print(f"tap codes simulated: {' '.join(str(code) for code in sorted(search.pulses))}, "
          f"estimated best {search.estimate}", file=sys.stderr)
    result = eye_figures(responses, even_odd_s, search.code, search.eyes)
    result["model_bit_start_s"] = responses.bit_start
    result["model_unit_interval_ps"] = 1e12 * unit_interval
    result["model_tap_estimate"] = search.estimate
    result["model_tap_codes_simulated"] = len(search.pulses)
    result["model_data_skew_ps"] = max(skews, key=abs)
    return result


def eye_figures(responses, even_odd_s, tap_code, eyes):
    """Figures of the chosen code's eye, its eye without aggressors and tap 0's eye.

    eyes holds the eye of each code in responses, with its crosstalk and even_odd_s."""
    if tap_code not in responses.far_pulses or tap_code not in eyes or 0 not in eyes:
        raise ValueError(f"tap code {tap_code} and code 0 must be among the simulated codes {sorted(eyes)}")
    eye = eyes[tap_code]
    quiet = statistical.statistical_eye(responses.far_pulses[tap_code], (), even_odd_s,
                                        unit_interval=responses.unit_interval)
    result = {
        "tap_code": tap_code,
        "stat_eye_width_ui": eye.width_ui,
        "stat_eye_height_mv": 1e3 * eye.height_v,
        "stat_eye_centre_ps": 1e12 * eye.centre_s,
        "stat_eye_width_quiet_ui": quiet.width_ui,
        "stat_eye_height_quiet_mv": 1e3 * quiet.height_v,
        "stat_eye_width_tap0_ui": eyes[0].width_ui,
        "stat_eye_height_tap0_mv": 1e3 * eyes[0].height_v,
        "stat_eye_even_odd_ps": 1e12 * even_odd_s,
        "stat_eye_jitter_rms_ps": 1e12 * statistical.JITTER_RMS,
        "stat_eye_noise_rms_mv": 1e3 * statistical.NOISE_RMS,
    }
    # A closed quiet eye has no height for crosstalk to take, so the loss is not printed.
    if quiet.height_v > 0:
        result["crosstalk_height_loss_pct"] = 100 * (quiet.height_v - eye.height_v) / quiet.height_v
    else:
        print("crosstalk_height_loss_pct not printed: the eye without aggressors is closed at 1e-12",
              file=sys.stderr)
    return result
