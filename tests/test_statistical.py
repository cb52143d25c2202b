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
        statistical.statistical_eye(flat_pulse(main=0.1), noise_rms=-1e-3)
    with pytest.raises(ValueError):
        statistical.statistical_eye(flat_pulse(main=0.1), jitter_rms=-1e-12)
    with pytest.raises(ValueError):
        statistical.statistical_eye(np.full(400, np.nan))
    with pytest.raises(ValueError):
        statistical.statistical_eye(flat_pulse(main=0.1), unit_interval=0.0)


# UNIT INTERVAL

def test_cursors_sit_one_given_unit_interval_apart():
    # A sinc pulse of 63 ps has every other cursor at zero only when they are taken 63 ps apart.
    measured = 63e-12
    time = np.arange(int(40 * measured / STEP)) * STEP
    pulse = 0.1 * np.sinc((time - 20 * measured) / measured)
    right = statistical.peak_distortion_eye(pulse, unit_interval=measured)
    nominal = statistical.peak_distortion_eye(pulse)
    assert right.height_v == pytest.approx(0.2, abs=1e-6) and right.centre_s == 0.0
    assert nominal.height_v < 0.2 - 0.02
    quiet = statistical.statistical_eye(pulse, noise_rms=0.0, jitter_rms=0.0, unit_interval=measured)
    assert quiet.height_v == pytest.approx(0.2, abs=5 * statistical.LEVEL_STEP)


def test_eye_width_is_counted_in_the_given_unit_interval():
    # A lone 30 ps bit with 10 ps edges is open over 40 ps less a step whatever the UI.
    time = np.arange(800) * STEP
    pulse = 0.1 * (np.clip((time - 100e-12) / 10e-12, 0, 1) - np.clip((time - 130e-12) / 10e-12, 0, 1))
    for unit_interval in (UI, 1.25 * UI):
        eye = statistical.statistical_eye(pulse, noise_rms=0.0, jitter_rms=0.0, unit_interval=unit_interval)
        assert eye.width_ui * unit_interval == pytest.approx(40e-12 - STEP, abs=0.6 * STEP)


# PEAK DISTORTION

def test_peak_distortion_height_is_main_less_every_other_cursor():
    # Cursors of 20 mV after and 5 mV before the main one, and an aggressor of 8 mV: the worst
    # one lies 33 mV below the 100 mV main cursor, and a zero as far above -100 mV.
    pulse = flat_pulse(main=0.1, post=0.02) + flat_pulse(main=0.005, start_ui=1)
    aggressor = flat_pulse(main=0.008)
    eye = statistical.peak_distortion_eye(pulse, [aggressor])
    assert eye.height_v == pytest.approx(2 * (0.1 - 0.02 - 0.005 - 0.008), abs=1e-12)
    swapped = statistical.peak_distortion_eye(pulse, [flat_pulse(main=-0.008)])
    assert swapped.height_v == pytest.approx(eye.height_v, abs=1e-12)


def test_peak_distortion_width_of_a_known_pulse():
    # A 100 mV box with 10 ps edges and a 40 mV post-cursor box. Over a fraction x of the rise the
    # worst one sits at 0.1 x - 0.1 (1 - x) - 0.04 x - 0.04 (1 - x) = 0.2 x - 0.14, open from 7 ps,
    # and over a fraction y of the fall at 0.06 - 0.12 y, open to 5 ps, so the eye is UI - 2 ps wide.
    pulse = flat_pulse(main=0.1, post=0.04)
    eye = statistical.peak_distortion_eye(pulse)
    assert eye.width_ui * UI == pytest.approx(UI - 2e-12, abs=1.1 * STEP)
    assert eye.height_v == pytest.approx(2 * (0.1 - 0.04), abs=1e-12)
    narrower = statistical.peak_distortion_eye(pulse, even_odd_s=8e-12)
    assert (eye.width_ui - narrower.width_ui) * UI == pytest.approx(4e-12, abs=1.1 * STEP)
    assert set(np.unique(eye.ber)) == {0.0, 1.0}


def test_closed_peak_distortion_eye_reads_zero():
    eye = statistical.peak_distortion_eye(flat_pulse(main=0.1, post=0.06), [flat_pulse(main=0.05)])
    assert eye.width_ui == 0.0 and eye.height_v == 0.0
    with pytest.raises(ValueError):
        statistical.peak_distortion_eye(-flat_pulse(main=0.1))
    with pytest.raises(ValueError):
        statistical.peak_distortion_eye(flat_pulse(main=0.1), even_odd_s=-1e-12)


@pytest.mark.parametrize("even_odd", [0.0, 6e-12])
def test_statistical_eye_meets_the_peak_distortion_limit(even_odd):
    pulse = flat_pulse(main=0.1, post=0.015) + flat_pulse(main=-0.006, start_ui=1)
    aggressors = [flat_pulse(main=0.004), flat_pulse(main=-0.003, start_ui=3)]
    limit = statistical.peak_distortion_eye(pulse, aggressors, even_odd, unit_interval=62.6e-12)
    eyes = [statistical.statistical_eye(pulse, aggressors, even_odd, jitter_rms=scale * 1e-12,
                                        noise_rms=scale * 1e-3, unit_interval=62.6e-12)
            for scale in (1.0, 0.1, 0.0)]
    heights = [eye.height_v for eye in eyes]
    widths = [eye.width_ui for eye in eyes]
    assert heights[0] < heights[1] <= heights[2] <= limit.height_v
    assert widths[0] < widths[1] <= widths[2] <= limit.width_ui
    # The level grid splits each of the handful of cursors between two bins, which costs the
    # statistical eye up to a bin a cursor.
    assert heights[2] == pytest.approx(limit.height_v, abs=8 * statistical.LEVEL_STEP)
    assert widths[2] == pytest.approx(limit.width_ui, abs=1.1 * STEP / 62.6e-12)
    assert eyes[2].centre_s == pytest.approx(limit.centre_s, abs=1.1 * STEP)


def test_longest_run_takes_the_longest_in_either_order():
    assert statistical.longest_run(np.array([1, 1, 0, 1, 1, 1, 0], bool)) == (3, 3)
    assert statistical.longest_run(np.array([1, 1, 1, 0, 1, 1, 0], bool)) == (0, 3)


# TAP CHOICE

def test_tap_search_takes_the_widest_in_either_order():
    narrow, wide = flat_pulse(main=0.1, post=0.05), flat_pulse(main=0.1, post=0.01)
    for pulses in ({0: narrow, 1: wide}, {0: wide, 1: narrow}):
        search = statistical.search_tap(lambda codes: {code: pulses[code] for code in codes},
                                        lambda pulse: statistical.statistical_eye(pulse, [], 0.0, unit_interval=UI),
                                        [0, 1], [0, 1])
        assert pulses[search.code] is wide
        assert search.eyes[search.code].width_ui > search.eyes[1 - search.code].width_ui


# TAP SEARCH

POST = 0.03


def tap_pulses(weights_mv):
    """Pulses whose post-cursor is POST less the tap weight of each code, short enough for quick eyes."""
    return {code: flat_pulse(main=0.1, post=POST - 1e-3 * weight, length_ui=5)
            for code, weight in enumerate(weights_mv)}


def searched(pulses, first=(0, 5, 10, 15)):
    calls = []

    def simulate_codes(codes):
        calls.append(list(codes))
        return {code: pulses[code] for code in codes}

    search = statistical.search_tap(simulate_codes, statistical.statistical_eye, range(16), first)
    return search, calls


def check_search(search, calls, pulses):
    simulated = [code for call in calls for code in call]
    assert calls[0] == [0, 5, 10, 15]
    assert len(simulated) == len(set(simulated)) == len(search.pulses) < 16
    assert search.code in search.pulses
    rank = statistical.tap_rank(search.eyes[search.code], search.code)
    for neighbour in (search.code - 1, search.code + 1):
        if 0 <= neighbour < 16:
            assert neighbour in search.pulses
            assert statistical.tap_rank(search.eyes[neighbour], neighbour) < rank
    assert not set(search.estimates) & {0, 5, 10, 15}


def test_search_finds_the_best_code_of_a_linear_tap():
    # 2.5 mV a code cancels the 30 mV post-cursor at code 12.
    pulses = tap_pulses(2.5 * np.arange(16))
    search, calls = searched(pulses)
    check_search(search, calls, pulses)
    assert search.code == search.estimate == 12
    assert sorted(search.pulses) == [0, 5, 10, 11, 12, 13, 15]


def test_search_walks_past_the_estimate_of_a_compressed_tap():
    # The weights compress above code 5, so the line from code 5 to code 10 puts the best code at
    # 9, but code 8 cancels the post-cursor best and code 9 overshoots.
    weights = [0, 4, 8, 12, 16, 20, 23, 26, 29.6, 31, 32, 33, 34, 35, 36, 37]
    pulses = tap_pulses(weights)
    search, calls = searched(pulses)
    check_search(search, calls, pulses)
    assert search.estimate == 9 and search.code == 8
    assert 7 in search.pulses and calls[-1] == [7]
    every = {code: statistical.statistical_eye(pulse) for code, pulse in pulses.items()}
    assert max(every, key=lambda code: statistical.tap_rank(every[code], code)) == 8


def test_search_keeps_to_simulated_codes_where_the_line_flatters():
    # Codes 6 to 9 miss their weights by far, so their interpolated eyes look better than any
    # simulated one, and the search must settle among the simulated codes.
    weights = [0, 3, 6, 9, 12, 24, 12, 13, 14, 15, 36, 39, 42, 45, 48, 51]
    search, calls = searched(tap_pulses(weights))
    simulated_best = max(search.eyes, key=lambda code: statistical.tap_rank(search.eyes[code], code))
    assert search.code == simulated_best in search.pulses
    best_estimate = search.estimates[search.estimate]
    assert statistical.tap_rank(best_estimate, search.estimate) > statistical.tap_rank(search.eyes[search.code],
                                                                                        search.code)
    assert search.code == 5


def test_search_refuses_first_codes_without_both_ends():
    pulses = tap_pulses(2.5 * np.arange(16))
    with pytest.raises(ValueError):
        searched(pulses, first=(0, 5, 10))
    with pytest.raises(ValueError):
        searched(pulses, first=(0, 5, 10, 15, 16))


def test_search_refuses_a_simulation_that_drops_a_code():
    pulses = tap_pulses(2.5 * np.arange(16))
    with pytest.raises(ValueError):
        statistical.search_tap(lambda codes: {code: pulses[code] for code in codes[1:]},
                               statistical.statistical_eye, range(16), (0, 5, 10, 15))


def test_interpolation_is_linear_in_code_between_simulated_codes():
    pulses = {0: np.zeros(4), 5: np.full(4, 1.0), 15: np.full(4, 3.0)}
    assert statistical.interpolated(pulses, 2) == pytest.approx(np.full(4, 0.4))
    assert statistical.interpolated(pulses, 12) == pytest.approx(np.full(4, 2.4))
    assert statistical.interpolated(pulses, 5) is pulses[5]
    with pytest.raises(ValueError):
        statistical.interpolated({0: np.zeros(4), 10: np.ones(4)}, 12)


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
    assert source.max() == pytest.approx(0.4)
    high = np.nonzero(source > 0.2)[0]
    assert (high[-1] - high[0] + 1) * STEP == pytest.approx(UI, abs=1.5 * STEP)
    rising = np.nonzero((source > 0.04) & (source < 0.36))[0]
    assert rising[rising < 100].size * STEP == pytest.approx(0.8 * 15e-12, abs=1.5 * STEP)
    longer = statistical.aggressor_source(400, 20e-12, unit_interval=70e-12)
    assert np.count_nonzero(longer > 0.2) * STEP == pytest.approx(70e-12, abs=1.5 * STEP)


def test_aggressor_source_is_the_bench_source():
    sys.path.insert(0, str(ROOT / "channel"))
    import aggressors
    assert statistical.AGGRESSOR_LEVEL == aggressors.LEVEL_VPPD == 0.4
    assert statistical.AGGRESSOR_EDGE == aggressors.EDGE_S == 15e-12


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
    responses = statistical.Responses({}, {0: closed}, [flat_pulse(main=0.001)] * 2, {}, 0.0, UI)
    eyes = {0: statistical.statistical_eye(closed, responses.crosstalk, 0.0, unit_interval=UI)}
    figures = bench_model.eye_figures(responses, 0.0, 0, eyes)
    assert figures["stat_eye_width_ui"] == 0.0
    assert "crosstalk_height_loss_pct" not in figures
    with pytest.raises(ValueError):
        bench_model.eye_figures(responses, 0.0, 3, eyes)


# MODEL STEP

MODEL_INPUTS = {"driver_band": 0, "driver_vtune_v": 0.11, "driver_tank_period_ps": 125.0, "driver_tank_rise_ns": 1.12,
                "even_odd_ps": 4.0, "retimer_drive_high_v": 0.65, "retimer_drive_swing_v": 0.33}


def bench_model_module():
    sys.path.insert(0, str(ROOT / "benches"))
    import bench_model
    return bench_model


@pytest.mark.parametrize("missing", sorted(MODEL_INPUTS))
def test_model_step_refuses_a_missing_input(tmp_path, missing):
    bench_model = bench_model_module()
    figures = dict(MODEL_INPUTS)
    del figures[missing]
    with pytest.raises(KeyError):
        bench_model.run(tmp_path, figures)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("worst_call", [1, 2])
def test_model_step_tables_carry_the_simulated_codes(tmp_path, monkeypatch, worst_call):
    # A lossless channel that halves the open-circuit source, and a compressed tap DAC.
    bench_model = bench_model_module()
    bench_driver = bench_model.bench_driver
    period = 124.6e-12
    weights = [0, 4, 8, 12, 16, 20, 23, 26, 29.6, 31, 32, 33, 34, 35, 36, 37]
    grid = bench_driver.pulse_grid(period)
    calls = []

    def pad_pulse(code):
        rise = np.clip(grid / 10e-12, 0, 1) - np.clip((grid - period / 2) / 10e-12, 0, 1)
        post = np.clip((grid - period / 2) / 10e-12, 0, 1) - np.clip((grid - period) / 10e-12, 0, 1)
        return 0.1 * rise + (POST - 1e-3 * weights[code]) * post

    def pulse_responses(run_dir, deck, codes):
        calls.append(list(codes))
        return grid, {code: pad_pulse(code) for code in codes}, -2.0 if len(calls) == worst_call else 0.3

    size = 1200
    steps = {"victim": np.full(size, 0.5), "a1": np.full(size, 0.002), "a2": np.full(size, -0.001)}
    monkeypatch.setattr(bench_driver, "pulse_deck", lambda run_dir, figures: bench_driver.PulseDeck(
        "0.110000", 0, bench_driver.data_levels(figures), period, 1.12e-9))
    monkeypatch.setattr(bench_driver, "pulse_responses", pulse_responses)
    monkeypatch.setattr(bench_model, "channel_steps", lambda run_dir, cscale, rscale: steps)
    monkeypatch.setattr(bench_model.simulate, "corner_param", lambda name: 1.0)
    figures = dict(MODEL_INPUTS)
    result = bench_model.run(tmp_path, figures)

    assert calls[0] == [0, 5, 10, 15]
    simulated = sorted(code for call in calls for code in call)
    code = result["tap_code"]
    assert {code - 1, code, code + 1} & set(range(16)) <= set(simulated)
    assert result["model_tap_codes_simulated"] == len(simulated) < 16
    assert result["model_unit_interval_ps"] == pytest.approx(62.3)
    assert len(calls) >= 2 and result["model_data_skew_ps"] == -2.0
    header = Path(figures["model_responses"]).read_text().split("\n")[0].split()
    assert header == ["time_s"] + [f"tap{code}" for code in simulated] + ["a1", "a2"]
    assert Path(figures["model_steps"]).is_file()
    pads = Path(tmp_path / bench_model.PAD_TABLE).read_text().split("\n")[0].split()
    assert pads == ["time_s"] + [f"tap{code}" for code in simulated]
