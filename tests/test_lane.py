import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
import lane  # noqa: E402

UI = 62.5e-12


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


def synthetic_lane(bits, delay_uis, amplitude=0.1, supply=-0.02, settle_bits=20, rate=16e9, rise_uis=0.3,
                   jitter_uis=0.0, wander=0.0, wander_cycles=3, levels=None):
    """Tank clock and far end carrying bits from delay_uis on, with finite edges and a constant supply current.

    Each data edge moves by its own seeded jitter, uniform within jitter_uis either way, and
    tank and data share a cosine wander of amplitude wander (s) that runs wander_cycles whole
    cycles over the span after settling. levels, where given, replaces each bit's level as a
    fraction of amplitude."""
    ui = 1 / rate
    step = 1e-12
    total = settle_bits + bits.size + 10
    time = np.arange(0, total * ui, step)
    start, stop = settle_bits * ui, time[-1]

    def shift(moment):
        return wander * np.cos(2 * np.pi * wander_cycles * (moment - start) / (stop - start))

    index = np.arange(total + 1)
    tank = index * ui + shift(index * ui)
    clock = 0.3 * np.sin(np.pi * np.interp(time, tank, index))

    edges = (np.arange(bits.size + 1) + delay_uis) * ui
    edges = edges + shift(edges) + jitter_uis * ui * np.random.default_rng(5).uniform(-1, 1, edges.size)
    levels = np.concatenate(([-1.0], 2.0 * bits - 1.0 if levels is None else levels, [-1.0]))
    rise = rise_uis * ui
    corners = np.ravel(np.column_stack([edges - rise / 2, edges + rise / 2]))
    values = np.ravel(np.column_stack([levels[:-1], levels[1:]]))
    far = amplitude * np.interp(time, corners, values)
    return {
        "time": time, "ckp": 0.35 + clock / 2, "ckn": 0.35 - clock / 2,
        "far_p": 0.4 + far / 2, "far_n": 0.4 - far / 2,
        "pad_p": 0.4 + far / 2, "pad_n": 0.4 - far / 2,
        "supply": np.full(time.shape, supply),
    }


def test_clean_link_has_no_errors_and_known_figures():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["prbs_errors"] == 0
    assert result["prbs_bits"] >= 300
    assert result["far_eye_height_mv"] == pytest.approx(200.0, rel=0.02)
    assert result["far_eye_width_ui"] > 0.9
    assert result["far_eye_width_tank_ui"] == pytest.approx(result["far_eye_width_ui"], abs=0.01)
    assert result["tank_timing_error_ps"] < 0.1
    assert result["energy_pj_per_bit"] == pytest.approx(0.02 * 0.7 / 16e9 * 1e12, rel=1e-3)
    assert result["lane_bit_rate_gbps"] == pytest.approx(16.0, rel=1e-4)


@pytest.mark.parametrize("delay_uis, phase", [(7.3, 0.8), (7.9, 0.4)])
def test_decision_sits_on_the_eye_centre(delay_uis, phase):
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=delay_uis, rise_uis=0.3, jitter_uis=0.12)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["far_decision_phase_ui"] == pytest.approx(phase, abs=0.03)
    assert result["prbs_errors"] == 0
    assert result["far_eye_height_mv"] == pytest.approx(200.0, rel=0.02)
    assert result["far_eye_width_ui"] == pytest.approx(1 - 2 * 0.12, abs=0.03)


def test_one_crossed_bit_closes_the_far_end_eye():
    sent = prbs7(400)
    levels = np.where(sent == 1, 1.0, -0.65)
    lone_zero = [k for k in range(200, sent.size - 1) if sent[k - 1] == sent[k + 1] == 1 and sent[k] == 0][0]
    levels[lone_zero] = 0.05
    wave = synthetic_lane(sent, delay_uis=7.3, levels=levels)
    result, decision = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["prbs_errors"] == 1
    assert result["far_eye_height_mv"] == pytest.approx(-5.0, abs=0.2)
    assert result["far_eye_width_ui"] == 0.0
    assert result["far_eye_height_mv"] < 0 and result["far_eye_width_tank_ui"] == 0.0


def test_eye_labels_are_the_bits_sent_at_the_latency_found():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3)
    result, decision = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    known = np.nonzero(decision.labels >= 0)[0]
    assert known.size >= 300
    assert np.array_equal(decision.labels[known], sent[known - result["prbs_latency_bits"]])


@pytest.mark.parametrize("latency", [0, 3, -2])
def test_sent_labels_known_answer(latency):
    sent = np.array([1, 0, 0, 1, 1], dtype=np.int8)
    labels = lane.sent_labels(sent, latency, 8)
    for k in range(8):
        expected = sent[k - latency] if 0 <= k - latency < sent.size else -1
        assert labels[k] == expected


def test_energy_divides_by_the_measured_rate():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3, rate=15.9e9)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["lane_bit_rate_gbps"] == pytest.approx(15.9, rel=1e-4)
    assert result["energy_pj_per_bit"] == pytest.approx(0.02 * 0.7 / 15.9e9 * 1e12, rel=1e-3)
    assert result["prbs_errors"] == 0


def test_wander_common_to_tank_and_data_closes_the_fixed_rate_eye():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3, rise_uis=0.1, wander=20e-12, wander_cycles=8)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["tank_timing_error_ps"] == pytest.approx(40.0, abs=1.5)
    assert result["tank_timing_error_rms_ps"] == pytest.approx(20 / np.sqrt(2), abs=1.0)
    assert result["far_eye_width_tank_ui"] > 0.95
    assert result["far_eye_width_ui"] == pytest.approx(1 - 40e-12 / UI, abs=0.04)
    assert result["prbs_errors"] == 0


def test_inverted_far_end_is_all_errors():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3)
    wave["far_p"], wave["far_n"] = wave["far_n"], wave["far_p"]
    decision = lane.decide(wave, sent, settle_bits=20, compared_bits=300)
    assert decision.match.errors > 100


def test_too_few_bits_fail():
    sent = prbs7(200)
    wave = synthetic_lane(sent, delay_uis=3.3)
    with pytest.raises(ValueError):
        lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=1000)


# SETTLING
# The synthetic lane's tank and far end are steady from the start, and its first bit is decided
# in the middle of the UI from 7.3 UI, at 7.8 bits.

def settling_lane(amplitude_bits=0.0, mode_bits=0.0, baseline_bits=0.0):
    """Synthetic lane whose tank grows over amplitude_bits, whose far-end common mode steps by
    30 mV at mode_bits, and whose far end sits 20 mV low from its first bit until baseline_bits."""
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3, settle_bits=60)
    bits = wave["time"] / UI
    grow = np.clip(bits / amplitude_bits, 0.2, 1.0) if amplitude_bits else 1.0
    tank = (wave["ckp"] - wave["ckn"]) * grow
    wave["ckp"], wave["ckn"] = 0.35 + tank / 2, 0.35 - tank / 2
    offset = np.where((bits > 7.3) & (bits < baseline_bits), -0.01, 0.0)
    wave["far_p"] = wave["far_p"] + np.where(bits < mode_bits, 0.03, 0.0) + offset
    wave["far_n"] = wave["far_n"] + np.where(bits < mode_bits, 0.03, 0.0) - offset
    return wave, sent


def test_steady_lane_settles_when_its_first_bit_arrives():
    wave, sent = settling_lane()
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["lane_first_bit_arrival_bits"] == pytest.approx(7.8, abs=0.1)
    assert result["lane_tank_amplitude_settled_bits"] <= 1
    assert result["lane_far_common_mode_settled_bits"] < 3
    assert result["lane_far_baseline_settled_bits"] == pytest.approx(7.8, abs=0.1)
    assert result["lane_tank_period_settled_bits"] <= 2
    assert result["lane_settled_bits"] == 8


def test_tank_amplitude_settles_on_its_last_small_half_period():
    wave, sent = settling_lane(amplitude_bits=40)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=60, compared_bits=300)
    assert result["lane_tank_amplitude_settled_bits"] == pytest.approx(39.0, abs=0.1)
    assert result["lane_settled_bits"] == 39


def test_far_end_baseline_settles_at_the_word_after_its_last_low_one():
    wave, sent = settling_lane(baseline_bits=55.5)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=80, compared_bits=300)
    assert result["lane_far_baseline_settled_bits"] == pytest.approx(7.8 + 3 * 16, abs=0.1)
    assert result["lane_far_common_mode_settled_bits"] < 3


@pytest.mark.parametrize("amplitude_bits, mode_bits, latest", [
    (40, 30, "lane_tank_amplitude_settled_bits"), (30, 45, "lane_far_common_mode_settled_bits")])
def test_the_lane_settles_at_its_latest_figure_in_either_order(amplitude_bits, mode_bits, latest):
    wave, sent = settling_lane(amplitude_bits=amplitude_bits, mode_bits=mode_bits)
    result, _ = lane.evaluate(wave, sent, vdd=0.7, settle_bits=60, compared_bits=300)
    assert result["lane_settled_bits"] == int(np.ceil(result[latest]))
    assert result["lane_settled_bits"] == pytest.approx(max(amplitude_bits * 0.98, mode_bits), abs=2)


def test_lane_that_settles_after_its_settle_span_fails():
    wave, sent = settling_lane(mode_bits=45)
    with pytest.raises(ValueError, match="settles after"):
        lane.evaluate(wave, sent, vdd=0.7, settle_bits=40, compared_bits=300)


def test_baseline_word_of_one_bit_value_fails():
    sent = np.ones(400, dtype=np.int8)
    sent[::2] = 0
    sent[96:128] = 1
    wave = synthetic_lane(sent, delay_uis=7.3)
    decision = lane.decide(wave, sent, settle_bits=20, compared_bits=300)
    with pytest.raises(ValueError):
        lane.far_baseline(wave, decision, sent)


# WAVEFORM FILE

LANE_NAMES = ["time", "v(xlane.ckp)", "v(xlane.ckn)", "v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)", "i(vdd)"]


def write_lane(path, names, rows=1200):
    columns = {name: np.arange(rows) * (index + 1.0) for index, name in enumerate(LANE_NAMES)}
    columns["time"] = np.arange(rows) * 1e-12
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return columns


def test_lane_wave_is_read_by_name(tmp_path):
    path = tmp_path / "lane.txt"
    order = ["time", "i(vdd)"] + [name for name in LANE_NAMES[1:] if name != "i(vdd)"]
    columns = write_lane(path, order)
    wave = lane.read_wave(path)
    assert np.array_equal(wave["supply"], columns["i(vdd)"])
    assert np.array_equal(wave["ckp"], columns["v(xlane.ckp)"])
    assert np.array_equal(wave["pad_n"], columns["v(pad_n)"])


@pytest.mark.parametrize("names", [
    ["time", "i(vdd)", "v(xlane.ckn)", "v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)", "v(ckp)"],
    ["time", "v(xlane.ckp)", "v(xlane.ckn)", "v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)"],
    ["time", "v(xlane.ckp)", "v(xlane.ckn)", "v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_p)", "i(vdd)"],
])
def test_lane_wave_with_other_names_fails(tmp_path, names):
    path = tmp_path / "lane.txt"
    rows = 1200
    np.savetxt(path, np.column_stack([np.arange(rows) * 1e-12] + [np.ones(rows)] * (len(names) - 1)),
               header=" ".join(names), comments="")
    with pytest.raises(ValueError):
        lane.read_wave(path)


def test_short_lane_wave_fails(tmp_path):
    path = tmp_path / "lane.txt"
    write_lane(path, LANE_NAMES, rows=50)
    with pytest.raises(ValueError):
        lane.read_wave(path)


def test_sent_bits_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1\n0\n1\n")
    assert list(lane.read_sent_bits(good)) == [1, 0, 1]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n2\n")
    with pytest.raises(ValueError):
        lane.read_sent_bits(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        lane.read_sent_bits(empty)
    with pytest.raises(FileNotFoundError):
        lane.read_sent_bits(tmp_path / "missing.txt")


def test_register_lines_set_codes_and_tap():
    lines = lane.register_lines(5, 21, 9)
    text = "\n".join(lines)
    assert "Vtap0 tap0_reg 0 {vdd}" in text and "Vtap3 tap3_reg 0 {vdd}" in text
    assert "Vtap1 tap1_reg 0 0" in text and "Vtap2 tap2_reg 0 0" in text
    with pytest.raises(ValueError):
        lane.register_lines(128, 0, 0)


# SEGMENTS

def segment(height, error, errors=0, bits=520, energy=1.0, phase=0.5, bias=1.0):
    result = {name: 1.0 for name in lane.JOIN}
    result.update({"far_eye_height_mv": height, "model_height_error_pct": error, "prbs_errors": errors,
                   "prbs_bits": bits, "energy_pj_per_bit": energy, "far_decision_phase_ui": phase,
                   "model_height_bias_pct": bias})
    return result


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_segments_join_at_their_worst(order):
    pair = [segment(180.0, 2.0, errors=0, bits=520, energy=1.0, phase=0.4, bias=-2.0),
            segment(150.0, 5.0, errors=3, bits=510, energy=3.0, phase=0.6, bias=5.0)]
    joined = lane.join_segments([pair[index] for index in order])
    assert joined["far_eye_height_mv"] == 150.0
    assert joined["model_height_error_pct"] == 5.0
    assert joined["prbs_errors"] == 3
    assert joined["prbs_bits"] == 1030
    assert joined["energy_pj_per_bit"] == pytest.approx(2.0)
    assert joined["far_decision_phase_ui"] == 0.6
    assert joined["model_height_bias_pct"] == 5.0
    first = order.index(0) + 1
    assert joined[f"far_eye_height_mv_segment{first}"] == 180.0
    assert joined[f"prbs_errors_segment{3 - first}"] == 3


def test_segments_with_a_missing_or_unknown_figure_are_refused():
    short = segment(150.0, 5.0)
    del short["far_eye_width_ui"]
    with pytest.raises(ValueError):
        lane.join_segments([segment(180.0, 2.0), short])
    extra = segment(150.0, 5.0)
    extra["new_figure"] = 1.0
    with pytest.raises(ValueError):
        lane.join_segments([extra, extra])
    with pytest.raises(ValueError):
        lane.join_segments([])


# ROUTED STREAM DELAY

def test_stream_delays_by_corner(tmp_path):
    path = tmp_path / "stream_delay.txt"
    path.write_text("# generated\nstream_clock_to_q_slow_ps = 310.1\n\nstream_clock_to_q_fast_ps = 138.4\n")
    delays = lane.read_stream_delays(path)
    assert delays == {"slow": 310.1, "fast": 138.4}
    assert lane.stream_delay_ps("ss", delays) == 310.1
    assert lane.stream_delay_ps("tt", delays) == 310.1
    assert lane.stream_delay_ps("ff", delays) == 138.4
    with pytest.raises(ValueError):
        lane.stream_delay_ps("nokit", delays)


@pytest.mark.parametrize("text", [
    "stream_clock_to_q_slow_ps = 310.1\n",
    "stream_clock_to_q_slow_ps = 138.4\nstream_clock_to_q_fast_ps = 310.1\n",
    "stream_clock_to_q_slow_ps = 310.1\nstream_clock_to_q_fast_ps = 138.4\nstream_clock_to_q_fast_ps = 138.4\n",
    "stream_clock_to_q_slow_ps = 310.1\nstream_clock_to_q_fast_ps = 0.1384 ns\n",
    "stream_clock_to_q_slow_ps = 310.1\nstream_clock_to_q_fast_ps = 138.4\nsetup_slack_ps = 3\n",
    "stream_clock_to_q_slow_ps = 3101\nstream_clock_to_q_fast_ps = 138.4\n",
])
def test_garbled_stream_delays_fail(tmp_path, text):
    path = tmp_path / "stream_delay.txt"
    path.write_text(text)
    with pytest.raises((ValueError, lane.flow_run.FlowError)):
        lane.read_stream_delays(path)


def test_missing_stream_delays_fail(tmp_path):
    with pytest.raises(lane.flow_run.FlowError):
        lane.read_stream_delays(tmp_path / "stream_delay.txt")


# FLOW CLOCK FIGURES

CONSTRAINT_TEXT = """# LAUNCH FLOP FIGURES
set launch_flop {
  slow {setup 16.2 hold 18.3 clock_to_q_min 94.5 clock_to_q_max 95.8}
  fast {setup  9.9 hold 12.3 clock_to_q_min 45.8 clock_to_q_max 46.7}
}

# CLOCK FIGURES
set clock_edges {
  slow {duty_error 6.95 quadrature_error 0.38 jitter 4.97}
  fast {duty_error 7.45 quadrature_error 0.43 jitter 5.10}
}

create_clock -name clock -period 500 [get_ports clock]
create_clock -name clock_270 -period 400 -waveform {250 500}
"""


def test_clock_edges_of_a_known_constraint_file():
    period, edges = lane.read_clock_edges(CONSTRAINT_TEXT)
    assert period == 500.0
    assert edges == {"slow": {"duty_error": 6.95, "quadrature_error": 0.38, "jitter": 4.97},
                     "fast": {"duty_error": 7.45, "quadrature_error": 0.43, "jitter": 5.10}}


def test_clock_edges_of_the_flow_constraint_file():
    period, edges = lane.read_clock_edges(lane.CONSTRAINT_FILE.read_text())
    assert period == 500.0 and set(edges) == {"slow", "fast"}


@pytest.mark.parametrize("old, new", [
    ("  fast {duty_error 7.45 quadrature_error 0.43 jitter 5.10}\n", ""),
    ("quadrature_error 0.38 ", ""),
    ("0.38", "0.3.8"),
    ("0.38", "0.38ps"),
    ("0.38", "-0.38"),
    ("jitter 4.97}", "jitter}"),
    ("  slow {duty_error", "  slow duty_error"),
    ("  fast {duty", "  slow {duty"),
    ("quadrature_error 0.43", "quadrature_error 0.43 duty_error 7.45"),
    ("quadrature_error 0.43", "skew_error 0.43"),
    ("set clock_edges {", "set clock_figures {"),
    ("  fast {duty_error 7.45 quadrature_error 0.43 jitter 5.10}\n}\n", "  fast {duty_error 7.45 quadrature_error 0.43 jitter 5.10}\n"),
    ("-name clock -period 500", "-name clock -period five"),
    ("create_clock -name clock -period 500 [get_ports clock]", ""),
])
def test_clock_edges_with_a_missing_or_garbled_figure_fail(old, new):
    assert old in CONSTRAINT_TEXT
    with pytest.raises(ValueError):
        lane.read_clock_edges(CONSTRAINT_TEXT.replace(old, new))


SLOW_EDGES = {"duty_error": 6.95, "quadrature_error": 0.38, "jitter": 4.97}


@pytest.mark.parametrize("duty, quadrature, duty_difference, quadrature_difference, worst", [
    (48.61, 0.38, 0.0, 0.0, 0.0),
    (51.5, -0.2, -0.55, 0.18, 0.55),
    (49.0, 0.5, 1.95, -0.12, 1.95),
    (50.2, -0.9, 5.95, -0.52, 5.95),
    (51.3, 1.9, 0.45, -1.52, 1.52),
])
def test_clock_error_figures_of_known_values(duty, quadrature, duty_difference, quadrature_difference, worst):
    found = lane.clock_error_figures(SLOW_EDGES, 500.0, duty, quadrature)
    assert found["constraint_duty_error_ps"] == 6.95 and found["constraint_quadrature_error_ps"] == 0.38
    assert found["converter_duty_error_ps"] == pytest.approx(abs(duty - 50) * 5, abs=1e-9)
    assert found["constraint_duty_error_difference_ps"] == pytest.approx(duty_difference, abs=1e-9)
    assert found["constraint_quadrature_error_difference_ps"] == pytest.approx(quadrature_difference, abs=1e-9)
    assert found["constraint_clock_error_ps"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("duty, quadrature", [(0.0, 0.4), (100.0, 0.4), (float("nan"), 0.4), (50.5, float("nan"))])
def test_clock_error_figures_refuse_a_stopped_or_garbled_clock(duty, quadrature):
    with pytest.raises(ValueError):
        lane.clock_error_figures(SLOW_EDGES, 500.0, duty, quadrature)


@pytest.mark.parametrize("process, duty_difference", [("ss", 6.95 - 7.5), ("ff", 7.45 - 7.5)])
def test_constraint_clock_step_compares_the_corner_of_the_run(tmp_path, monkeypatch, process, duty_difference):
    path = tmp_path / "constraint.sdc"
    path.write_text(CONSTRAINT_TEXT)
    monkeypatch.setattr(lane.simulate, "corner_process", lambda: process)
    found = lane.constraint_clock_figures(tmp_path, {"converter_duty_pct": 51.5, "divider_quadrature_error_ps": 0.4},
                                          path)
    assert found["constraint_duty_error_difference_ps"] == pytest.approx(duty_difference, abs=1e-9)


def test_constraint_clock_step_prints_nothing_at_the_typical_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.simulate, "corner_process", lambda: "tt")
    assert lane.constraint_clock_figures(tmp_path, {}, tmp_path / "missing.sdc") == {}


@pytest.mark.parametrize("missing", ["converter_duty_pct", "divider_quadrature_error_ps"])
def test_constraint_clock_step_without_an_input_fails(tmp_path, monkeypatch, missing):
    path = tmp_path / "constraint.sdc"
    path.write_text(CONSTRAINT_TEXT)
    monkeypatch.setattr(lane.simulate, "corner_process", lambda: "ss")
    figures = {"converter_duty_pct": 51.5, "divider_quadrature_error_ps": 0.4}
    del figures[missing]
    with pytest.raises(KeyError, match=missing):
        lane.constraint_clock_figures(tmp_path, figures, path)


# INPUTS

def lane_inputs(tmp_path):
    for name in ("far.txt", "steps.txt"):
        (tmp_path / name).write_text("time_s\n0\n")
    return {"chain_band": 1, "chain_vtune_v": 0.11, "trained_code_a": 105, "trained_code_b": 121, "register_tap_code": 15,
            "model_responses": str(tmp_path / "far.txt"), "model_steps": str(tmp_path / "steps.txt"),
            "model_bit_start_s": 1e-10, "model_unit_interval_ps": 62.6}


@pytest.fixture
def no_lane_decks(monkeypatch):
    calls = []
    monkeypatch.setattr(lane, "corner_vdd", lambda: 0.7)
    monkeypatch.setattr(lane, "compile_logic", lambda run_dir: calls.append("compile"))
    monkeypatch.setattr(lane.simulate, "side_by_side", lambda *args, **options: calls.append("decks"))
    return calls


@pytest.mark.parametrize("missing", lane.INPUTS)
def test_lane_without_an_input_figure_fails_before_any_deck(tmp_path, no_lane_decks, missing):
    figures = lane_inputs(tmp_path)
    del figures[missing]
    with pytest.raises(KeyError, match=missing):
        lane.run(tmp_path / "lane", figures)
    assert no_lane_decks == []


@pytest.mark.parametrize("table", ["model_responses", "model_steps"])
def test_lane_without_a_model_table_fails_before_any_deck(tmp_path, no_lane_decks, table):
    figures = lane_inputs(tmp_path)
    figures[table] = str(tmp_path / "missing.txt")
    with pytest.raises(FileNotFoundError):
        lane.run(tmp_path / "lane", figures)
    assert no_lane_decks == []


def test_lane_deck_runs_at_the_chain_tunings_band_and_vtune(tmp_path, monkeypatch):
    seen = []

    class Stop(Exception):
        pass

    def run_deck(deck, folder, params=None, **options):
        seen.append(params)
        raise Stop

    def compile_logic(run_dir):
        (run_dir / "lane_cosim.vvp").write_text("")

    monkeypatch.setattr(lane, "corner_vdd", lambda: 0.7)
    monkeypatch.setattr(lane, "compile_logic", compile_logic)
    monkeypatch.setattr(lane, "write_inputs", lambda *args, **options: None)
    monkeypatch.setattr(lane, "stream_delay_ps", lambda process, delays: 20.0)
    monkeypatch.setattr(lane, "read_stream_delays", lambda *args: {})
    monkeypatch.setattr(lane.simulate, "corner_process", lambda: "ss")
    monkeypatch.setattr(lane.simulate, "side_by_side", lambda calls, **options: [call() for call in calls])
    monkeypatch.setattr(lane.simulate, "run_deck", run_deck)
    with pytest.raises(Stop):
        lane.run(tmp_path / "lane", lane_inputs(tmp_path), segments=1)
    assert seen[0]["band"] == 1 and seen[0]["vtune"] == "0.110000"
