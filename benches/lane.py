"""The whole transistor lane at one corner: PRBS7 through pads and channel, compared at the far end."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import codes
import measure
import simulate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import aggressors  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import statistical  # noqa: E402

sys.path.insert(0, str(ROOT / "flow"))
import run as flow_run  # noqa: E402

DECK = "benches/lane.cir"
BIT_TIME = 62.5e-12
# Each segment measures its own settling (lane_settled_bits) and fails where it comes later than
# its settle span. At the slow corner both segments settled at 100 bits, when the far end's baseline
# came within 5 mV of its final band, 16 bits after the first bit sent reached the far end. The span
# keeps half as much again.
SETTLE_BITS = 150
COMPARED_BITS = 1000
SPARE_BITS = 30
# The compared bits are split over runs that start from reset side by side, each with its own
# settling, because one run of 1180 bits is the longest step of the sign-off.
SEGMENTS = 2
RESET_S = 1.5e-9
LAUNCH_SEARCH_UI = 12


def tank_target_hz():
    """Tank frequency that vtune is set for; CODAT_TANK_TARGET_GHZ moves it for the frequency-error run."""
    return float(os.environ.get("CODAT_TANK_TARGET_GHZ", "8.0")) * 1e9


def corner_vdd():
    return simulate.corner_param("vdd")


# ROUTED STREAM DELAY
# The cosimulated logic puts its streams out after the clock-to-output that the routed logic has at
# the corner, from the flow's figures in flow/stream_delay.txt. The flow times the kit's slow and fast
# corners only, so the typical corner takes the slow figure, the later of the two.
STREAM_DELAY_FILE = ROOT / "flow" / "stream_delay.txt"


def read_stream_delays(path=STREAM_DELAY_FILE):
    """The routed stream clock-to-output, ps, of the slow and fast corners, read by the flow's own reader."""
    delays = flow_run.read_delays(path)
    slow, fast = delays["stream_clock_to_q_slow_ps"], delays["stream_clock_to_q_fast_ps"]
    if not 0 < fast <= slow < 500:
        raise ValueError(f"{path} needs a slow and a fast delay between 0 and 500 ps, the fast one no later")
    return {"slow": slow, "fast": fast}


def stream_delay_ps(process, delays):
    if process not in ("tt", "ss", "ff"):
        raise ValueError(f"no stream delay for process {process!r}")
    return delays["fast"] if process == "ff" else delays["slow"]


# FLOW CLOCK FIGURES
# The flow's clock uncertainty carries the converter's duty error and the divider's quadrature
# error at the kit's slow and fast corners, in ps of the logic clock's period. The lane bench
# measures both (converter_duty_pct and divider_quadrature_error_ps) and prints how far the flow's
# figures lie from its own, so that a change to the divider or converter shows in the sign-off.
CONSTRAINT_FILE = ROOT / "flow" / "constraint.sdc"
CONSTRAINT_CORNERS = {"ss": "slow", "ff": "fast"}
CLOCK_EDGE_FIGURES = ("duty_error", "quadrature_error", "jitter")
CLOCK_PERIOD_LINE = re.compile(r"create_clock\s+-name\s+clock\s+-period\s+(\S+)")
CLOCK_EDGE_LINE = re.compile(r"(\w+)\s*\{([^{}]*)\}")


def constraint_number(text, what):
    if not re.fullmatch(r"\d+(?:\.\d+)?", text):
        raise ValueError(f"{what} reads {text!r}, not a number of ps")
    return float(text)


def read_clock_edges(text):
    """Clock period (ps) and the clock_edges figures (ps) by flow corner, from the text of the flow's SDC file.

    A missing period, block, corner or figure, or a garbled or repeated line, raises."""
    periods = CLOCK_PERIOD_LINE.findall(text)
    if len(periods) != 1:
        raise ValueError(f"{len(periods)} periods of the clock named clock, not one")
    period = constraint_number(periods[0], "the clock period")

    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if re.fullmatch(r"set\s+clock_edges\s*\{", line)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} clock_edges blocks, not one")
    edges = {}
    for line in lines[starts[0] + 1:]:
        if line == "}":
            break
        if not line or line.startswith("#"):
            continue
        found = CLOCK_EDGE_LINE.fullmatch(line)
        words = found.group(2).split() if found else []
        if not found or not words or len(words) % 2:
            raise ValueError(f"clock_edges line {line!r} is garbled")
        corner = found.group(1)
        if corner not in CONSTRAINT_CORNERS.values() or corner in edges:
            raise ValueError(f"clock_edges gives corner {corner!r}, unknown or twice")
        names = words[0::2]
        if len(set(names)) != len(names) or set(names) - set(CLOCK_EDGE_FIGURES):
            raise ValueError(f"clock_edges corner {corner} gives a figure twice or an unknown one: {names}")
        edges[corner] = {name: constraint_number(value, f"{corner} {name}") for name, value in zip(names, words[1::2])}
    else:
        raise ValueError("the clock_edges block is never closed")

    for corner in CONSTRAINT_CORNERS.values():
        missing = [name for name in CLOCK_EDGE_FIGURES if name not in edges.get(corner, {})]
        if missing:
            raise ValueError(f"clock_edges has no {', '.join(missing)} for the {corner} corner")
    return period, edges


def clock_error_figures(edges, period_ps, converter_duty_pct, quadrature_error_ps):
    """The flow's duty and quadrature errors at one corner less the bench's own, ps, and the larger magnitude.

    The duty error is the converter's worst duty cycle off 50 %, taken of the clock period."""
    if not (np.isfinite(converter_duty_pct) and 0 < converter_duty_pct < 100 and np.isfinite(quadrature_error_ps)):
        raise ValueError(f"converter duty {converter_duty_pct} % and quadrature error {quadrature_error_ps} ps "
                         "are not the figures of a running clock")
    duty_error = abs(converter_duty_pct - 50) / 100 * period_ps
    duty = edges["duty_error"] - duty_error
    quadrature = edges["quadrature_error"] - abs(quadrature_error_ps)
    return {
        "constraint_duty_error_ps": edges["duty_error"],
        "constraint_quadrature_error_ps": edges["quadrature_error"],
        "converter_duty_error_ps": duty_error,
        "constraint_duty_error_difference_ps": duty,
        "constraint_quadrature_error_difference_ps": quadrature,
        "constraint_clock_error_ps": max(abs(duty), abs(quadrature)),
    }


def constraint_clock_figures(run_dir, figures, path=CONSTRAINT_FILE):
    """The flow's clock figures at the corner against the converter duty and divider quadrature of this run."""
    process = simulate.corner_process()
    if process == "tt":
        # The flow times the kit's slow and fast corners only, so the typical corner has nothing to compare.
        return {}
    missing = [name for name in ("converter_duty_pct", "divider_quadrature_error_ps") if name not in figures]
    if missing:
        raise KeyError(f"the flow's clock figures need {', '.join(missing)} from the steps before")
    period, edges = read_clock_edges(Path(path).read_text())
    return clock_error_figures(edges[CONSTRAINT_CORNERS[process]], period, float(figures["converter_duty_pct"]),
                               float(figures["divider_quadrature_error_ps"]))


def compile_logic(run_dir):
    sources = [str(ROOT / "tb" / "lane_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "lane_cosim.vvp")] + sources, check=True)


def register_lines(code_a, code_b, tap_code):
    lines = codes.code_sources("a", code_a) + codes.code_sources("b", code_b)
    for bit in range(4):
        level = "{vdd}" if (tap_code >> bit) & 1 else "0"
        lines.append(f"Vtap{bit} tap{bit}_reg 0 {level}")
        lines.append(f"Rtap{bit} tap{bit}_reg tap{bit} {{{codes.DRIVER_OHMS}*rscale}}")
    return lines


def write_inputs(run_dir, code_a, code_b, tap_code, bits, skip=0):
    (run_dir / "lane_codes.inc").write_text("\n".join(register_lines(code_a, code_b, tap_code)) + "\n")
    written = aggressors.write_aggressors(run_dir, bits, 0.0, common_mode=aggressors.COMMON_MODE_V, skip=skip)
    cards = [aggressors.filesource_card(f"{name}_source", Path(path).name, f"{name}_source_p", f"{name}_source_n")
             for name, (path, _) in sorted(written.items())]
    (run_dir / "aggressors.inc").write_text("".join(cards))


def read_wave(path):
    """The lane's waveforms by vector name, keyed time, ckp, ckn, far_p, far_n, pad_p, pad_n and supply."""
    vectors = {"time": "time", "ckp": "v(xlane.ckp)", "ckn": "v(xlane.ckn)", "far_p": "v(far_p)",
               "far_n": "v(far_n)", "pad_p": "v(pad_p)", "pad_n": "v(pad_n)", "supply": "i(vdd)"}
    wave = measure.read_vectors(path, list(vectors.values()), minimum_rows=1000)
    return {key: wave[name] for key, name in vectors.items()}


def read_sent_bits(path):
    bits = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not bits or any(bit not in ("0", "1") for bit in bits):
        raise ValueError(f"{path} holds no bits or a line that is not a bit")
    return np.array([int(bit) for bit in bits], dtype=np.int8)


def decide(wave, sent, settle_bits=SETTLE_BITS, compared_bits=COMPARED_BITS):
    """Bits decided at the far end, compared with those sent, and the eye labelled by the bits sent.

    The eye is folded, and the bits decided, on a fixed-rate clock fitted to the tank's
    crossings after settling, the span the bits are decided and compared on, as a reference
    clock recovery would see it."""
    time = wave["time"]
    start = settle_bits * BIT_TIME
    every_crossing = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "both")
    clock = measure.fitted_clock(every_crossing[every_crossing >= start])
    far = wave["far_p"] - wave["far_n"]

    # DECISIONS
    # The phase that the bits are decided at comes from the fold on the received signs, the only
    # labels there are before the comparison finds the latency.
    phase = measure.fold_eye(time, far, clock.times).phase
    received = measure.decide_bits(time, far, clock.times, phase)
    if received.size != clock.times.size - 1:
        raise ValueError("a decision instant lies outside the lane's waveform")
    match = measure.compare_prbs(received, sent, max_latency=received.size - compared_bits,
                                 min_bits=compared_bits, min_latency=-sent.size)

    # EYE LABELLED BY THE BITS SENT
    labels = sent_labels(sent, match.latency, clock.times.size)
    eye = measure.fold_eye(time, far, clock.times, sent=labels, decision_phase=phase)
    return Decision(every_crossing, start, clock, match, eye, labels, phase)


def evaluate(wave, sent, vdd, settle_bits=SETTLE_BITS, compared_bits=COMPARED_BITS):
    """Far-end eye, bit comparison, settling and energy from the lane's waveforms.

    The fold on the tank's own crossings and the tank's timing error against the fitted clock
    are diagnostics only. A lane that settles after the span it was given fails."""
    decision = decide(wave, sent, settle_bits, compared_bits)
    time, clock, match, eye = wave["time"], decision.clock, decision.match, decision.eye
    far = wave["far_p"] - wave["far_n"]
    tank = decision.tank[decision.tank >= decision.start]
    tank_eye = measure.fold_eye(time, far, tank, sent=decision.labels, decision_phase=decision.phase)

    settled = settling(wave, decision, sent)
    if settled["lane_settled_bits"] > settle_bits:
        raise ValueError(f"the lane settles after {settled['lane_settled_bits']} bits, later than the "
                         f"{settle_bits} bits it was given: {settled}")

    rate = 1.0 / clock.period
    span = (time >= decision.start) & (time <= clock.times[-1])
    supply_current = -np.trapezoid(wave["supply"][span], time[span]) / (time[span][-1] - time[span][0])
    return {
        "prbs_errors": match.errors,
        "prbs_bits": match.bits,
        "prbs_latency_bits": match.latency,
        "far_eye_height_mv": 1e3 * eye.height,
        "far_eye_width_ui": eye.width,
        "far_decision_phase_ui": decision.phase,
        "far_eye_width_tank_ui": tank_eye.width,
        "tank_timing_error_ps": 1e12 * float(np.ptp(clock.error)),
        "tank_timing_error_rms_ps": 1e12 * float(np.sqrt(np.mean(clock.error ** 2))),
        "energy_pj_per_bit": measure.energy_pj_per_bit(supply_current, vdd, rate),
        "lane_supply_ma": 1e3 * supply_current,
        "lane_bit_rate_gbps": rate / 1e9,
        **settled,
    }, decision


class Decision(NamedTuple):
    tank: np.ndarray        # every tank crossing, s
    start: float            # first instant of the compared span, s
    clock: object           # fitted fixed-rate clock
    match: object           # bit comparison at its latency
    eye: object             # transistor eye on the fitted clock
    labels: np.ndarray      # bit decided at phase after each edge of the fitted clock, -1 where none sent
    phase: float            # decision phase, fraction of the UI after each edge


def sent_labels(sent, latency, count):
    """Bit sent for the decision after each of count clock edges, the decision after edge k being sent[k - latency]."""
    labels = np.full(count, -1, dtype=np.int8)
    index = np.arange(count) - int(latency)
    known = (index >= 0) & (index < len(sent))
    labels[known] = np.asarray(sent)[index[known]]
    return labels


# SETTLING
# The tank's amplitude is read each half period and its period each period, and the far end's
# common mode is averaged over each period so that the data pattern drops out. The far end's
# baseline is the midpoint of the median one and the median zero at the decisions of each 16-bit
# word from the first bit sent on, so that one weak or crossed bit, which the eye reports, does
# not move it. It sits low after the run of zeros that the driver sends from reset,
# because the channel remembers that level, by up to 20 mV in the first word at the slow corner.
# Each figure has settled when it stays within its tolerance of the band that it keeps over the
# run's last quarter.
TANK_AMPLITUDE_TOLERANCE = 0.02
TANK_PERIOD_TOLERANCE = 0.002
FAR_COMMON_MODE_TOLERANCE_V = 0.005
FAR_BASELINE_TOLERANCE_V = 0.005
BASELINE_WORD_BITS = 16


def far_baseline(wave, decision, sent):
    """Time of each word's first decision and the word's baseline, from the first bit sent on."""
    clock, latency = decision.clock, decision.match.latency
    index = np.arange(latency, min(clock.times.size - 1, latency + len(sent)))
    instants = clock.times[0] + (index + decision.phase) * clock.period
    if instants[0] <= wave["time"][0]:
        raise ValueError("the first bit sent reaches the far end before the run starts")
    samples = np.interp(instants, wave["time"], wave["far_p"] - wave["far_n"])
    bits = np.asarray(sent)[index - latency]
    words = samples.size // BASELINE_WORD_BITS
    times, baselines = [], []
    for word in range(words):
        span = slice(word * BASELINE_WORD_BITS, (word + 1) * BASELINE_WORD_BITS)
        ones, zeros = samples[span][bits[span] == 1], samples[span][bits[span] == 0]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"word {word} after the first bit sent holds only one bit value")
        times.append(instants[span][0])
        baselines.append((np.median(ones) + np.median(zeros)) / 2)
    return np.array(times), np.array(baselines)


def settling(wave, decision, sent):
    """Bits after the run's start at which the tank and far end have settled and the first bit sent
    reaches its far-end decision, and the latest of them as lane_settled_bits."""
    time = wave["time"]
    tank = wave["ckp"] - wave["ckn"]
    rises = measure.crossings(time, tank, 0.0, "rise")
    amplitude_times, amplitudes = measure.cycle_peaks(time, tank, decision.tank)
    mode_times, modes = measure.cycle_means(time, (wave["far_p"] + wave["far_n"]) / 2, rises)
    period_times, periods = rises[:-1], np.diff(rises)
    baseline_times, baselines = far_baseline(wave, decision, sent)

    # The fitted clock runs on before its first edge, back to the UI of the first bit sent.
    clock = decision.clock
    times = {
        "lane_tank_amplitude_settled_bits":
            measure.settled_time(amplitude_times, amplitudes, TANK_AMPLITUDE_TOLERANCE, relative=True)[0],
        "lane_tank_period_settled_bits":
            measure.settled_time(period_times, periods, TANK_PERIOD_TOLERANCE, relative=True)[0],
        "lane_far_common_mode_settled_bits": measure.settled_time(mode_times, modes, FAR_COMMON_MODE_TOLERANCE_V)[0],
        "lane_far_baseline_settled_bits": measure.settled_time(baseline_times, baselines, FAR_BASELINE_TOLERANCE_V)[0],
        "lane_first_bit_arrival_bits": clock.times[0] + (decision.match.latency + decision.phase) * clock.period,
    }
    figures = {name: float(moment) / BIT_TIME for name, moment in times.items()}
    figures["lane_settled_bits"] = int(np.ceil(max(figures.values())))
    return figures


# MODEL AGREEMENT

def model_waveform(grid, sent, launch, pulse, pulse_start, aggressor_sources, steps):
    """Far-end differential voltage of the sent bits and the aggressors' sources, by superposition.

    sent[j] leaves the driver at launch[j] as pulse, whose bit starts at pulse_start on its own grid,
    and each aggressor source (time, open-circuit differential voltage) reaches the victim through
    its channel step response."""
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1.0
    far = statistical.superposed(grid, symbols, launch, pulse, pulse_start)
    for name, (source_time, source) in aggressor_sources.items():
        far += statistical.crosstalk_waveform(grid, source_time, source, steps[name])
    return far


def read_aggressor_source(path):
    """Time and open-circuit differential voltage of a source file written by aggressors.write_pwl."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not a three-column source file")
    return data[:, 0], data[:, 1] - data[:, 2]


def height_error_pct(model, transistor):
    """Magnitude and sign of the model eye height's error against the transistor eye height, %.

    A closed transistor eye leaves nothing to compare with, so it raises."""
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise ValueError(f"eye heights {model} V (model) and {transistor} V (transistors) are not finite")
    if transistor <= 0:
        raise ValueError(f"the transistor eye is closed ({1e3 * transistor:.3g} mV), so the model has "
                         f"nothing to agree with (model eye {1e3 * model:.3g} mV)")
    bias = 100 * (model - transistor) / abs(transistor)
    return abs(bias), bias


def model_agreement(run_dir, wave, sent, decision, figures):
    """Model eye height of the bits that the lane sent, against the transistor eye on the same fold.

    Bit j of the sent sequence leaves the driver at a tank crossing a fixed number of crossings
    before the UI in which it is decided at the far end. That number is the one offset that the
    fit to the transistor waveform chooses. Both eyes are folded on the lane's clock with the
    labels of the bits sent, and the peak-distortion bound of the same pulses is printed beside."""
    tap = f"tap{int(figures['register_tap_code'])}"
    table = statistical.read_table(figures["model_responses"], ["time_s", tap])
    pulse = table[tap]
    steps = {name: statistical.read_table(figures["model_steps"], [name])[name] for name in ("a1", "a2")}
    sources = {name: read_aggressor_source(Path(run_dir) / f"{name}.pwl") for name in ("a1", "a2")}

    clock, match = decision.clock, decision.match
    first = int(np.searchsorted(decision.tank, decision.start))
    decided = np.arange(sent.size) + match.latency

    # SPAN
    # The model holds only the bits that were sent, so both eyes are folded on the UIs that
    # every bit reaching them was launched for: after the first bit's pulse has died out and
    # up to the last bit's launch.
    launched = decision.tank[np.clip(first + decided, 0, decision.tank.size - 1)]
    span_start = max(decision.start, launched.min() + pulse.size * statistical.TIME_STEP)
    folded = (clock.times >= span_start) & (clock.times <= launched.max())
    times, labels = clock.times[folded], decision.labels[folded]
    if times.size < LAUNCH_SEARCH_UI + 4:
        raise ValueError("the sent bits cover too few of the compared UIs")
    grid = np.arange(times[0], times[-1], statistical.TIME_STEP)
    transistor = np.interp(grid, wave["time"], wave["far_p"] - wave["far_n"])

    best = None
    for offset in range(LAUNCH_SEARCH_UI + 1):
        index = first + decided - offset
        keep = (index >= 0) & (index < decision.tank.size)
        far = model_waveform(grid, sent[keep], decision.tank[index[keep]], pulse, figures["model_bit_start_s"],
                             sources, steps)
        error = float(np.sqrt(np.mean((far - transistor) ** 2)))
        if best is None or error < best[0]:
            best = (error, offset, far)
    error, offset, far = best

    model = measure.fold_eye(grid, far, times, sent=labels, decision_phase=decision.phase)
    height = measure.fold_eye(grid, transistor, times, sent=labels, decision_phase=decision.phase).height
    error_pct, bias_pct = height_error_pct(model.height, height)
    unit_interval = 1e-12 * figures["model_unit_interval_ps"]
    bound = peak_distortion_height(pulse, steps, figures["model_bit_start_s"], unit_interval)
    return {
        "model_eye_height_mv": 1e3 * model.height,
        "model_peak_distortion_height_mv": 1e3 * bound,
        "model_peak_distortion_margin_mv": 1e3 * (model.height - bound),
        "model_eye_width_ui": model.width,
        "model_transistor_height_mv": 1e3 * height,
        "model_height_error_pct": error_pct,
        "model_height_bias_pct": bias_pct,
        "model_waveform_rms_error_mv": 1e3 * error,
        "model_launch_offset_ui": offset,
        "model_compared_uis": times.size - 1,
    }


# PEAK DISTORTION
# The lane's aggressors are clocked at their own UI, not the lane's, so their phase against the
# victim's bits drifts through a run. The bound takes the worst aggressor phase, which no UI of
# the lane can be worse than.

def peak_distortion_height(pulse, steps, bit_start, unit_interval, phases=statistical.SWEEP_STEPS):
    """Least statistical eye height at vanishing noise and jitter of the pulse and both aggressors' crosstalk,
    over phases aggressor phases a UI apart divided evenly, V."""
    if not 0.5 * statistical.UNIT_INTERVAL < unit_interval < 2 * statistical.UNIT_INTERVAL:
        raise ValueError(f"the model's UI of {unit_interval * 1e12:.3g} ps is not near 62.5 ps")
    heights = []
    for phase in np.arange(phases) * unit_interval / phases:
        crosstalk = statistical.crosstalk_pulses(steps, bit_start, phase)
        eye = statistical.peak_distortion_eye(pulse, crosstalk, even_odd_s=0.0, unit_interval=unit_interval)
        if not np.isfinite(eye.height_v):
            raise ValueError("the peak-distortion eye has no finite height")
        heights.append(float(eye.height_v))
    return min(heights)


# SEGMENTS
# How each figure of a segment joins the lane's: errors and bits add up, an eye takes its smallest
# opening, an error its largest, a supply figure its mean. The figures that describe one eye or one
# fit come from the segment with the smallest eye or the largest model error.
JOIN = {
    "prbs_errors": "sum", "prbs_bits": "sum", "model_compared_uis": "sum",
    "far_eye_height_mv": "min", "far_eye_width_ui": "min", "far_eye_width_tank_ui": "min",
    "tank_timing_error_ps": "max", "tank_timing_error_rms_ps": "max",
    "model_height_error_pct": "max", "model_waveform_rms_error_mv": "max",
    "energy_pj_per_bit": "mean", "lane_supply_ma": "mean", "lane_bit_rate_gbps": "mean",
    "lane_settled_bits": "max", "lane_tank_amplitude_settled_bits": "max", "lane_tank_period_settled_bits": "max",
    "lane_far_common_mode_settled_bits": "max", "lane_far_baseline_settled_bits": "max",
    "lane_first_bit_arrival_bits": "max",
    "prbs_latency_bits": "eye", "far_decision_phase_ui": "eye",
    "model_peak_distortion_height_mv": "min", "model_peak_distortion_margin_mv": "min",
    "model_eye_height_mv": "model", "model_eye_width_ui": "model", "model_transistor_height_mv": "model",
    "model_height_bias_pct": "model", "model_launch_offset_ui": "model",
}
PER_SEGMENT = ("prbs_errors", "far_eye_height_mv", "far_eye_width_ui", "model_height_error_pct")


def join_segments(results):
    """The lane's figures from those of its segments, with the figures of PER_SEGMENT kept for each."""
    if not results:
        raise ValueError("no segment to join")
    names = set(results[0])
    if any(set(result) != names for result in results) or names - set(JOIN):
        raise ValueError("the segments print different figures, or a figure with no rule to join it")
    smallest_eye = min(results, key=lambda result: result["far_eye_height_mv"])
    largest_error = max(results, key=lambda result: result["model_height_error_pct"])
    joined = {}
    for name in results[0]:
        values = [float(result[name]) for result in results]
        rule = JOIN[name]
        if rule == "sum":
            joined[name] = sum(values)
        elif rule == "min":
            joined[name] = min(values)
        elif rule == "max":
            joined[name] = max(values)
        elif rule == "mean":
            joined[name] = sum(values) / len(values)
        elif rule == "eye":
            joined[name] = smallest_eye[name]
        else:
            joined[name] = largest_error[name]
    for index, result in enumerate(results, 1):
        for name in PER_SEGMENT:
            joined[f"{name}_segment{index}"] = result[name]
    return joined


def segment_folder(run_dir, index):
    return Path(run_dir) / f"segment{index + 1}"


INPUTS = ("chain_band", "chain_vtune_v", "trained_code_a", "trained_code_b", "register_tap_code", "model_responses", "model_steps",
          "model_bit_start_s", "model_unit_interval_ps")


def run(run_dir, figures, bits=COMPARED_BITS, settle_bits=SETTLE_BITS, segments=SEGMENTS):
    """The lane on the codes that the RTL trained on this corner's model, and the tap read back.

    Each segment starts from reset and compares its share of the bits. The aggressors of a later
    segment carry on their sequences where the one before stopped."""
    missing = [name for name in INPUTS if name not in figures]
    if missing:
        raise KeyError(f"the lane needs {', '.join(missing)} from the steps before it")
    for name in ("model_responses", "model_steps"):
        if not Path(figures[name]).is_file():
            raise FileNotFoundError(f"no {name} table {figures[name]}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    vtune = figures["chain_vtune_v"]
    band = int(figures["chain_band"])
    code_a = int(figures["trained_code_a"])
    code_b = int(figures["trained_code_b"])
    tap_code = int(figures["register_tap_code"])
    delay = stream_delay_ps(simulate.corner_process(), read_stream_delays())

    share = -(-bits // segments)
    total_bits = settle_bits + share + SPARE_BITS
    compile_logic(run_dir)
    folders = [segment_folder(run_dir, index) for index in range(segments)]
    for index, folder in enumerate(folders):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(run_dir / "lane_cosim.vvp", folder / "lane_cosim.vvp")
        write_inputs(folder, code_a, code_b, tap_code, total_bits, skip=index * total_bits)

    stop = total_bits * BIT_TIME
    params = {"vtune": f"{vtune:.6f}", "band": band, "tstop": f"{stop:.4e}", "treset": f"{RESET_S:.4e}",
              "stream_delay": f"{delay * 1e-12:.4e}"}
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate.side_by_side([lambda folder=folder: simulate.run_deck(DECK, folder, params=params) for folder in folders])
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (end_cpu.ru_utime + end_cpu.ru_stime) - (start_cpu.ru_utime + start_cpu.ru_stime)

    results = []
    for folder in folders:
        wave = read_wave(folder / "lane.txt")
        sent = read_sent_bits(folder / "sent_bits.txt")
        result, decision = evaluate(wave, sent, vdd, settle_bits, share)
        result.update(model_agreement(folder, wave, sent, decision, figures))
        results.append(result)
    result = join_segments(results)
    bits_simulated = segments * total_bits
    result.update({"lane_stream_delay_ps": delay, "lane_segments": segments, "lane_bits_simulated": bits_simulated,
                   "lane_cpu_seconds_per_bit": cpu_seconds / bits_simulated})
    result.update({"lane_band": band, "lane_vtune_v": vtune, "lane_code_a": code_a, "lane_code_b": code_b, "lane_tap_code": tap_code})
    return result
