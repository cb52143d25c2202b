import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402

PERIOD = 125e-12
STEP = 3.90625e-12


def square(time, edges, first_level=0.0, high=1.0):
    """Square wave toggling at each edge time, with 2 ps linear ramps."""
    level = np.full(time.shape, first_level)
    for index, edge in enumerate(edges):
        value = high if (index % 2 == 0) == (first_level == 0.0) else 0.0
        ramp = np.clip((time - edge + 1e-12) / 2e-12, 0.0, 1.0)
        level = level + (value - level) * ramp * (time >= edge - 1e-12)
    return level


def test_wrapped_keeps_sign_and_folds():
    assert chain.wrapped(10e-12) == pytest.approx(10e-12)
    assert chain.wrapped(-10e-12) == pytest.approx(-10e-12)
    assert chain.wrapped(120e-12) == pytest.approx(-5e-12)


@pytest.mark.parametrize("shift", [12e-12, -20e-12])
def test_transition_offsets_known_shift(shift):
    time = np.arange(0, 3e-9, 0.25e-12)
    clock_rise = np.arange(0, 3e-9, PERIOD)
    data = square(time, np.arange(250e-12, 2.9e-9, 250e-12) + shift) - 0.5
    offset, count = chain.transition_offsets(time, data, clock_rise, 0.5e-9, 2.5e-9)
    assert offset == pytest.approx(shift, abs=0.3e-12)
    assert count == 8


def test_transition_offsets_without_transitions_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        chain.transition_offsets(time, np.full(time.shape, 0.3), np.arange(0, 1e-9, PERIOD), 0.1e-9, 0.9e-9)


def linear_offsets(codes, flip):
    return [chain.wrapped((code - flip) * STEP) for code in codes]


def test_flip_code_between_measured_codes():
    codes = [8, 14, 20, 26, 32]
    flip, slope = chain.flip_code(codes, linear_offsets(codes, 20.3), centre=20)
    assert flip == pytest.approx(20.3, abs=0.01)
    assert slope == pytest.approx(STEP, rel=1e-6)


def test_flip_code_takes_the_alias_nearest_the_centre():
    codes = [38, 44, 50, 56, 62]
    flip, _ = chain.flip_code(codes, linear_offsets(codes, 20.3), centre=50)
    assert flip == pytest.approx(52.3, abs=0.01)
    flip, _ = chain.flip_code(codes, linear_offsets(codes, 20.3), centre=30)
    assert flip == pytest.approx(20.3, abs=0.01)


def test_flip_code_outside_the_measured_codes_is_extrapolated():
    codes = [0, 6, 12, 18, 24]
    flip, _ = chain.flip_code(codes, linear_offsets(codes, 28.0), centre=26)
    assert flip == pytest.approx(28.0, abs=0.01)


def test_flip_code_rejects_a_falling_offset_and_garbled_input():
    codes = [8, 14, 20, 26, 32]
    falling = [-offset for offset in linear_offsets(codes, 20.3)]
    with pytest.raises(ValueError):
        chain.flip_code(codes, falling, centre=20)
    with pytest.raises(ValueError):
        chain.flip_code(codes, linear_offsets(codes, 20.3)[:-1], centre=20)
    with pytest.raises(ValueError):
        chain.flip_code(codes[::-1], linear_offsets(codes, 20.3), centre=20)
    with pytest.raises(ValueError):
        chain.flip_code(codes, [np.nan] * 5, centre=20)


def test_centre_code_lands_on_the_launch_target():
    phases = np.arange(128) * STEP
    code = chain.centre_code(phases, 300e-12)
    assert code == 75
    code = chain.centre_code(phases, 50e-12)
    assert code == 11
    with pytest.raises(ValueError):
        chain.centre_code(phases[:-1], 50e-12)


def test_launch_margin_known_answer():
    time = np.arange(0, 3e-9, 0.25e-12)
    wave = {
        "pa0": 0.7 * square(time, np.arange(300e-12, 3e-9, 250e-12)),
        "dn0": 0.7 * square(time, np.arange(180e-12, 3e-9, 500e-12)),
    }
    margin = chain.launch_margin(time, wave, 1.0e-9, 2.0e-9)
    assert margin == pytest.approx(120e-12, abs=0.5e-12)


def test_sampler_votes_sign():
    time = np.arange(0, 3e-9, 0.25e-12)
    clock_rise = np.arange(0, 3e-9, PERIOD)
    edges = np.arange(250e-12, 2.9e-9, 250e-12)
    early = square(time, edges - 10e-12) - 0.5
    late = square(time, edges + 10e-12) - 0.5
    sampled_early = 0.7 * square(time, edges + 20e-12)
    sampled_late = 0.7 * square(time, edges + 125e-12 + 20e-12)
    assert all(vote == 1 for vote in chain.sampler_votes(time, early, sampled_early, clock_rise, 0.5e-9, 2.5e-9, 0.7))
    assert all(vote == -1 for vote in chain.sampler_votes(time, late, sampled_late, clock_rise, 0.5e-9, 2.5e-9, 0.7))
