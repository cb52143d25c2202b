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


def agreement(tmp_path, scale, tap=3):
    bits = prbs7(400)
    wave = synthetic_lane(bits, delay_uis=5, amplitude=AMPLITUDE, rise_uis=RISE_UIS, settle_bits=SETTLE_BITS)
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
    return lane.model_agreement(tmp_path, wave, bits, decision, figures)


def test_model_of_the_same_symbols_agrees(tmp_path):
    result = agreement(tmp_path, 1.0)
    assert result["model_height_error_pct"] < 1.0
    assert result["model_waveform_rms_error_mv"] < 1.0


def test_transistor_eye_a_quarter_taller_reads_twenty_percent_low(tmp_path):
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


def test_tap_code_read_back_from_a_log_as_a_float_names_its_column(tmp_path):
    result = agreement(tmp_path, 1.0, tap=3.0)
    assert result["model_height_error_pct"] < 1.0
