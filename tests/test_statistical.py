import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import statistical  # noqa: E402

STEP = statistical.TIME_STEP
UI = statistical.UNIT_INTERVAL
SIGMA = statistical.NOISE_RMS


def flat_pulse(main=0.1, post=0.0, length_ui=8, start_ui=2):
    """A pulse that holds main over its own UI and post over the next, with 10 ps linear edges."""
    time = np.arange(int(length_ui * UI / STEP)) * STEP
    start = start_ui * UI

    def box(level, begin):
        rise = np.clip((time - begin) / 10e-12, 0, 1)
        fall = np.clip((time - begin - UI) / 10e-12, 0, 1)
        return level * (rise - fall)

    return box(main, start) + box(post, start + UI)


def top_margin(weight=1.0):
    """Distance from a level of the given probability to where its Gaussian noise reaches the target.

    Half the error rate comes from each symbol value."""
    return -SIGMA * ndtri(2 * statistical.TARGET_BER / weight)


# SYMBOL SUMS

def test_two_symbols_give_four_equal_levels():
    levels = np.arange(-100, 101) * statistical.LEVEL_STEP
    pmf = np.zeros(levels.size)
    pmf[100] = 1.0
    pmf = statistical.add_symbol(pmf, 3e-3)
    pmf = statistical.add_symbol(pmf, 1e-3)
    for level in (-4e-3, -2e-3, 2e-3, 4e-3):
        assert pmf[int(round(level / statistical.LEVEL_STEP)) + 100] == pytest.approx(0.25)
    assert pmf.sum() == pytest.approx(1.0)


def test_fractional_cursor_keeps_its_mean_square():
    levels = np.arange(-100, 101) * statistical.LEVEL_STEP
    pmf = np.zeros(levels.size)
    pmf[100] = 1.0
    pmf = statistical.add_symbol(pmf, 2.35e-3)
    assert pmf.sum() == pytest.approx(1.0)
    assert np.sum(pmf * np.abs(levels)) == pytest.approx(2.35e-3, abs=1e-9)


def test_dual_dirac_kernel_places_half_at_each_side():
    kernel = statistical.dual_dirac_kernel(4 * STEP, STEP)
    assert kernel.sum() == pytest.approx(1.0)
    centre = kernel.size // 2
    assert kernel[centre - 2] == pytest.approx(0.5) and kernel[centre + 2] == pytest.approx(0.5)


# EYE

def test_clean_pulse_height_is_twice_main_less_noise():
    eye = statistical.statistical_eye(flat_pulse(main=0.1))
    assert eye.height_v == pytest.approx(2 * (0.1 - top_margin()), abs=0.4e-3)


def test_post_cursor_closes_the_eye_by_twice_its_size():
    clean = statistical.statistical_eye(flat_pulse(main=0.1))
    isi = statistical.statistical_eye(flat_pulse(main=0.1, post=0.02))
    assert clean.height_v - isi.height_v == pytest.approx(0.04, abs=0.4e-3)


def test_aggressor_costs_twice_its_cursor_in_either_order():
    victim = flat_pulse(main=0.1)
    small, large = flat_pulse(main=0.005), flat_pulse(main=0.01)
    clean = statistical.statistical_eye(victim)
    both = statistical.statistical_eye(victim, [small, large])
    swapped = statistical.statistical_eye(victim, [large, small])
    # The worst level, 15 mV down, holds a quarter of the symbols, so its noise margin is smaller.
    assert clean.height_v - both.height_v == pytest.approx(0.03 + 2 * (top_margin(0.25) - top_margin()), abs=0.3e-3)
    assert both.height_v == pytest.approx(swapped.height_v)


def test_even_odd_narrows_the_eye_by_half_its_size():
    pulse = flat_pulse(main=0.1)
    without = statistical.statistical_eye(pulse)
    with_even_odd = statistical.statistical_eye(pulse, even_odd_s=8e-12)
    assert (without.width_ui - with_even_odd.width_ui) * UI == pytest.approx(4e-12, abs=1.1 * STEP)


def test_eye_centre_follows_the_pulse_not_the_grid():
    late = np.concatenate([np.zeros(40), flat_pulse(main=0.1)[:-40]])
    assert statistical.statistical_eye(late).centre_s == pytest.approx(
        statistical.statistical_eye(flat_pulse(main=0.1)).centre_s, abs=STEP)


def test_closed_eye_reads_zero():
    eye = statistical.statistical_eye(flat_pulse(main=0.1), [flat_pulse(main=0.06), flat_pulse(main=0.06)])
    assert eye.width_ui == 0.0 and eye.height_v == 0.0


def test_negative_pulse_or_bad_noise_fails():
    with pytest.raises(ValueError):
        statistical.statistical_eye(-flat_pulse(main=0.1))
    with pytest.raises(ValueError):
        statistical.statistical_eye(flat_pulse(main=0.1), noise_rms=0.0)
    with pytest.raises(ValueError):
        statistical.statistical_eye(np.full(400, np.nan))


def test_longest_run_takes_the_longest_in_either_order():
    assert statistical.longest_run(np.array([1, 1, 0, 1, 1, 1, 0], bool)) == (3, 3)
    assert statistical.longest_run(np.array([1, 1, 1, 0, 1, 1, 0], bool)) == (0, 3)


# TAP CHOICE

def test_best_tap_is_the_widest_in_either_order():
    narrow, wide = flat_pulse(main=0.1, post=0.05), flat_pulse(main=0.1, post=0.01)
    for pulses in ({0: narrow, 1: wide}, {0: wide, 1: narrow}):
        responses = statistical.Responses({}, pulses, [], {}, 0.0)
        best, eyes = statistical.best_tap(responses, 0.0)
        assert pulses[best] is wide
        assert eyes[best].width_ui > eyes[1 - best].width_ui


# CHANNEL AND SUPERPOSITION

def test_source_step_through_channel_returns_the_step_response():
    response = np.linspace(0, 0.45, 500)
    source = np.concatenate([np.zeros(50), np.ones(450)])
    far = statistical.through_channel(source, response)
    assert np.allclose(far[50:], response[:450])
    assert np.allclose(far[:50], 0)


def test_thevenin_of_a_flat_pad_is_twice_the_pad():
    pad = np.full(100, 0.2)
    assert np.allclose(statistical.thevenin_source(pad, 50, 50, 150e-15), 0.4)
    ramp = np.arange(100) * 1e-3
    source = statistical.thevenin_source(ramp, 50, 50, 150e-15)
    assert source[50] == pytest.approx(2 * ramp[50] + 50 * 150e-15 * 1e-3 / STEP)


def test_superposed_symbols_add_with_their_signs():
    pulse = np.zeros(400)
    pulse[100:225] = 1.0
    time = np.arange(2000) * STEP
    wave = statistical.superposed(time, [1, -1], [0.0, UI], pulse, 100 * STEP)
    assert wave[60] == pytest.approx(1.0)
    assert wave[60 + 125] == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        statistical.superposed(time, [1, 0], [0.0, UI], pulse, 0.0)


def test_aggressor_source_is_one_bit_with_its_edges():
    source = statistical.aggressor_source(400, 20e-12)
    assert source.max() == pytest.approx(statistical.AGGRESSOR_LEVEL)
    high = np.nonzero(source > statistical.AGGRESSOR_LEVEL / 2)[0]
    assert (high[-1] - high[0] + 1) * STEP == pytest.approx(UI, abs=1.5 * STEP)


# TABLES

def test_table_round_trip_and_bad_tables_fail(tmp_path):
    path = tmp_path / "table.txt"
    statistical.write_table(path, [np.arange(3.0), np.ones(3)], ["time_s", "tap0"])
    assert np.allclose(statistical.read_table(path, ["tap0"])["tap0"], 1.0)
    with pytest.raises(ValueError):
        statistical.read_table(path, ["tap1"])
    path.write_text("time_s tap0\n0 1\n1\n")
    with pytest.raises(ValueError):
        statistical.read_table(path, ["tap0"])
    with pytest.raises(FileNotFoundError):
        statistical.read_table(tmp_path / "missing.txt", ["tap0"])


def test_closed_quiet_eye_prints_no_crosstalk_loss():
    sys.path.insert(0, str(ROOT / "benches"))
    import bench_model
    closed = sum(np.roll(flat_pulse(main=0.1), shift * int(UI / STEP)) for shift in range(3))
    responses = statistical.Responses({}, {0: closed}, [flat_pulse(main=0.001)] * 2, {}, 0.0)
    figures = bench_model.eye_figures(responses, 0.0)
    assert figures["stat_eye_width_ui"] == 0.0
    assert "crosstalk_height_loss_pct" not in figures
