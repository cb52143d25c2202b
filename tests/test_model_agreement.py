import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import lane  # noqa: E402
import statistical  # noqa: E402
from test_lane import prbs7, synthetic_lane  # noqa: E402

UI = 62.5e-12
STEP = statistical.TIME_STEP
AMPLITUDE = 0.1
RISE_UIS = 0.3
SETTLE_BITS = 20


def trapezoid_pulse(start):
    """The synthetic lane's symbol: linear edges of RISE_UIS centred on the bit's two boundaries."""
    time = np.arange(int(4 * UI / STEP)) * STEP
    rise = RISE_UIS * UI
    up = np.clip((time - start + rise / 2) / rise, 0, 1)
    down = np.clip((time - start - UI + rise / 2) / rise, 0, 1)
    return AMPLITUDE * (up - down)


class PeakDistortion:
    """Stand-in for the model's peak-distortion eye that records its calls and returns a set height.

    The height is heights[k] for the aggressor phase whose crosstalk peaks latest but k."""

    def __init__(self, heights=(0.15,)):
        self.heights = list(heights)
        self.calls = []

    def __call__(self, victim, aggressors=(), even_odd_s=0.0, unit_interval=None):
        self.calls.append((np.array(victim), [np.array(pulse) for pulse in aggressors], even_odd_s, unit_interval))
        order = len(self.calls) - 1
        return statistical.StatisticalEye(None, None, None, 0.5, self.heights[order % len(self.heights)], 0.0)


@pytest.fixture
def peak_distortion(monkeypatch):
    fake = PeakDistortion()
    monkeypatch.setattr(statistical, "peak_distortion_eye", fake, raising=False)
    return fake


def agreement(tmp_path, scale, tap=3, levels=None, unit_interval_ps=62.6):
    bits = prbs7(400)
    wave = synthetic_lane(bits, delay_uis=5, amplitude=AMPLITUDE, rise_uis=RISE_UIS, settle_bits=SETTLE_BITS,
                          levels=levels)
    wave["far_p"], wave["far_n"] = 0.4 + scale * (wave["far_p"] - 0.4), 0.4 + scale * (wave["far_n"] - 0.4)
    _, decision = lane.evaluate(wave, bits, vdd=0.7, settle_bits=SETTLE_BITS, compared_bits=300)

    start = UI
    pulse = trapezoid_pulse(start)
    grid = np.arange(pulse.size) * STEP
    statistical.write_table(tmp_path / "far.txt", [grid, pulse], ["time_s", "tap3"])
    statistical.write_table(tmp_path / "steps.txt", [grid, grid, np.full(grid.size, 0.01), np.full(grid.size, 0.02)],
                            ["time_s", "victim", "a1", "a2"])
    for name in ("a1", "a2"):
        (tmp_path / f"{name}.pwl").write_text("0 0.35 0.35\n1e-6 0.35 0.35\n")
    figures = {"model_responses": str(tmp_path / "far.txt"), "model_steps": str(tmp_path / "steps.txt"),
               "register_tap_code": tap, "model_bit_start_s": start}
    if unit_interval_ps is not None:
        figures["model_unit_interval_ps"] = unit_interval_ps
    return lane.model_agreement(tmp_path, wave, bits, decision, figures)


def test_model_of_the_same_symbols_agrees(tmp_path, peak_distortion):
    result = agreement(tmp_path, 1.0)
    assert result["model_height_error_pct"] < 1.0
    assert result["model_waveform_rms_error_mv"] < 1.0
    assert result["model_eye_height_mv"] == pytest.approx(200.0, rel=0.02)


def test_transistor_eye_a_quarter_taller_reads_twenty_percent_low(tmp_path, peak_distortion):
    result = agreement(tmp_path, 1.25)
    assert result["model_height_error_pct"] == pytest.approx(20.0, abs=1.0)
    assert result["model_height_bias_pct"] == pytest.approx(-20.0, abs=1.0)


def test_missing_pulse_column_fails(tmp_path):
    bits = prbs7(400)
    wave = synthetic_lane(bits, delay_uis=5, amplitude=AMPLITUDE, rise_uis=RISE_UIS, settle_bits=SETTLE_BITS)
    _, decision = lane.evaluate(wave, bits, vdd=0.7, settle_bits=SETTLE_BITS, compared_bits=300)
    grid = np.arange(100) * STEP
    statistical.write_table(tmp_path / "far.txt", [grid, grid], ["time_s", "tap0"])
    figures = {"model_responses": str(tmp_path / "far.txt"), "model_steps": str(tmp_path / "far.txt"),
               "register_tap_code": 3, "model_bit_start_s": 0.0}
    with pytest.raises(ValueError):
        lane.model_agreement(tmp_path, wave, bits, decision, figures)


def test_garbled_aggressor_source_fails(tmp_path):
    path = tmp_path / "a1.pwl"
    path.write_text("0 0.35\n1e-9 0.35\n")
    with pytest.raises(ValueError):
        lane.read_aggressor_source(path)


def test_crosstalk_of_a_source_step_is_the_scaled_step_response():
    response = np.linspace(0, 0.01, 400)
    source_time = np.array([0.0, 50 * STEP, 50 * STEP + 1e-15, 1e-9])
    source = np.array([0.0, 0.0, 0.8, 0.8])
    time = np.arange(800) * STEP
    far = statistical.crosstalk_waveform(time, source_time, source, response)
    assert far[50 + 200] == pytest.approx(0.8 * response[200], rel=0.02)
    assert np.allclose(far[:50], 0)


def test_tap_code_read_back_from_a_log_as_a_float_names_its_column(tmp_path, peak_distortion):
    result = agreement(tmp_path, 1.0, tap=3.0)
    assert result["model_height_error_pct"] < 1.0


# EYES LABELLED BY THE BITS SENT

def test_model_and_transistor_eyes_take_the_labels_of_the_bits_sent(tmp_path, peak_distortion):
    bits = prbs7(400)
    wave = synthetic_lane(bits, delay_uis=5, amplitude=AMPLITUDE, rise_uis=RISE_UIS, settle_bits=SETTLE_BITS)
    result, decision = lane.evaluate(wave, bits, vdd=0.7, settle_bits=SETTLE_BITS, compared_bits=300)
    assert np.count_nonzero(decision.labels >= 0) > 300
    decided = np.nonzero(decision.labels >= 0)[0]
    assert np.array_equal(decision.labels[decided], bits[decided - result["prbs_latency_bits"]])


def test_crossed_bit_closes_the_transistor_eye_of_the_agreement(tmp_path, peak_distortion):
    bits = prbs7(400)
    levels = 2.0 * bits - 1.0
    lone_zero = [k for k in range(200, bits.size - 1) if bits[k - 1] == bits[k + 1] == 1 and bits[k] == 0][0]
    levels[lone_zero] = 0.05
    with pytest.raises(ValueError, match=r"transistor eye is closed \(-5"):
        agreement(tmp_path, 1.0, levels=levels)


@pytest.mark.parametrize("model, transistor, error, bias", [
    (0.12, 0.10, 20.0, 20.0), (0.08, 0.10, 20.0, -20.0), (0.10, 0.08, 25.0, 25.0), (-0.02, 0.10, 120.0, -120.0)])
def test_height_error_of_known_heights(model, transistor, error, bias):
    found = lane.height_error_pct(model, transistor)
    assert found == pytest.approx((error, bias), abs=1e-9)


@pytest.mark.parametrize("transistor", [-0.005, 0.0, float("nan")])
def test_height_error_fails_on_a_closed_or_garbled_transistor_eye(transistor):
    with pytest.raises(ValueError):
        lane.height_error_pct(0.2, transistor)
    with pytest.raises(ValueError):
        lane.height_error_pct(float("nan"), 0.1)


# PEAK DISTORTION

def test_peak_distortion_margin_is_the_model_eye_less_the_bound(tmp_path, peak_distortion):
    result = agreement(tmp_path, 1.0, unit_interval_ps=62.6)
    assert result["model_peak_distortion_height_mv"] == pytest.approx(150.0)
    assert result["model_peak_distortion_margin_mv"] == pytest.approx(result["model_eye_height_mv"] - 150.0)
    victim, aggressors, even_odd, unit_interval = peak_distortion.calls[0]
    assert unit_interval == pytest.approx(62.6e-12)
    assert even_odd == 0.0
    assert np.array_equal(victim, trapezoid_pulse(UI))
    assert len(aggressors) == 2 and max(aggressors[1]) == pytest.approx(2 * max(aggressors[0]), rel=1e-6)


@pytest.mark.parametrize("heights", [(0.19, 0.17, 0.12, 0.18), (0.12, 0.18, 0.19, 0.17)])
def test_peak_distortion_takes_the_worst_aggressor_phase_in_either_order(heights, monkeypatch):
    fake = PeakDistortion(heights)
    monkeypatch.setattr(statistical, "peak_distortion_eye", fake, raising=False)
    pulse = trapezoid_pulse(UI)
    steps = {name: np.full(pulse.size, level) for name, level in (("a1", 0.01), ("a2", 0.02))}
    height = lane.peak_distortion_height(pulse, steps, UI, 62.6e-12, phases=8)
    assert height == pytest.approx(0.12)
    assert len(fake.calls) == 8
    peaks = [int(np.argmax(aggressors[0])) for _, aggressors, _, _ in fake.calls]
    assert peaks == sorted(peaks) and peaks[-1] - peaks[0] == pytest.approx(7 / 8 * 62.6e-12 / STEP, abs=4)


def test_missing_model_unit_interval_fails(tmp_path, peak_distortion):
    with pytest.raises(KeyError):
        agreement(tmp_path, 1.0, unit_interval_ps=None)


def test_model_unit_interval_in_seconds_fails(tmp_path, peak_distortion):
    with pytest.raises(ValueError):
        agreement(tmp_path, 1.0, unit_interval_ps=62.6e-12)


def test_peak_distortion_without_a_finite_height_fails(monkeypatch):
    monkeypatch.setattr(statistical, "peak_distortion_eye", PeakDistortion((float("nan"),)), raising=False)
    pulse = trapezoid_pulse(UI)
    steps = {name: np.full(pulse.size, 0.01) for name in ("a1", "a2")}
    with pytest.raises(ValueError):
        lane.peak_distortion_height(pulse, steps, UI, 62.5e-12)
