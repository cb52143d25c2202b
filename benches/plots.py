"""Small PNG plots for the datasheet from a lane bench run folder."""

import argparse
import re
import shutil
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import statistical  # noqa: E402


def far_end_eye(wave_path, png_path, title, settle_bits=lane.SETTLE_BITS, traces=400):
    """The far-end eye of a lane segment, labelled by the bits sent that lie beside its waveform."""
    wave = lane.read_wave(wave_path)
    sent = lane.read_sent_bits(Path(wave_path).parent / "sent_bits.txt")
    compared = -(-lane.COMPARED_BITS // lane.SEGMENTS)
    decision = lane.decide(wave, sent, settle_bits, compared)
    time, clock, eye = wave["time"], decision.clock.times, decision.eye
    far = wave["far_p"] - wave["far_n"]

    # Two UIs a trace, centred on the decision phase
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    grid = np.linspace(-1.0, 1.0, 129)
    index = np.arange(clock.size, dtype=float)
    for ui in range(1, min(traces, clock.size - 3)):
        instants = np.interp(ui + eye.phase + grid, index, clock)
        axis.plot(grid * lane.BIT_TIME * 1e12, 1e3 * np.interp(instants, time, far), color="tab:blue",
                  alpha=0.08, linewidth=0.8)
    axis.set_xlabel("time from decision (ps)")
    axis.set_ylabel("far end (mV differential)")
    axis.set_title(f"{title}: {1e3 * eye.height:.0f} mV, {eye.width:.2f} UI")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def read_trace(path):
    """Steps of the training trace, one line 'step stream code' a step, as (steps, codes) per stream."""
    trace = {"A": ([], []), "B": ([], [])}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"(\d+) ([AB]) (\d+)", line.strip())
        if not match or int(match.group(3)) > 127:
            raise ValueError(f"{path} line {number} is not 'step stream code': {line!r}")
        trace[match.group(2)][0].append(int(match.group(1)))
        trace[match.group(2)][1].append(int(match.group(3)))
    if not trace["A"][0] and not trace["B"][0]:
        raise ValueError(f"{path} holds no steps")
    return {stream: (np.array(steps), np.array(codes)) for stream, (steps, codes) in trace.items()}


def training_trace(trace_path, png_path, title="training"):
    trace = read_trace(trace_path)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for stream, (steps, codes) in trace.items():
        if steps.size:
            axis.step(steps, np.unwrap(codes, period=128), where="post", linewidth=1, label=f"stream {stream}")
    axis.set_xlabel("step")
    axis.set_ylabel("code, unwrapped past 127")
    axis.set_title(title)
    axis.legend(loc="best", fontsize="small")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def statistical_eye(responses_path, tap_code, even_odd_s, unit_interval, png_path, title):
    """Error-rate contours of the statistical eye and its bathtub at the zero threshold."""
    table = statistical.read_table(responses_path, [f"tap{tap_code}", "a1", "a2"])
    eye = statistical.statistical_eye(table[f"tap{tap_code}"], [table["a1"], table["a2"]], even_odd_s,
                                      unit_interval=unit_interval)
    phases = eye.phases / unit_interval
    exponent = np.log10(np.clip(eye.ber, 1e-30, 1))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    contours = left.contour(phases, 1e3 * eye.levels, exponent.T, levels=[-15, -12, -9, -6, -3],
                            cmap="viridis")
    left.clabel(contours, fmt="%d", fontsize="small")
    left.set_xlabel("phase from pulse peak (UI)")
    left.set_ylabel("far end (mV differential)")
    left.set_title(f"{title}: {eye.width_ui:.2f} UI, {1e3 * eye.height_v:.0f} mV at 1e-12")
    left.grid(alpha=0.3)

    zero = int(np.argmin(np.abs(eye.levels)))
    right.semilogy(phases, np.clip(eye.ber[:, zero], 1e-30, 1))
    right.axhline(statistical.TARGET_BER, color="gray", linewidth=0.8)
    right.set_ylim(1e-30, 1)
    right.set_xlabel("phase from pulse peak (UI)")
    right.set_ylabel("error-rate estimate")
    right.set_title(f"bathtub at 0 V, an estimate at\n{1e12 * statistical.JITTER_RMS:g} ps rms jitter and "
                    f"{1e3 * statistical.NOISE_RMS:g} mV rms noise", fontsize="medium")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)
    return eye


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lane bench run folder of one corner (SIGNOFF_DIR of the lane bench)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = Path(args.out)
    far_end_eye(run / "lane" / "segment1" / "lane.txt", out / f"eye_{args.corner}.png", f"far-end eye, {args.corner}")
    steps = run / "interpolator" / "interpolator_steps.png"
    if not steps.is_file():
        raise FileNotFoundError(f"no step plot in {steps.parent}")
    shutil.copyfile(steps, out / f"interpolator_steps_{args.corner}.png")
    traces = sorted((run / "training").glob("training_trace_*.txt"))
    if len(traces) != 1:
        raise FileNotFoundError(f"need exactly one training trace in {run / 'training'}, found {len(traces)}")
    training_trace(traces[0], out / f"training_trace_{args.corner}.png", f"training on the model, {args.corner}")
    figures = read_figures(run / "command.log")
    statistical_eye(run / "model" / "far_responses.txt", int(figures["tap_code"]), 1e-12 * figures["even_odd_ps"],
                    1e-12 * figures["model_unit_interval_ps"], out / f"statistical_eye_{args.corner}.png",
                    f"statistical eye, {args.corner}")


def read_figures(path):
    """Figures printed as 'name = number' in a bench's log; a name printed twice with two values fails."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            # The chain step hands on the tuning step's vtune, so a figure may be printed twice alike
            if match.group(1) in figures and figures[match.group(1)] != float(match.group(2)):
                raise ValueError(f"{path} prints {match.group(1)} twice with two values")
            figures[match.group(1)] = float(match.group(2))
    for name in ("tap_code", "even_odd_ps", "model_unit_interval_ps"):
        if name not in figures:
            raise ValueError(f"{path} prints no {name}")
    return figures


if __name__ == "__main__":
    main(sys.argv[1:])
