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
# A fake tank whose band high sits 12 % below band low, both rising with vtune.

def banded(low_start, high_start=None, slope=2.0e9):
    runs = []
    high_start = 0.88 * low_start if high_start is None else high_start

    def frequency_at(band, vtune):
        runs.append((band, vtune))
        return (low_start if band == tuning.BAND_LOW else high_start) + slope * vtune

    return frequency_at, runs


def test_choose_band_by_band_lows_lowest_frequency():
    assert tuning.choose_band(7.8e9, TARGET) == tuning.BAND_LOW
    assert tuning.choose_band(8.0e9, TARGET) == tuning.BAND_LOW
    assert tuning.choose_band(8.05e9, TARGET) == tuning.BAND_HIGH
    for frequency in (np.nan, 0.0, -8e9):
        with pytest.raises(tuning.TuningError):
            tuning.choose_band(frequency, TARGET)


def test_band_margin_of_a_known_range_in_either_direction():
    assert tuning.band_margin(7.6e9, 8.8e9, TARGET) == pytest.approx(0.05)
    assert tuning.band_margin(7.2e9, 8.2e9, TARGET) == pytest.approx(0.025)
    assert tuning.band_margin(8.2e9, 10.0e9, TARGET) == pytest.approx(-0.025)
    for low, high in ((9e9, 8e9), (np.nan, 9e9), (0.0, 9e9)):
        with pytest.raises(ValueError):
            tuning.band_margin(low, high, TARGET)


def test_band_low_is_tuned_when_it_reaches_down_to_the_target():
    frequency_at, runs = banded(7.6e9)
    tuned = tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7))
    assert tuned.band == tuning.BAND_LOW
    assert tuned.vtune == pytest.approx(0.2, abs=1e-6)
    assert runs[0] == (tuning.BAND_LOW, 0.0)
    assert {band for band, _ in runs} == {tuning.BAND_LOW}
    assert runs.count((tuning.BAND_LOW, 0.0)) == 1


def test_band_high_is_tuned_when_band_low_starts_above_the_target():
    frequency_at, runs = banded(8.3e9, 7.5e9)
    tuned = tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7))
    assert tuned.band == tuning.BAND_HIGH
    assert tuned.vtune == pytest.approx(0.25, abs=1e-6)
    assert tuned.frequency_hz == pytest.approx(TARGET)
    assert runs[0] == (tuning.BAND_LOW, 0.0)
    assert all(band == tuning.BAND_HIGH for band, _ in runs[1:])


def test_band_low_ends_run_together_and_are_reused():
    frequency_at, runs = banded(7.6e9)
    together = []

    def ends_together(calls):
        together.append(len(calls))
        return [call() for call in calls]

    tuned = tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7), ends_together=ends_together)
    assert tuned.band == tuning.BAND_LOW and together[0] == 2
    assert runs[:2] == [(tuning.BAND_LOW, 0.0), (tuning.BAND_LOW, 0.7)]
    assert runs.count((tuning.BAND_LOW, 0.7)) == 1


@pytest.mark.parametrize("low_start, high_start", [(8.5e9, 8.1e9), (6.0e9, 5.3e9), (8.2e9, 6.0e9)],
                         ids=["above both", "below both", "in the gap"])
def test_target_outside_both_bands_raises(low_start, high_start):
    frequency_at, _ = banded(low_start, high_start)
    with pytest.raises(tuning.TuningError):
        tuning.tune_banded(frequency_at, TARGET, (0.0, 0.7))


def test_follow_banded_chooses_on_the_cheap_run_and_runs_the_bench_in_that_band():
    for low_start, band in ((7.6e9, tuning.BAND_LOW), (8.3e9, tuning.BAND_HIGH)):
        cheap_at, cheap_runs = banded(low_start, 7.5e9)
        bench_runs = []

        def frequency_at(band, vtune, cheap_at=cheap_at):
            bench_runs.append(band)
            return cheap_at(band, vtune) - 40e6

        tuned = tuning.follow_banded(frequency_at, TARGET, cheap_at, (0.0, 0.7))
        assert tuned.band == band and set(bench_runs) == {band}
        assert abs(tuned.error) < 1e-3
        assert cheap_runs.count((tuning.BAND_LOW, 0.0)) == 1
