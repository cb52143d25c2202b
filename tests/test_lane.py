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


def synthetic_lane(bits, delay_uis, amplitude=0.1, supply=-0.02, settle_bits=20):
    """Tank clock, far end carrying bits from delay_uis on, and a constant supply current."""
    step = 1e-12
    total = settle_bits + bits.size + 10
    time = np.arange(0, total * UI, step)
    clock = 0.3 * np.sin(2 * np.pi * 8e9 * time)
    index = np.floor(time / UI - delay_uis).astype(int)
    level = np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)
    far = amplitude * (2 * level - 1)
    return {
        "time": time, "ckp": 0.35 + clock / 2, "ckn": 0.35 - clock / 2,
        "far_p": 0.4 + far / 2, "far_n": 0.4 - far / 2,
        "pad_p": 0.4 + far / 2, "pad_n": 0.4 - far / 2,
        "supply": np.full(time.shape, supply),
    }


def test_clean_link_has_no_errors_and_known_figures():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3)
    result = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["prbs_errors"] == 0
    assert result["prbs_bits"] >= 300
    assert result["far_eye_height_mv"] == pytest.approx(200.0, rel=0.02)
    assert result["far_eye_width_ui"] > 0.9
    assert result["energy_pj_per_bit"] == pytest.approx(0.02 * 0.7 / 16e9 * 1e12, rel=1e-3)
    assert result["lane_bit_rate_gbps"] == pytest.approx(16.0, rel=1e-3)


def test_inverted_far_end_is_all_errors():
    sent = prbs7(400)
    wave = synthetic_lane(sent, delay_uis=7.3)
    wave["far_p"], wave["far_n"] = wave["far_n"], wave["far_p"]
    result = lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=300)
    assert result["prbs_errors"] > 100


def test_too_few_bits_fail():
    sent = prbs7(200)
    wave = synthetic_lane(sent, delay_uis=3.3)
    with pytest.raises(ValueError):
        lane.evaluate(wave, sent, vdd=0.7, settle_bits=20, compared_bits=1000)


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
