import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chain  # noqa: E402

PERIOD = 125e-12
STEP = 3.90625e-12
VDD = 0.7


def square(time, edges, first_level=0.0, high=1.0):
    """Square wave toggling at each edge time, with 2 ps linear ramps."""
    level = np.full(time.shape, first_level)
    for index, edge in enumerate(edges):
        value = high if (index % 2 == 0) == (first_level == 0.0) else 0.0
        ramp = np.clip((time - edge + 1e-12) / 2e-12, 0.0, 1.0)
        level = level + (value - level) * ramp * (time >= edge - 1e-12)
    return level


def clock(time, first_rise, period):
    """Rail-to-rail clock with 2 ps edges, rising at first_rise + k period."""
    rises = np.arange(first_rise, time[-1], period)
    edges = np.sort(np.concatenate((rises, rises + period / 2)))
    return VDD * square(time, edges)


# OFFSETS AND FLIPS FROM OFFSETS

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


def test_transition_offsets_of_rising_transitions_alone():
    time = np.arange(0, 3e-9, 0.25e-12)
    clock_rise = np.arange(0, 3e-9, PERIOD)
    edges = np.arange(250e-12, 2.9e-9, 250e-12)
    edges[1::2] += 30e-12
    data = square(time, edges + 10e-12) - 0.5
    rising, count = chain.transition_offsets(time, data, clock_rise, 0.5e-9, 2.5e-9, "rise")
    falling, _ = chain.transition_offsets(time, data, clock_rise, 0.5e-9, 2.5e-9, "fall")
    assert rising == pytest.approx(10e-12, abs=0.3e-12)
    assert falling == pytest.approx(40e-12, abs=0.3e-12)
    assert count == 4


def test_transition_offsets_without_transitions_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        chain.transition_offsets(time, np.full(time.shape, 0.3), np.arange(0, 1e-9, PERIOD), 0.1e-9, 0.9e-9)


def linear_offsets(codes, flip):
    return [chain.wrapped((code - flip) * STEP) for code in codes]


def test_nearest_zero_known_answer():
    assert chain.nearest_zero([80, 81, 82, 83], [-2.0, -1.0, 1.0, 3.0], 90) == pytest.approx(81.5)
    assert chain.nearest_zero([80, 81, 82, 83], [2.0, 1.0, -1.0, -3.0], 90) == pytest.approx(81.5)


def test_nearest_zero_takes_the_crossing_nearest_the_centre():
    values = [-1.0, 1.0, 1.0, -1.0, -1.0, 3.0]
    assert chain.nearest_zero(range(10, 16), values, 10) == pytest.approx(10.5)
    assert chain.nearest_zero(range(10, 16), values, 15) == pytest.approx(14.25)


def test_nearest_zero_garbled_input_fails():
    with pytest.raises(ValueError):
        chain.nearest_zero([80, 81, 82], [1.0, 2.0, 3.0], 81)
    with pytest.raises(ValueError):
        chain.nearest_zero([82, 81, 80], [-1.0, 0.5, 2.0], 81)
    with pytest.raises(ValueError):
        chain.nearest_zero([80, 81, 82], [-1.0, np.nan, 2.0], 81)
    with pytest.raises(ValueError):
        chain.nearest_zero([80, 81], [-1.0, 0.5, 2.0], 81)


@pytest.mark.parametrize("flip", [20.3, 26.8])
def test_clock_flip_from_wrapped_offsets(flip):
    codes = np.arange(16, 32)
    crossing, slope = chain.clock_flip(codes, linear_offsets(codes, flip), 24)
    assert crossing == pytest.approx(flip, abs=0.01)
    assert slope == pytest.approx(STEP, rel=1e-6)


def test_clock_flip_outside_the_measured_codes():
    codes = np.arange(97, 101)
    crossing, _ = chain.clock_flip(codes, linear_offsets(codes, 96.2), 98)
    assert crossing == pytest.approx(96.2, abs=0.01)


def test_clock_flip_garbled_input_fails():
    codes = np.arange(97, 101)
    with pytest.raises(ValueError):
        chain.clock_flip(codes, [-offset for offset in linear_offsets(codes, 98.2)], 98)
    with pytest.raises(ValueError):
        chain.clock_flip(codes[::-1], linear_offsets(codes, 98.2), 98)
    with pytest.raises(ValueError):
        chain.clock_flip(codes, linear_offsets(codes, 98.2)[:-1], 98)


def test_clock_flip_across_the_wrap_of_the_offset():
    codes = np.arange(0, 40)
    offsets = linear_offsets(codes, 30.0)
    crossing, slope = chain.clock_flip(codes, offsets, 30)
    assert crossing == pytest.approx(30.0, abs=0.01)
    assert slope == pytest.approx(STEP, rel=1e-6)


@pytest.mark.parametrize("centre", [92, 127, 3])
def test_predicted_flip_from_one_offset(centre):
    phases = np.arange(128) * STEP
    divider_period = 128 * STEP
    # The transition lies 10 ps after its clock crossing at the centre, so the code must fall by 2.56.
    flip = chain.predicted_flip(10e-12, centre, phases, divider_period)
    assert flip == pytest.approx(centre - 10e-12 / STEP, abs=0.01)
    flip = chain.predicted_flip(-10e-12, centre, phases, divider_period)
    assert flip == pytest.approx(centre + 10e-12 / STEP, abs=0.01)


def test_predicted_flip_with_a_step_back_at_a_quadrant_change():
    phases = np.arange(128) * STEP
    phases[96:] -= 0.1 * STEP
    flip = chain.predicted_flip(-10e-12, 92, phases, 128 * STEP)
    assert flip == pytest.approx(92 + 10e-12 / STEP, abs=0.01)
    flip = chain.predicted_flip(-20e-12, 92, phases, 128 * STEP)
    assert flip == pytest.approx(92 + 20e-12 / STEP + 0.1, abs=0.01)


def test_predicted_flip_rejects_garbled_input():
    with pytest.raises(ValueError):
        chain.predicted_flip(0.0, 92, np.arange(127) * STEP, 128 * STEP)
    with pytest.raises(ValueError):
        chain.predicted_flip(70e-12, 92, np.arange(128) * STEP, 128 * STEP)
    with pytest.raises(ValueError):
        chain.predicted_flip(10e-12, 92, np.zeros(128), 128 * STEP)


def test_launch_margin_known_answer():
    time = np.arange(0, 3e-9, 0.25e-12)
    wave = {
        "pa0": 0.7 * square(time, np.arange(300e-12, 3e-9, 250e-12)),
        "dn0": 0.7 * square(time, np.arange(180e-12, 3e-9, 500e-12)),
    }
    margin = chain.launch_margin(time, wave, 1.0e-9, 2.0e-9)
    assert margin == pytest.approx(120e-12, abs=0.5e-12)


def test_mux_slope_known_ramp():
    time = np.arange(0, 2e-9, 0.25e-12)
    # 0.4 V over 40 ps rising, 0.4 V over 20 ps falling: only the rising slope counts.
    period = 500e-12
    phase = time % period
    data = np.where(phase < 40e-12, -0.2 + 0.4 * phase / 40e-12,
                    np.where(phase < 250e-12, 0.2,
                             np.where(phase < 270e-12, 0.2 - 0.4 * (phase - 250e-12) / 20e-12, -0.2)))
    assert chain.mux_slope(time, data, 0.4e-9, 1.6e-9) == pytest.approx(0.01e12, rel=0.02)
    with pytest.raises(ValueError):
        chain.mux_slope(time, np.full(time.shape, 0.1), 0.4e-9, 1.6e-9)


# CAPTURE TIMING

def test_setup_hold_known_answer_in_both_orders():
    edges = np.arange(0, 3e-9, 250e-12)
    early = [0.5e-9 - 80e-12, 1.0e-9 - 60e-12]
    late = [1.5e-9 + 45e-12, 2.0e-9 + 70e-12]
    setup, hold = chain.setup_hold(early + late, edges, 0.2e-9, 2.8e-9)
    assert setup == pytest.approx(60e-12)
    assert hold == pytest.approx(45e-12)
    setup, hold = chain.setup_hold(late[::-1] + early[::-1], edges, 0.2e-9, 2.8e-9)
    assert setup == pytest.approx(60e-12)
    assert hold == pytest.approx(45e-12)


def test_setup_hold_swapped_clock_edge_changes_the_answer():
    edges = np.arange(0, 3e-9, 250e-12)
    setup, hold = chain.setup_hold([1.0e-9 - 30e-12], edges, 0.2e-9, 2.8e-9)
    assert (setup, hold) == (pytest.approx(30e-12), pytest.approx(220e-12))
    setup, hold = chain.setup_hold([1.0e-9 + 30e-12], edges, 0.2e-9, 2.8e-9)
    assert (setup, hold) == (pytest.approx(220e-12), pytest.approx(30e-12))


def test_setup_hold_garbled_input_fails():
    edges = np.arange(0, 3e-9, 250e-12)
    with pytest.raises(ValueError):
        chain.setup_hold([], edges, 0.2e-9, 2.8e-9)
    with pytest.raises(ValueError):
        chain.setup_hold([1e-9], edges[::-1], 0.2e-9, 2.8e-9)
    with pytest.raises(ValueError):
        chain.setup_hold([2.9e-9], edges[:5], 0.2e-9, 3e-9)


def test_delay_after_known_answer():
    causes = np.arange(0, 2e-9, PERIOD)
    events = causes[2:10] + 31e-12
    assert chain.delay_after(events, causes, PERIOD) == pytest.approx(31e-12)
    with pytest.raises(ValueError):
        chain.delay_after(events, causes[::4], PERIOD)
    with pytest.raises(ValueError):
        chain.delay_after(causes[:1] - 1e-12, causes, PERIOD)


# PATH FROM DECISION TO VOTE

def path_edges(capture_lag, handover_lag):
    decisions = np.arange(0, 4e-9, PERIOD)
    captures = np.arange(capture_lag, 4e-9, 250e-12)
    handovers = np.arange(handover_lag, 4e-9, 500e-12)
    return decisions, captures, handovers


def test_handover_reads_every_fourth_decision():
    decisions, captures, handovers = path_edges(110e-12, 300e-12)
    reads = chain.handover_reads(decisions, captures, 30e-12, 25e-12, handovers, 30e-12)
    handed = np.nonzero(~np.isnan(reads[:24]))[0]
    # The decision at 0 is captured at 110 ps and handed over at 300 ps; the one at 250 ps
    # is captured at 360 ps, after which the next hand-over edge is 800 ps, past the next capture.
    assert list(handed) == [0, 4, 8, 12, 16, 20]
    assert reads[0] == pytest.approx(300e-12 + 30e-12 + chain.READ_AFTER_S)


def test_handover_reads_skips_decisions_that_are_not_captured():
    decisions, captures, handovers = path_edges(110e-12 + 125e-12, 300e-12)
    reads = chain.handover_reads(decisions, captures, 30e-12, 25e-12, handovers, 30e-12)
    handed = np.nonzero(~np.isnan(reads[:24]))[0]
    assert list(handed) == [1, 5, 9, 13, 17, 21]


@pytest.mark.parametrize("transition, shift", [(0.0, 0), (500e-12, 0), (130e-12, 1), (375e-12, 3), (240e-12, 2)])
def test_rotation_shift(transition, shift):
    decisions = np.arange(0, 2e-9, PERIOD)
    handed = np.zeros(decisions.shape, dtype=bool)
    handed[::4] = True
    assert chain.rotation_shift(transition + 1.0e-9, decisions, handed) == shift


def test_rotation_shift_without_a_handed_decision_fails():
    decisions = np.arange(0, 2e-9, PERIOD)
    with pytest.raises(ValueError):
        chain.rotation_shift(1e-9, decisions, np.zeros(decisions.shape, dtype=bool))


def test_stream_lines_rotate_the_step():
    assert chain.stream_lines(0, 0) == [f"Rstream{j} st{j} step {{1*rscale}}" for j in range(8)]
    lines = chain.stream_lines(1, 6)
    sources = [line.split()[2] for line in lines]
    assert sources[:4] == ["step", "step", "step", "step_bar"]
    assert sources[4:] == ["step_bar", "step_bar", "step", "step"]
    with pytest.raises(ValueError):
        chain.stream_lines(8, 0)
    with pytest.raises(ValueError):
        chain.stream_lines(0, 1.0)


def test_stream_lines_move_the_step_earlier():
    """Bit 4m + j of a mux carries stream j's value of cycle m; a shift of k gives bit n + k."""
    step = np.array([0, 1] * 8)
    bits = np.array([0, 0, 0, 0, 1, 1, 1, 1] * 4)
    for shift in range(8):
        sources = [line.split()[2] for line in chain.stream_lines(shift, 0)[:4]]
        sent = [step[m] if sources[j] == "step" else 1 - step[m] for m in range(8) for j in range(4)]
        assert sent[:24] == list(bits[shift:shift + 24])


def synthetic_stream(vote_early, transition_offset):
    """A stream whose rising transitions lie transition_offset from a handed-over decision."""
    time = np.arange(0, 6e-9, 0.5e-12)
    decisions = np.arange(0, 6e-9, PERIOD)
    stream = chain.Stream.__new__(chain.Stream)
    stream.time = time
    stream.vdd = VDD
    rises = np.arange(1.0e-9, 6e-9, 1e-9) + transition_offset
    edges = np.sort(np.concatenate((rises, rises + 500e-12)))
    stream.data = 0.3 * square(time, edges) - 0.15
    stream.decisions = decisions
    stream.capture_edges = np.arange(110e-12, 6e-9, 250e-12)
    stream.handover_edges = np.arange(300e-12, 6e-9, 500e-12)
    level = 1.0 if vote_early else 0.0
    stream.vote = VDD * np.where(time > 0, level, 0.0)
    return stream


@pytest.mark.parametrize("early", [True, False])
def test_rising_votes_read_the_handed_over_sample(early):
    stream = synthetic_stream(early, 3e-12)
    votes = chain.rising_votes(stream, 0.9e-9, 4.1e-9, 30e-12, 25e-12, 30e-12)
    assert votes == [int(early)] * 4


def test_rising_votes_fail_where_the_rotation_is_wrong():
    stream = synthetic_stream(True, 3e-12 + PERIOD)
    with pytest.raises(ValueError):
        chain.rising_votes(stream, 0.9e-9, 4.1e-9, 30e-12, 25e-12, 30e-12)


# SCHEDULE

def test_pair_slots_moves_b_by_half_a_pattern_in_either_order():
    a = chain.Located(0.0, 1, 2.0e-9, 1e-9)
    b = chain.Located(0.0, 2, 2.3e-9, 1e-9)
    assert chain.pair_slots(a, b) == (1, 6, pytest.approx(2.0e-9))
    a = chain.Located(0.0, 1, 2.3e-9, 1e-9)
    b = chain.Located(0.0, 2, 2.0e-9, 1e-9)
    assert chain.pair_slots(a, b) == (1, 6, pytest.approx(2.5e-9))


def test_pair_slots_keeps_b_when_it_lies_near():
    a = chain.Located(0.0, 3, 2.0e-9, 1e-9)
    b = chain.Located(0.0, 0, 2.1e-9, 1e-9)
    assert chain.pair_slots(a, b) == (3, 0, pytest.approx(2.1e-9))
    b = chain.Located(0.0, 0, 1.9e-9, 1e-9)
    assert chain.pair_slots(a, b) == (3, 0, pytest.approx(2.0e-9))


def test_vote_schedule_known_answer():
    starts, windows, stop = chain.vote_schedule(2.05e-9, 1e-9, [1, 2, 1], [1, 1, 1], first_vote=1.8e-9)
    assert starts == [0.0, pytest.approx(2.2e-9), pytest.approx(4.2e-9)]
    assert windows == [(pytest.approx(1.55e-9), pytest.approx(2.55e-9)),
                       (pytest.approx(3.55e-9), pytest.approx(4.55e-9)),
                       (pytest.approx(4.55e-9), pytest.approx(5.55e-9))]
    assert stop == pytest.approx(5.05e-9 + chain.TAIL_S)


def test_vote_schedule_first_slot_after_settling():
    starts, windows, _ = chain.vote_schedule(0.4e-9, 1e-9, [2], [2], first_vote=1.8e-9)
    assert starts == [0.0]
    assert windows == [(pytest.approx(1.9e-9), pytest.approx(3.9e-9))]


def test_vote_schedule_garbled_input_fails():
    with pytest.raises(ValueError):
        chain.vote_schedule(2e-9, 1e-9, [1, 1], [1])
    with pytest.raises(ValueError):
        chain.vote_schedule(2e-9, 1e-9, [1], [2])
    with pytest.raises(ValueError):
        chain.vote_schedule(2e-9, 0.0, [1], [1])


def test_quadrant_edge():
    assert [code for code in range(128) if chain.quadrant_edge(code)] == [0, 1, 32, 33, 64, 65, 96, 97]


# FLIP FROM CAPTURED VOTES

def test_vote_flip_between_two_codes():
    assert chain.vote_flip([90, 91, 92, 93], [2, 2, 0, 0], [0, 0, 2, 2]) == pytest.approx(91.5)


def test_vote_flip_with_shares():
    assert chain.vote_flip([90, 91, 92], [3, 3, 0], [0, 1, 3]) == pytest.approx(91 + 0.25 / 0.75)
    assert chain.vote_flip([90, 91, 92, 93], [2, 1, 1, 0], [0, 1, 1, 2]) == pytest.approx(91.5)
    assert chain.vote_flip([90, 91, 92], [2, 1, 0], [0, 1, 2]) == pytest.approx(91.0)


def test_vote_flip_rising_share_fails():
    with pytest.raises(ValueError):
        chain.vote_flip([90, 91, 92, 93], [0, 0, 2, 2], [2, 2, 0, 0])
    with pytest.raises(ValueError):
        chain.vote_flip([90, 91, 92, 93, 94], [0, 2, 2, 0, 0], [2, 0, 0, 2, 2])


def test_vote_flip_without_a_change_gives_none():
    assert chain.vote_flip([90, 91, 92], [2, 2, 2], [0, 0, 0]) is None
    assert chain.vote_flip([90, 91, 92], [0, 0, 0], [2, 2, 2]) is None


def test_vote_flip_garbled_input_fails():
    with pytest.raises(ValueError):
        chain.vote_flip([90, 92, 93], [2, 0, 0], [0, 2, 2])
    with pytest.raises(ValueError):
        chain.vote_flip([93, 92, 91], [2, 0, 0], [0, 2, 2])
    with pytest.raises(ValueError):
        chain.vote_flip([90, 91, 92], [2, 0], [0, 2, 2])
    with pytest.raises(ValueError):
        chain.vote_flip([90, 91, 92], [2, 0, 0], [0, 0, 2])


# WAVEFORM FILE

def write_wave(path, names, rows=200):
    """Each vector holds its own position in VECTORS, so a column read by position shows."""
    order = list(chain.VECTORS.values())
    columns = [np.arange(rows) * 1e-12 if name == "time" else np.full(rows, float(order.index(name)))
               for name in names]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_read_wave_by_name_in_either_order(tmp_path):
    names = list(chain.VECTORS.values())
    write_wave(tmp_path / "forward.txt", names)
    write_wave(tmp_path / "backward.txt", ["time"] + names[1:][::-1])
    for path in (tmp_path / "forward.txt", tmp_path / "backward.txt"):
        wave = chain.read_wave(path)
        for index, key in enumerate(chain.VECTORS):
            if key != "time":
                assert wave[key][0] == index


def test_read_wave_missing_vector_fails(tmp_path):
    write_wave(tmp_path / "short.txt", list(chain.VECTORS.values())[:-1])
    with pytest.raises(ValueError):
        chain.read_wave(tmp_path / "short.txt")


# RETIMER LEVELS

def test_retimer_levels_of_a_square_wave():
    time = np.arange(4000) * 1e-12
    square = np.where((time // 500e-12) % 2 == 0, 0.7, 0.28)
    high, swing = chain.retimer_levels(time, square, 0.98 - square, 1e-9)
    assert high == pytest.approx(0.7)
    assert swing == pytest.approx(0.42)


def test_retimer_swing_is_the_smaller_leg_in_either_order():
    time = np.arange(4000) * 1e-12
    wide = np.where((time // 500e-12) % 2 == 0, 0.7, 0.3)
    narrow = np.where((time // 500e-12) % 2 == 0, 0.66, 0.36)
    assert chain.retimer_levels(time, wide, narrow, 1e-9) == pytest.approx((0.68, 0.3))
    assert chain.retimer_levels(time, narrow, wide, 1e-9) == pytest.approx((0.68, 0.3))


def test_retimer_levels_ignore_kicks_past_the_rails():
    time = np.arange(4000) * 1e-12
    square = np.where((time // 500e-12) % 2 == 0, 0.69, 0.28)
    edges = (time % 125e-12) < 4e-12
    kicked = square + np.where(edges, 0.09, 0.0)
    dipped = 0.97 - square - np.where(edges, 0.03, 0.0)
    high, swing = chain.retimer_levels(time, kicked, dipped, 1e-9)
    assert high == pytest.approx(0.69, abs=1e-9)
    assert swing == pytest.approx(0.41, abs=1e-9)


def test_retimer_levels_weigh_samples_by_time():
    # The first 100 ps of each high bit sit 50 mV higher and hold most of the samples
    dense = np.arange(0, 100e-12, 0.1e-12)
    sparse = np.arange(100e-12, 1000e-12, 10e-12)
    one_period = np.concatenate([dense, sparse])
    time = np.concatenate([one_period + period * 1e-9 for period in range(4)])
    phase = time % 1e-9
    leg = np.where(phase < 500e-12, np.where(phase < 100e-12, 0.75, 0.7), 0.3)
    high, swing = chain.retimer_levels(time, leg, 1.0 - leg, 0.0)
    assert high == pytest.approx(0.7, abs=1e-9)
    assert swing == pytest.approx(0.4, abs=1e-9)


def test_retimer_levels_ignore_the_span_before_start():
    time = np.arange(4000) * 1e-12
    square = np.where((time // 500e-12) % 2 == 0, 0.7, 0.4)
    square[time < 1e-9] = 0.0
    high, swing = chain.retimer_levels(time, square, 1.1 - square, 1e-9)
    assert swing == pytest.approx(0.3)


def test_retimer_levels_of_a_stuck_output_fail():
    time = np.arange(4000) * 1e-12
    with pytest.raises(ValueError):
        chain.retimer_levels(time, np.full(time.size, 0.7), np.full(time.size, 0.4), 1e-9)


# SOLVER

def fake_decks(monkeypatch, outcomes):
    """run_deck stand-in that raises or writes the chain's waveform file, one outcome a call."""
    calls = []

    def run_deck(deck, run_dir, params=None, name=None, sparse=False, **options):
        calls.append((name, sparse))
        assert params["band"] == 1 and params["vtune"] == "0.200000"
        outcome = outcomes[len(calls) - 1]
        if outcome is not None:
            raise outcome
        write_wave(Path(run_dir) / chain.WAVE_FILE, list(chain.VECTORS.values()))
        return {}, ""

    monkeypatch.setattr(chain.simulate, "run_deck", run_deck)
    return calls


def simulate_one_code(tmp_path, reruns=None):
    reruns = [] if reruns is None else reruns
    return chain.simulate_codes(tmp_path, "chain_flip", [40], [56], (0, 0), 0.2, 1, [0.0], 2.7e-9, reruns)


def test_klu_run_that_ends_cleanly_is_not_repeated(tmp_path, monkeypatch):
    calls = fake_decks(monkeypatch, [None])
    reruns = []
    wave = simulate_one_code(tmp_path, reruns)
    assert calls == [("chain_flip", False)]
    assert reruns == []
    assert wave["ckn"][0] == list(chain.VECTORS.values()).index("v(xlane.ckn)")
    assert (tmp_path / "chain_flip.txt").is_file()


def test_time_step_too_small_runs_the_deck_again_on_sparse(tmp_path, monkeypatch):
    calls = fake_decks(monkeypatch, [chain.simulate.TimestepTooSmall("stopped"), None])
    reruns = ["chain_locate"]
    wave = simulate_one_code(tmp_path, reruns)
    assert calls == [("chain_flip", False), ("chain_flip_sparse", True)]
    assert reruns == ["chain_locate", "chain_flip"]
    assert wave["vote_a"].size == 200


@pytest.mark.parametrize("outcomes", [
    [chain.simulate.SimulationError("ngspice exited 1")],
    [chain.simulate.TimestepTooSmall("stopped"), chain.simulate.TimestepTooSmall("stopped again")],
])
def test_other_failures_and_a_failed_sparse_run_fail(tmp_path, monkeypatch, outcomes):
    calls = fake_decks(monkeypatch, outcomes)
    with pytest.raises(chain.simulate.SimulationError):
        simulate_one_code(tmp_path)
    assert len(calls) == len(outcomes)



# STEPS AFTER A FAILED OR MISSING INPUT

@pytest.fixture
def no_decks(monkeypatch):
    """Records every deck run, tank tuning and interpolator table read, and lets none of them run."""
    import lane
    calls = []
    monkeypatch.setattr(lane, "corner_vdd", lambda: VDD)
    monkeypatch.setattr(chain.simulate, "run_deck", lambda *args, **options: calls.append("deck"))
    monkeypatch.setattr(chain, "tune", lambda *args, **options: calls.append("tune"))
    return calls


@pytest.mark.parametrize("missing", ["chain_band", "chain_vtune_v", "interpolator_table"])
def test_chain_without_an_input_figure_fails_before_any_deck(tmp_path, no_decks, missing):
    figures = {"chain_band": 0, "chain_vtune_v": 0.11, "interpolator_table": str(tmp_path / "table.txt")}
    del figures[missing]
    with pytest.raises(KeyError):
        chain.run(tmp_path, figures)
    assert no_decks == []


def test_chain_with_a_missing_interpolator_table_fails_before_any_deck(tmp_path, no_decks):
    with pytest.raises(FileNotFoundError):
        chain.run(tmp_path, {"chain_band": 0, "chain_vtune_v": 0.11,
                             "interpolator_table": str(tmp_path / "missing.txt")})
    assert no_decks == []


# SOLVER RERUNS AS FIGURES

def located(slot=2.1e-9):
    return {stream: chain.Located(0.0, 0, slot, 8 * PERIOD) for stream in ("a", "b")}


def fake_chain(monkeypatch, failing):
    """Chain runs by name: those in failing append themselves to the reruns as a Sparse rerun does."""
    def locate_both(run_dir, name, code_a, code_b, vtune, band, vdd, reruns):
        assert band == 1
        if name in failing:
            reruns.append(name)
        return {"time": np.arange(10) * 1e-12}, located()

    def flip_scan(run_dir, name, bases, where, vtune, band, vdd, reruns):
        assert band == 1
        if name in failing:
            reruns.append(name)
        scan_codes = {stream: [bases[stream] + offset for offset in chain.FLIP_OFFSETS] for stream in ("a", "b")}
        votes = {stream: (None, [1, 1, 0, 0], [0, 0, 1, 1]) for stream in ("a", "b")}
        flips = {stream: bases[stream] + 1.5 for stream in ("a", "b")}
        wave = {key: np.arange(10) * 1e-12 for key in ("time", "ra_p", "ra_n")}
        return scan_codes, wave, [], (0.0, 1.0), {"a": 0, "b": 0}, votes, flips

    monkeypatch.setattr(chain, "locate_both", locate_both)
    monkeypatch.setattr(chain, "flip_scan", flip_scan)
    monkeypatch.setattr(chain, "interpolator_phases", lambda figures: np.zeros(128))
    monkeypatch.setattr(chain, "launch_margin", lambda *args: 20e-12)
    monkeypatch.setattr(chain, "predicted_flip", lambda offset, centre, phases, period: float(centre))
    monkeypatch.setattr(chain, "tank_ghz", lambda wave, start: 8.0)
    monkeypatch.setattr(chain, "retimer_levels", lambda *args: (0.6, 0.3))
    monkeypatch.setattr(chain, "flip_figures", lambda name, *args: {
        f"chain_{kind}_{name}_ps": 10.0 for kind in ("capture_setup", "capture_hold")} | {
        f"chain_flip_code_{name}": 40.5, f"chain_slope_{name}_ps_per_code": 1.0,
        f"chain_mux_slope_{name}_v_per_ps": 0.01})


@pytest.mark.parametrize("failing, count", [((), 0), (("chain_flip",), 1), (("chain_locate", "chain_flip"), 2)])
def test_chain_prints_its_sparse_reruns(tmp_path, no_decks, monkeypatch, failing, count):
    fake_chain(monkeypatch, failing)
    result = chain.run(tmp_path, {"chain_band": 1, "chain_vtune_v": 0.11, "interpolator_table": "table"})
    assert result["chain_sparse_reruns"] == count
    assert result["chain_vtune_v"] == 0.11 and result["chain_band"] == 1
    assert no_decks == []


# VOTE SCAN

def fake_scan(monkeypatch, votes, failing=()):
    """Scan runs that return the votes given for each stream, code by code from the lowest."""
    scanned = {}

    def locate_both(run_dir, name, code_a, code_b, vtune, band, vdd, reruns):
        assert band == 1
        if name in failing:
            reruns.append(name)
        return None, located()

    def scan(run_dir, name, codes_a, codes_b, where, vtune, band, votes_per_code, reruns):
        assert band == 1
        if name in failing:
            reruns.append(name)
        scanned.update(a=list(codes_a), b=list(codes_b), votes=votes_per_code)
        return {"time": np.arange(10) * 1e-12}, [None] * len(codes_a), (0.0, 1.0), {"a": 0, "b": 0}

    def scan_votes(wave, name, vdd, windows, span):
        ones = votes[name]
        return None, ones, [2 - one for one in ones]

    monkeypatch.setattr(chain, "locate_both", locate_both)
    monkeypatch.setattr(chain, "scan", scan)
    monkeypatch.setattr(chain, "scan_votes", scan_votes)
    monkeypatch.setattr(chain, "tank_ghz", lambda wave, start: 8.0)
    return scanned


def test_vote_scan_reaches_two_codes_either_side_and_measures_each_flip(tmp_path, no_decks, monkeypatch):
    scanned = fake_scan(monkeypatch, {"a": [2, 2, 2, 0, 0], "b": [2, 1, 0, 0, 0]})
    result = chain.vote_scan(tmp_path, {}, 83, 98, 0.11, 1)
    assert chain.SCAN_REACH == 2
    assert scanned["a"] == [81, 82, 83, 84, 85] and scanned["b"] == [96, 97, 98, 99, 100]
    assert result["chain_scan_flip_error_a"] == pytest.approx(0.5)
    assert result["chain_scan_flip_error_b"] == pytest.approx(1.0)
    assert result["chain_scan_votes_a_m2"] == 2 and result["chain_scan_votes_a_p2"] == -2
    assert result["chain_scan_votes_b_m1"] == 0
    assert result["chain_scan_sparse_reruns"] == 0


@pytest.mark.parametrize("ones", [[2, 2, 2, 2, 2], [0, 0, 0, 0, 0]])
def test_vote_scan_without_a_sign_change_reads_one_beyond_its_reach(tmp_path, no_decks, monkeypatch, ones):
    fake_scan(monkeypatch, {"a": ones, "b": [2, 2, 1, 0, 0]})
    result = chain.vote_scan(tmp_path, {}, 83, 98, 0.11, 1)
    assert result["chain_scan_flip_error_a"] == chain.SCAN_REACH + 1 == 3
    assert result["chain_scan_flip_error_b"] == pytest.approx(0.0)


@pytest.mark.parametrize("ones", [[2, 0, 0, 0, 0], [2, 2, 2, 2, 0]])
def test_vote_scan_flip_between_the_outer_codes_on_either_side(tmp_path, no_decks, monkeypatch, ones):
    fake_scan(monkeypatch, {"a": ones, "b": ones})
    result = chain.vote_scan(tmp_path, {}, 83, 98, 0.11, 1)
    assert result["chain_scan_flip_error_a"] == pytest.approx(1.5)
    assert result["chain_scan_flip_error_b"] == pytest.approx(1.5)


def test_vote_scan_counts_its_sparse_reruns(tmp_path, no_decks, monkeypatch):
    fake_scan(monkeypatch, {"a": [2, 2, 2, 0, 0], "b": [2, 2, 2, 0, 0]}, failing=("chain_scan_locate", "chain_scan"))
    assert chain.vote_scan(tmp_path, {}, 83, 98, 0.11, 1)["chain_scan_sparse_reruns"] == 2


@pytest.mark.parametrize("code_a, code_b", [(128, 98), (83, -1)])
def test_vote_scan_refuses_a_code_outside_the_table(tmp_path, no_decks, monkeypatch, code_a, code_b):
    fake_scan(monkeypatch, {"a": [2, 2, 2, 0, 0], "b": [2, 2, 2, 0, 0]})
    with pytest.raises(ValueError):
        chain.vote_scan(tmp_path, {}, code_a, code_b, 0.11, 1)
