"""The whole transistor lane at one corner: PRBS7 through pads and channel, compared at the far end."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import codes
import measure
import simulate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import aggressors  # noqa: E402

DECK = "benches/lane.cir"
BIT_TIME = 62.5e-12
SETTLE_BITS = 150
COMPARED_BITS = 1000
SPARE_BITS = 30
RESET_S = 1.5e-9
AGGRESSOR_COMMON_MODE = 0.35


def tank_target_hz():
    """Tank frequency that vtune is set for; CODAT_TANK_TARGET_GHZ moves it for the frequency-error run."""
    return float(os.environ.get("CODAT_TANK_TARGET_GHZ", "8.0")) * 1e9


def corner_vdd():
    return simulate.corner_param("vdd")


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


def write_inputs(run_dir, code_a, code_b, tap_code, bits):
    (run_dir / "lane_codes.inc").write_text("\n".join(register_lines(code_a, code_b, tap_code)) + "\n")
    written = aggressors.write_aggressors(run_dir, bits, 0.0, common_mode=AGGRESSOR_COMMON_MODE)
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


def evaluate(wave, sent, vdd, settle_bits=SETTLE_BITS, compared_bits=COMPARED_BITS):
    """Far-end eye, bit comparison and energy from the lane's waveforms.

    The eye is folded, and the bits decided, on a fixed-rate clock fitted to the tank's
    crossings after settling, the span the bits are decided and compared on, as a reference
    clock recovery would see it. The fold on the tank's own crossings and the tank's timing
    error against the fitted clock are diagnostics only."""
    time = wave["time"]
    start = settle_bits * BIT_TIME
    tank = measure.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "both")
    tank = tank[tank >= start]
    clock = measure.fitted_clock(tank)
    far = wave["far_p"] - wave["far_n"]

    eye = measure.fold_eye(time, far, clock.times)
    tank_eye = measure.fold_eye(time, far, tank)
    received = measure.decide_bits(time, far, clock.times, eye.phase)
    match = measure.compare_prbs(received, sent, max_latency=received.size - compared_bits,
                                 min_bits=compared_bits, min_latency=-sent.size)

    rate = 1.0 / clock.period
    span = (time >= start) & (time <= clock.times[-1])
    supply_current = -np.trapezoid(wave["supply"][span], time[span]) / (time[span][-1] - time[span][0])
    return {
        "prbs_errors": match.errors,
        "prbs_bits": match.bits,
        "prbs_latency_bits": match.latency,
        "far_eye_height_mv": 1e3 * eye.height,
        "far_eye_width_ui": eye.width,
        "far_decision_phase_ui": eye.phase,
        "far_eye_width_tank_ui": tank_eye.width,
        "tank_timing_error_ps": 1e12 * float(np.ptp(clock.error)),
        "tank_timing_error_rms_ps": 1e12 * float(np.sqrt(np.mean(clock.error ** 2))),
        "energy_pj_per_bit": measure.energy_pj_per_bit(supply_current, vdd, rate),
        "lane_supply_ma": 1e3 * supply_current,
        "lane_bit_rate_gbps": rate / 1e9,
    }


def run(run_dir, figures, bits=COMPARED_BITS, settle_bits=SETTLE_BITS):
    """The lane on the codes that the RTL trained on this corner's model, and the tap read back."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    vtune = figures["chain_vtune_v"]
    code_a = int(figures["trained_code_a"])
    code_b = int(figures["trained_code_b"])
    tap_code = int(figures["register_tap_code"])

    total_bits = settle_bits + bits + SPARE_BITS
    compile_logic(run_dir)
    write_inputs(run_dir, code_a, code_b, tap_code, total_bits)
    stop = total_bits * BIT_TIME
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate.run_deck(DECK, run_dir, params={"vtune": f"{vtune:.6f}", "tstop": f"{stop:.4e}",
                                             "treset": f"{RESET_S:.4e}"})
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (end_cpu.ru_utime + end_cpu.ru_stime) - (start_cpu.ru_utime + start_cpu.ru_stime)
    wave = read_wave(run_dir / "lane.txt")
    sent = read_sent_bits(run_dir / "sent_bits.txt")
    result = evaluate(wave, sent, vdd, settle_bits, bits)
    result.update({"lane_bits_simulated": total_bits, "lane_cpu_seconds_per_bit": cpu_seconds / total_bits})
    result.update({"lane_vtune_v": vtune, "lane_code_a": code_a, "lane_code_b": code_b, "lane_tap_code": tap_code})
    return result
