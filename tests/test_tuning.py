import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tuning  # noqa: E402

TARGET = 8e9


def recorded(law):
    runs = []

    def frequency_at(vtune):
        runs.append(vtune)
        return law(vtune)

    return frequency_at, runs


# KNOWN LAWS

def test_linear_law_lands_on_its_vtune():
    frequency_at, runs = recorded(lambda v: 7.2e9 + 4e9 * v)
    tuned = tuning.tune(frequency_at, TARGET, (0.0, 0.7))
    assert tuned.vtune == pytest.approx(0.2, abs=1e-6)
    assert tuned.frequency_hz == pytest.approx(TARGET, rel=1e-6)
    assert runs[:2] == [0.0, 0.7] and len(runs) == 3


@pytest.mark.parametrize("law", [
    lambda v: 7.1e9 + 2.0e9 * np.tanh(v / 0.3),
    lambda v: 9.1e9 - 2.0e9 * np.tanh(v / 0.3),
    lambda v: 7.0e9 + 3.0e9 * np.sqrt(v),
    lambda v: 9.0e9 - 3.0e9 * np.sqrt(v),
], ids=["rising", "falling", "rising root", "falling root"])
def test_curved_laws_of_both_slopes_meet_the_target(law):
    frequency_at, runs = recorded(law)
    tuned = tuning.tune(frequency_at, TARGET, (0.0, 0.7))
    assert law(tuned.vtune) == pytest.approx(TARGET, rel=tuning.PRECISION)
    assert tuned.error == pytest.approx(law(tuned.vtune) / TARGET - 1)
    assert tuned.vtune in runs
    assert len(runs) <= 2 + tuning.STEPS


def test_result_is_a_measured_point_not_the_next_guess():
    law = lambda v: 7.1e9 + 2.0e9 * np.tanh(v / 0.3)
    frequency_at, runs = recorded(law)
    tuned = tuning.tune(frequency_at, TARGET, (0.0, 0.7), steps=4, precision=0.0)
    assert len(runs) == 6 and tuned.vtune == runs[-1]
    assert tuned.frequency_hz == law(tuned.vtune)
    assert abs(tuned.error) > 1e-4


# FAILURES

@pytest.mark.parametrize("law", [
    lambda v: 8.2e9 + 1e9 * v,
    lambda v: 7.0e9 + 1e9 * v,
    lambda v: 7.9e9 - 1e9 * v,
    lambda v: 9.0e9 - 1e9 * v,
], ids=["rising above", "rising below", "falling below", "falling above"])
def test_target_outside_the_range_raises(law):
    with pytest.raises(tuning.TuningError):
        tuning.tune(law, TARGET, (0.0, 0.7))


def test_target_just_outside_the_range_raises_though_an_end_is_close():
    with pytest.raises(tuning.TuningError):
        tuning.tune(lambda v: 7.0e9 + 1.42e9 * v, TARGET, (0.0, 0.7))


def test_a_tank_that_hops_across_the_target_raises():
    law = lambda v: 7.9e9 if v < 0.35 else 8.1e9
    with pytest.raises(tuning.TuningError):
        tuning.tune(law, TARGET, (0.0, 0.7))


def test_too_few_steps_for_a_steep_law_raise():
    law = lambda v: 7.0e9 + 2.0e9 * np.tanh((v - 0.6) / 0.01) / 2 + 1e9
    frequency_at, runs = recorded(law)
    with pytest.raises(tuning.TuningError):
        tuning.tune(frequency_at, TARGET * 1.002, (0.0, 0.7), steps=2)
    assert len(runs) == 4
    assert tuning.tune(law, TARGET * 1.002, (0.0, 0.7), steps=40).error == pytest.approx(0.0, abs=tuning.TOLERANCE)


@pytest.mark.parametrize("value", [0.0, -8e9, np.nan])
def test_a_dead_tank_raises(value):
    with pytest.raises(tuning.TuningError):
        tuning.tune(lambda v: value if v > 0.5 else 7e9, TARGET, (0.0, 0.7))


def test_an_empty_range_or_no_steps_raise():
    with pytest.raises(ValueError):
        tuning.tune(lambda v: 8e9, TARGET, (0.7, 0.0))
    with pytest.raises(ValueError):
        tuning.tune(lambda v: 8e9, TARGET, (0.0, 0.7), steps=0)


# CHECK

def test_check_in_both_directions():
    assert tuning.check(8.03e9, TARGET) == pytest.approx(0.00375)
    assert tuning.check(7.97e9, TARGET) == pytest.approx(-0.00375)
    for frequency in (8.05e9, 7.95e9, np.nan, 0.0):
        with pytest.raises(tuning.TuningError):
            tuning.check(frequency, TARGET)


# KNOWN POINTS

def test_known_points_are_not_run_again_and_narrow_the_bracket():
    law = lambda v: 7.1e9 + 2.0e9 * np.tanh(v / 0.3)
    first = tuning.tune(law, TARGET, (0.0, 0.7))
    frequency_at, runs = recorded(law)
    again = tuning.tune(frequency_at, TARGET * 1.004, (0.0, 0.7), known=first.points)
    assert 0.0 not in runs and 0.7 not in runs and 1 <= len(runs) <= 3
    assert law(again.vtune) == pytest.approx(TARGET * 1.004, rel=tuning.PRECISION)
    assert again.points[:len(first.points)] == first.points


# FOLLOWING A CHEAPER RUN OF THE SAME TANK

def cheap_law(offset=0.0, slope=1.0):
    """A short run's law and a bench whose tank sits offset (Hz) from it."""
    def law(v):
        return 8.0e9 + slope * 1.5e9 * np.tanh((v - 0.2) / 0.3)
    return law, (lambda v: law(v) + offset)


@pytest.mark.parametrize("slope", [1.0, -1.0], ids=["rising", "falling"])
@pytest.mark.parametrize("offset", [-60e6, 45e6])
def test_follow_moves_by_the_measured_offset(slope, offset):
    law, bench = cheap_law(offset, slope)
    cheap_at, cheap_runs = recorded(law)
    frequency_at, runs = recorded(bench)
    tuned = tuning.follow(frequency_at, TARGET, cheap_at, (0.0, 0.7))
    assert len(runs) == 2 and tuned.vtune == runs[1]
    assert abs(tuned.error) < 1e-4
    assert tuned.points == tuple((v, bench(v)) for v in runs)
    assert cheap_runs.count(0.0) == cheap_runs.count(0.7) == 1


def test_follow_on_a_steep_curved_law():
    law = lambda v: 1e9 * (7 + 3 * np.sqrt(v))
    frequency_at, runs = recorded(lambda v: law(v) - 60e6)
    tuned = tuning.follow(frequency_at, TARGET, law, (0.0, 0.7))
    assert abs(tuned.error) < 1e-3 and len(runs) == 2


def test_follow_stops_when_the_bench_is_already_on_target():
    law, _ = cheap_law()
    frequency_at, runs = recorded(law)
    tuned = tuning.follow(frequency_at, TARGET, law, (0.0, 0.7))
    assert len(runs) == 1 and abs(tuned.error) <= tuning.PRECISION


def test_follow_raises_when_the_offset_leaves_the_range():
    law, bench = cheap_law(-1.6e9)
    with pytest.raises(tuning.TuningError):
        tuning.follow(bench, TARGET, law, (0.0, 0.7))


def test_follow_raises_when_its_steps_leave_the_bench_off_target():
    law, _ = cheap_law()
    wild = lambda v: law(v) - 100e6 * (1 + 40 * v)
    with pytest.raises(tuning.TuningError):
        tuning.follow(wild, TARGET, law, (0.0, 0.7), steps=1)


# BANDS
# A fake tank whose bands start 8 % apart, each rising 1.4 GHz over vtune 0 to 0.7 V.

def banded(band0_start, step=0.92, slope=2.0e9):
    runs = []

    def frequency_at(band, vtune):
        runs.append((band, vtune))
        return band0_start * step ** band + slope * vtune

    return frequency_at, runs


def test_choose_band_takes_the_widest_margin_in_either_order():
    ranges = {0: (7.9e9, 9.3e9), 1: (7.3e9, 8.6e9), 2: (6.7e9, 8.05e9)}
    assert tuning.choose_band(ranges, TARGET) == 1
    assert tuning.choose_band({band: ends[::-1] for band, ends in ranges.items()}, TARGET) == 1
    assert tuning.choose_band({0: (7.0e9, 8.8e9), 3: (7.1e9, 9.0e9)}, TARGET) == 3
    # a tie goes to the lower band
    assert tuning.choose_band({2: (7.6e9, 8.4e9), 1: (7.6e9, 8.4e9)}, TARGET) == 1


def test_choose_band_raises_when_no_band_holds_the_target_or_a_run_is_garbled():
    with pytest.raises(tuning.TuningError):
        tuning.choose_band({0: (8.2e9, 9.5e9), 1: (6.5e9, 7.9e9)}, TARGET)
    with pytest.raises(tuning.TuningError):
        tuning.choose_band({}, TARGET)
    for frequency in (np.nan, 0.0, -8e9):
        with pytest.raises(tuning.TuningError):
            tuning.choose_band({0: (frequency, 9e9), 1: (7.5e9, 8.5e9)}, TARGET)


def test_band_margin_of_a_known_range_in_either_direction():
    assert tuning.band_margin(7.6e9, 8.8e9, TARGET) == pytest.approx(0.05)
    assert tuning.band_margin(7.2e9, 8.2e9, TARGET) == pytest.approx(0.025)
    assert tuning.band_margin(8.2e9, 10.0e9, TARGET) == pytest.approx(-0.025)
    for low, high in ((9e9, 8e9), (np.nan, 9e9), (0.0, 9e9)):
        with pytest.raises(ValueError):
            tuning.band_margin(low, high, TARGET)


def test_every_band_runs_at_both_ends_and_the_chosen_ends_are_reused():
    # band 0 runs 8.1 to 9.5 GHz, band 1 7.45 to 8.85, band 2 6.86 to 8.26
    frequency_at, runs = banded(8.1e9)
    tuned = tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7))
    assert tuned.band == 1
    assert tuned.frequency_hz == pytest.approx(TARGET, rel=1e-4)
    assert tuned.vtune == pytest.approx((8.0e9 - 8.1e9 * 0.92) / 2.0e9, abs=1e-4)
    assert runs[:8] == [(band, vtune) for band in tuning.BANDS for vtune in (0.0, 0.7)]
    assert {band for band, _ in runs[8:]} == {1}
    assert runs.count((1, 0.0)) == 1 and runs.count((1, 0.7)) == 1


def test_band_ends_run_together():
    frequency_at, runs = banded(7.0e9)
    together = []

    def ends_together(calls):
        together.append(len(calls))
        return [call() for call in calls]

    tuned = tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7), ends_together=ends_together)
    assert tuned.band == 0 and together == [8]


@pytest.mark.parametrize("band0_start", [8.6e9, 5.0e9], ids=["above every band", "below every band"])
def test_target_outside_every_band_raises(band0_start):
    frequency_at, _ = banded(band0_start, step=0.99 if band0_start > 8e9 else 0.92)
    with pytest.raises(tuning.TuningError):
        tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7))


def test_follow_banded_chooses_on_the_cheap_run_and_runs_the_bench_in_that_band():
    for band0_start, band in ((7.0e9, 0), (8.1e9, 1), (9.6e9, 3)):
        cheap_at, cheap_runs = banded(band0_start)
        bench_runs = []

        def frequency_at(band, vtune, cheap_at=cheap_at):
            bench_runs.append(band)
            return cheap_at(band, vtune) - 40e6

        tuned = tuning.follow_banded(frequency_at, TARGET, cheap_at, (0.0, 0.7))
        assert tuned.band == band and set(bench_runs) == {band}
        assert abs(tuned.error) < 1e-3
        assert cheap_runs.count((band, 0.0)) == 1
