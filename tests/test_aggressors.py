import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from channel import aggressors  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12


def victim_prbs7(count):
    state = [1] * 7
    bits = []
    for _ in range(count):
        bit = state[-6] ^ state[-7]
        state = state[1:] + [bit]
        bits.append(bit)
    return np.array(bits)


def load(path):
    time, positive, negative = np.loadtxt(path, unpack=True)
    return time, positive, negative


# WAVEFORM

def test_known_stream_corners():
    time, level = aggressors.differential_waveform([1, 1, 0, 1], start=100e-12, amplitude=0.4)
    expected_time = [0, 100, 115, 225, 240, 287.5, 302.5, 350]
    expected_level = [0, 0, 0.4, 0.4, -0.4, -0.4, 0.4, 0.4]
    assert time * 1e12 == pytest.approx(expected_time)
    assert level == pytest.approx(expected_level)


def test_levels_and_common_mode(tmp_path):
    path = tmp_path / "a1.pwl"
    aggressors.write_pwl(path, "a1", length=200, start=50e-12, common_mode=0.3)
    time, positive, negative = load(path)
    differential = positive - negative
    assert (positive + negative) / 2 == pytest.approx(np.full(len(time), 0.3))
    assert set(np.round(differential, 9)) == {-0.4, 0.0, 0.4}
    assert np.all(differential[time > 50e-12 + EDGE] != 0)


def test_default_source_is_the_stated_one(tmp_path):
    assert (aggressors.LEVEL_VPPD, aggressors.EDGE_S, aggressors.COMMON_MODE_V) == (0.4, 15e-12, 0.35)
    path = tmp_path / "a1.pwl"
    aggressors.write_pwl(path, "a1", length=40, start=0)
    time, positive, negative = load(path)
    assert (positive + negative) / 2 == pytest.approx(np.full(len(time), 0.35))
    # 0.2 V a side of the 0.4 Vppd launched into the line, twice that open circuit
    assert np.max(positive - negative) == pytest.approx(0.4)
    ramps = np.diff(time)[np.diff(positive - negative) != 0]
    assert ramps == pytest.approx(np.full(len(ramps), 15e-12))


def test_edges_start_on_bit_boundaries(tmp_path):
    path = tmp_path / "a2.pwl"
    start = 40e-12
    bits = aggressors.write_pwl(path, "a2", length=300, start=start)
    time, positive, negative = load(path)
    differential = positive - negative

    changes = np.flatnonzero(np.diff(differential) != 0)
    ramp_start, ramp_end = time[changes], time[changes + 1]
    assert ramp_end - ramp_start == pytest.approx(np.full(len(changes), EDGE))
    expected = [start] + [start + k * UI for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    assert ramp_start == pytest.approx(np.array(expected))
    assert np.sign(differential[changes + 1]) == pytest.approx(
        [1 if bits[round((t - start) / UI)] else -1 for t in ramp_start])


def test_launched_swing_into_matched_load(tmp_path):
    path = tmp_path / "a1.pwl"
    bits = aggressors.write_pwl(path, "a1", length=16, start=0)
    deck = "\n".join([
        "aggressor source into 50 ohm a leg",
        aggressors.filesource_card("aggressor", path, "source_p", "source_n"),
        "Rsource_p source_p line_p 50",
        "Rsource_n source_n line_n 50",
        "Rload_p line_p 0 50",
        "Rload_n line_n 0 50",
        ".control",
        "set num_threads=1",
        "tran 1p 1n",
        "let launched = v(line_p) - v(line_n)",
        "wrdata out.txt launched",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    time, launched = np.loadtxt(tmp_path / "out.txt", unpack=True)
    for index, bit in enumerate(bits):
        middle = (index + 0.5) * UI
        assert np.interp(middle, time, launched) == pytest.approx(0.2 if bit else -0.2, abs=1e-3)


# SEQUENCES

def test_prbs15_is_maximal_and_balanced():
    bits = aggressors.prbs(15, 2 * 32767, 1)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    assert not np.array_equal(bits[:1000], bits[1:1001])


def test_same_seed_repeats_and_new_seed_differs(tmp_path):
    first = aggressors.write_pwl(tmp_path / "one.pwl", "a1", 500, 0)
    second = aggressors.write_pwl(tmp_path / "two.pwl", "a1", 500, 0)
    third = aggressors.write_pwl(tmp_path / "three.pwl", "a1", 500, 0, seed=0x1234)
    assert np.array_equal(first, second)
    assert (tmp_path / "one.pwl").read_bytes() == (tmp_path / "two.pwl").read_bytes()
    assert not np.array_equal(first, third)


def test_skip_carries_on_the_sequence(tmp_path):
    whole = aggressors.write_pwl(tmp_path / "whole.pwl", "a2", 700, 0)
    later = aggressors.write_pwl(tmp_path / "later.pwl", "a2", 400, 0, skip=300)
    assert np.array_equal(later, whole[300:])
    assert not np.array_equal(later, whole[:400])


def test_aggressors_are_distinct_and_uncorrelated(tmp_path):
    written = aggressors.write_aggressors(tmp_path, 4000, 0)
    first, second = (2 * written[name][1].astype(float) - 1 for name in ("a1", "a2"))
    victim = 2 * victim_prbs7(4000 + 127).astype(float) - 1
    assert set(written) == {"a1", "a2"}
    assert not np.array_equal(first, second)
    assert abs(np.mean(first * second)) < 0.05
    for shift in range(127):
        assert abs(np.mean(first * victim[shift:shift + 4000])) < 0.1
        assert abs(np.mean(second * victim[shift:shift + 4000])) < 0.1


# BAD ARGUMENTS

@pytest.mark.parametrize("arguments", [
    dict(length=0), dict(length=2.5), dict(start=-1e-12), dict(seed=0), dict(seed=1 << 15),
    dict(aggressor="a3"), dict(swing=0), dict(edge_time=UI), dict(edge_time=0), dict(skip=-1), dict(skip=1.5),
])
def test_write_pwl_rejects_bad_arguments(tmp_path, arguments):
    options = dict(path=tmp_path / "bad.pwl", aggressor="a1", length=10, start=0)
    options.update(arguments)
    with pytest.raises(ValueError):
        aggressors.write_pwl(**options)
    assert not (tmp_path / "bad.pwl").exists()


def test_victim_prbs7_is_refused():
    with pytest.raises(ValueError):
        aggressors.prbs(7, 100, 1)


def test_garbled_bits_are_refused():
    with pytest.raises(ValueError):
        aggressors.differential_waveform([1, 0, 2], start=0)
    with pytest.raises(ValueError):
        aggressors.differential_waveform([], start=0)
