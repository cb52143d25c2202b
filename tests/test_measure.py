import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UI = 62.5e-12
STEP = 0.1e-12


def prbs7(count):
    state = [1] * 7
    bits = []
    for _ in range(count):
        bit = state[-6] ^ state[-7]
        state = state[1:] + [bit]
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


def nrz(levels, delay, rise, jitter=None):
    """Piecewise-linear NRZ with bit k between k*UI + delay and (k+1)*UI + delay."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        edge = k * UI + delay + (0.0 if jitter is None else jitter[k])
        times += [edge - rise / 2, edge + rise / 2]
        values += [levels[k - 1], levels[k]]
    end = len(levels) * UI
    t = np.arange(0.0, end, STEP)
    return t, np.interp(t, times + [end], values + [levels[-1]])


def tank_crossings(t):
    clock = np.sin(np.pi * t / UI + 1e-3)
    return measure.crossings(t, clock, 0.0, "both")


# CROSSINGS

def test_crossings_of_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), [0.5, 2.5])
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), [1.5, 3.5])
    assert np.allclose(measure.crossings(t, v), [0.5, 1.5, 2.5, 3.5])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.75, 2.75])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [1.25, 3.25])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0]),
    ([0.0, np.nan, 2.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_refuse_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v)


def test_crossings_refuse_unknown_direction():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [-1.0, 1.0], 0.0, "up")


# FREQUENCY

def test_frequency_after_settling():
    t = np.arange(0.0, 4e-9, STEP)
    start = 1e-9
    phase = np.where(t < start, 2 * np.pi * 7e9 * t, 2 * np.pi * (7e9 * start + 8e9 * (t - start)))
    assert measure.frequency(t, np.sin(phase), start_time=start + 10e-12) == pytest.approx(8e9, rel=1e-4)


def test_frequency_at_a_level():
    t = np.arange(0.0, 5e-9, STEP)
    v = 0.35 + 0.3 * np.sign(np.sin(2 * np.pi * 2e9 * t + 0.1))
    assert measure.frequency(t, v, start_time=0.0, level=0.35) == pytest.approx(2e9, rel=1e-3)


def test_frequency_needs_two_periods():
    t = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        measure.frequency(t, np.sin(2 * np.pi * 8e9 * t), start_time=0.9e-9)


# SETTLING

def test_settled_time_of_an_exponential_approach():
    times = np.arange(1, 2001) * 1e-12
    tau = 100e-12
    values = 0.3 * (1 - np.exp(-times / tau))
    moment, final = measure.settled_time(times, values, 0.02, relative=True)
    assert final == pytest.approx(0.3, rel=1e-6)
    assert moment == pytest.approx(tau * np.log(50), abs=1.5e-12)
    moment, _ = measure.settled_time(times, values, 0.003)
    assert moment == pytest.approx(tau * np.log(100), abs=1.5e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_time_takes_the_last_excursion_from_above_or_below(sign):
    times = np.arange(1000) * 1e-12
    values = np.full(times.size, 0.4)
    values[100] += sign * 0.05
    values[600] -= sign * 0.01
    assert measure.settled_time(times, values, 0.005)[0] == pytest.approx(601e-12)
    assert measure.settled_time(times, values, 0.02)[0] == pytest.approx(101e-12)


def test_settled_time_of_a_steady_modulation_is_its_start():
    times = np.arange(2000) * 1e-12
    values = 125e-12 * (1 + 0.01 * np.sin(2 * np.pi * times / 97e-12))
    values[:300] *= 1.05
    assert measure.settled_time(times, values, 0.005, relative=True)[0] == pytest.approx(300e-12)


def test_a_drift_over_the_whole_run_settles_only_in_its_last_quarter():
    times = np.arange(1000) * 1e-12
    assert measure.settled_time(times, np.linspace(0, 1, times.size), 0.01)[0] == pytest.approx(740e-12)


def test_settled_time_refuses_garbled_input():
    times = np.arange(1000) * 1e-12
    with pytest.raises(ValueError):
        measure.settled_time(times, np.ones(times.size - 1), 0.01)
    with pytest.raises(ValueError):
        measure.settled_time(times[::-1], np.ones(times.size), 0.01)
    broken = np.ones(times.size)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        measure.settled_time(times, broken, 0.01)
    with pytest.raises(ValueError):
        measure.settled_time(times, np.ones(times.size), 0.0)
    with pytest.raises(ValueError):
        measure.settled_time(times, np.zeros(times.size), 0.01, relative=True)


def test_cycle_peaks_and_means_of_an_offset_sine():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = 0.05 + 0.3 * np.sin(2 * np.pi * 8e9 * t + 0.1)
    rises = measure.crossings(t, v - 0.05, 0.0, "rise")
    times, peaks = measure.cycle_peaks(t, v - 0.05, measure.crossings(t, v - 0.05, 0.0, "both"))
    assert np.allclose(peaks, 0.3, rtol=1e-4)
    times, means = measure.cycle_means(t, v, rises)
    assert np.array_equal(times, rises[:-1])
    assert np.allclose(means, 0.05, atol=1e-5)


def test_cycle_peaks_and_means_refuse_bad_crossings():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * 8e9 * t)
    with pytest.raises(ValueError):
        measure.cycle_means(t, v, [0.5e-9, 1.5e-9])
    with pytest.raises(ValueError):
        measure.cycle_peaks(t, v, [0.3002e-9, 0.3008e-9])
    with pytest.raises(ValueError):
        measure.cycle_peaks(t, v, [0.3e-9])


# EYE

def test_eye_height_with_intersymbol_interference():
    bits = prbs7(254)
    symbols = 2.0 * bits - 1.0
    levels = 0.1 * (symbols + 0.2 * np.roll(symbols, 1))
    t, v = nrz(levels, delay=20e-12, rise=10e-12)
    eye = measure.fold_eye(t, v, tank_crossings(t))
    assert eye.height == pytest.approx(0.16, abs=1e-6)


@pytest.mark.parametrize("weak_one, weak_zero", [(0.02, -0.09), (0.09, -0.02)])
@pytest.mark.parametrize("reverse", [False, True])
def test_eye_height_takes_the_worst_of_ones_and_zeros(weak_one, weak_zero, reverse):
    bits = prbs7(254)
    if reverse:
        bits = bits[::-1].copy()
    isolated = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k + 1] != bits[k]]
    lone_ones = [k for k in isolated if bits[k] == 1]
    lone_zeros = [k for k in isolated if bits[k] == 0]
    levels = np.where(bits == 1, 0.1, -0.1)
    levels[lone_ones[1]] = weak_one
    levels[lone_zeros[-2]] = weak_zero
    t, v = nrz(levels, delay=20e-12, rise=10e-12)
    eye = measure.fold_eye(t, v, tank_crossings(t))
    assert eye.height == pytest.approx(0.11, abs=1e-6)


def test_eye_width_with_edge_jitter():
    bits = prbs7(254)
    jitter = 6.25e-12 * (-1.0) ** np.arange(bits.size)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=20e-12, rise=10e-12, jitter=jitter)
    eye = measure.fold_eye(t, v, tank_crossings(t))
    assert eye.width == pytest.approx(0.8, abs=0.02)
    assert eye.height == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("delay, phase, first_bit", [(20e-12, 0.82, 1), (50e-12, 0.30, 0)])
def test_eye_phase_and_decisions_follow_the_data_delay(delay, phase, first_bit):
    bits = prbs7(254)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=delay, rise=UI)
    crossing = tank_crossings(t)
    assert crossing[0] == pytest.approx(UI, abs=0.1e-12)
    eye = measure.fold_eye(t, v, crossing)
    assert eye.phase == pytest.approx(phase, abs=0.01)
    assert eye.height == pytest.approx(0.2, abs=0.005)

    decided = measure.decide_bits(t, v, crossing, eye.phase)
    expected = bits[first_bit:first_bit + decided.size]
    assert decided.size >= 250
    assert np.array_equal(decided[:expected.size], expected)
    assert np.array_equal(measure.decide_bits(t, -v, crossing, eye.phase)[:expected.size], 1 - expected)


@pytest.mark.parametrize("delay, phase", [(20e-12, 0.82), (50e-12, 0.30)])
def test_flat_topped_eye_is_decided_in_its_middle(delay, phase):
    bits = prbs7(254)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=delay, rise=10e-12)
    eye = measure.fold_eye(t, v, tank_crossings(t))
    assert eye.phase == pytest.approx(phase, abs=0.01)
    assert eye.height == pytest.approx(0.2, abs=1e-6)


# EYE LABELLED BY THE BITS SENT
# A tank crossing of tank_crossings lies at (k + 1) UI. With the data 20 ps late, the decision
# 0.82 UI after crossing k reads bit k + 1, and with it 50 ps late the one 0.30 UI after reads bit k.
# The window of that eye starts 0.80 UI after a crossing, so with the data 50 ps late a decision at
# 0.10 UI reads bit k and one at 0.90 UI bit k + 1.

PHASE = {20e-12: 0.82, 50e-12: 0.30}


def sent_labels(bits, delay, count, phase=None):
    phase = PHASE[delay] if phase is None else phase
    first = int(np.floor(phase + 1 - delay / UI))
    labels = np.full(count, -1, dtype=np.int8)
    usable = min(count, bits.size - first)
    labels[:usable] = bits[first:first + usable]
    return labels


def crossed_lane(bits):
    """Ones at +100 mV and zeros at -65 mV, with one lone zero sent at +5 mV."""
    levels = np.where(bits == 1, 0.1, -0.065)
    lone_zero = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k + 1] == 1 and bits[k] == 0][3]
    levels[lone_zero] = 0.005
    return nrz(levels, delay=20e-12, rise=10e-12)


def test_crossed_bit_closes_the_labelled_eye():
    bits = prbs7(254)
    t, v = crossed_lane(bits)
    crossing = tank_crossings(t)
    assert measure.fold_eye(t, v, crossing).height == pytest.approx(0.070, abs=1e-6)
    eye = measure.fold_eye(t, v, crossing, sent=sent_labels(bits, 20e-12, crossing.size), decision_phase=0.82)
    assert eye.height == pytest.approx(-0.005, abs=1e-6)
    assert eye.width == 0.0


@pytest.mark.parametrize("delay", [20e-12, 50e-12])
def test_labelled_eye_of_a_clean_link_and_of_a_wrong_latency(delay):
    bits = prbs7(254)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=delay, rise=10e-12)
    crossing = tank_crossings(t)
    eye = measure.fold_eye(t, v, crossing, sent=sent_labels(bits, delay, crossing.size), decision_phase=PHASE[delay])
    assert eye.height == pytest.approx(0.2, abs=1e-6)
    assert eye.width == pytest.approx(measure.fold_eye(t, v, crossing).width, abs=1e-9)
    late = np.roll(sent_labels(bits, delay, crossing.size), 1)
    late[0] = -1
    closed = measure.fold_eye(t, v, crossing, sent=late, decision_phase=PHASE[delay])
    assert closed.height < 1e-9
    assert closed.width == 0.0


@pytest.mark.parametrize("weak_one, weak_zero", [(0.02, -0.09), (0.09, -0.02)])
@pytest.mark.parametrize("reverse", [False, True])
def test_labelled_eye_takes_the_worst_of_ones_and_zeros(weak_one, weak_zero, reverse):
    bits = prbs7(254)
    if reverse:
        bits = bits[::-1].copy()
    isolated = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k + 1] != bits[k]]
    levels = np.where(bits == 1, 0.1, -0.1)
    levels[[k for k in isolated if bits[k] == 1][1]] = weak_one
    levels[[k for k in isolated if bits[k] == 0][-2]] = weak_zero
    t, v = nrz(levels, delay=20e-12, rise=10e-12)
    crossing = tank_crossings(t)
    eye = measure.fold_eye(t, v, crossing, sent=sent_labels(bits, 20e-12, crossing.size), decision_phase=0.82)
    assert eye.height == pytest.approx(0.11, abs=1e-6)


@pytest.mark.parametrize("crossed_one", [False, True])
def test_the_worse_crossed_bit_sets_the_closed_height(crossed_one):
    bits = prbs7(254)
    levels = np.where(bits == 1, 0.1, -0.1)
    lone_ones = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k + 1] == 0 and bits[k] == 1]
    lone_zeros = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k + 1] == 1 and bits[k] == 0]
    levels[lone_ones[2]] = -0.008 if crossed_one else -0.003
    levels[lone_zeros[2]] = 0.003 if crossed_one else 0.008
    t, v = nrz(levels, delay=20e-12, rise=10e-12)
    crossing = tank_crossings(t)
    eye = measure.fold_eye(t, v, crossing, sent=sent_labels(bits, 20e-12, crossing.size), decision_phase=0.82)
    assert eye.height == pytest.approx(-0.008, abs=1e-6)


@pytest.mark.parametrize("phase", [0.10, 0.90])
def test_labels_follow_the_decision_phase_on_either_side_of_the_window_start(phase):
    bits = prbs7(254)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=50e-12, rise=10e-12)
    crossing = tank_crossings(t)
    labels = sent_labels(bits, 50e-12, crossing.size, phase=phase)
    other = 1.0 - phase
    assert measure.fold_eye(t, v, crossing, sent=labels, decision_phase=phase).height == pytest.approx(0.2, abs=1e-6)
    assert measure.fold_eye(t, v, crossing, sent=labels, decision_phase=other).height < 1e-9


def test_labelled_eye_refuses_garbled_labels():
    bits = prbs7(64)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=20e-12, rise=10e-12)
    crossing = tank_crossings(t)
    labels = sent_labels(bits, 20e-12, crossing.size)
    two = labels.copy()
    two[5] = 2
    unknown = labels.astype(float)
    unknown[5] = np.nan
    for garbled in (labels[:-1], two, unknown, np.full(crossing.size, -1), np.ones(crossing.size, dtype=int),
                    np.array([str(label) for label in labels])):
        with pytest.raises(ValueError):
            measure.fold_eye(t, v, crossing, sent=garbled, decision_phase=0.82)
    for phase in (None, 1.0, -0.1, np.nan):
        with pytest.raises(ValueError):
            measure.fold_eye(t, v, crossing, sent=labels, decision_phase=phase)


def test_eye_refuses_bad_inputs():
    bits = prbs7(64)
    t, v = nrz(np.where(bits == 1, 0.1, -0.1), delay=20e-12, rise=10e-12)
    crossing = tank_crossings(t)
    with pytest.raises(ValueError):
        measure.fold_eye(t, np.full_like(v, 0.1), crossing)
    with pytest.raises(ValueError):
        measure.fold_eye(t, v, crossing[:3])
    with pytest.raises(ValueError):
        measure.fold_eye(t, v, crossing[::-1])
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.fold_eye(t, broken, crossing)
    with pytest.raises(ValueError):
        measure.decide_bits(t, v, crossing, 1.2)


# PRBS COMPARISON

@pytest.mark.parametrize("latency", [5, 35])
def test_prbs_latency_and_errors(latency):
    sent = prbs7(600)
    received = np.concatenate([np.zeros(latency, dtype=np.int8), sent])
    received[latency + np.array([100, 200, 300])] ^= 1
    match = measure.compare_prbs(received, sent, max_latency=40, min_bits=500)
    assert match == (3, 600, latency)


def test_prbs_received_from_later_in_the_sequence():
    sent = prbs7(600)
    match = measure.compare_prbs(sent[20:], sent, max_latency=40, min_bits=500, min_latency=-40)
    assert match == (0, 580, -20)


def test_prbs_inverted_polarity_is_all_errors():
    sent = prbs7(600)
    match = measure.compare_prbs(1 - sent, sent, max_latency=0, min_bits=500)
    assert match == (600, 600, 0)


@pytest.mark.parametrize("received, sent", [
    ([], [0, 1, 1]),
    ([0, 1, 2, 1], [0, 1, 1, 1]),
    ([0.0, 1.0, np.nan, 1.0], [0, 1, 1, 1]),
    (["0", "1", "1", "1"], [0, 1, 1, 1]),
    ([[0, 1], [1, 1]], [0, 1, 1, 1]),
])
def test_prbs_refuses_garbled_bits(received, sent):
    with pytest.raises(ValueError):
        measure.compare_prbs(received, sent, max_latency=0, min_bits=1)


def test_prbs_refuses_too_few_bits():
    sent = prbs7(600)
    with pytest.raises(ValueError):
        measure.compare_prbs(sent[:400], sent, max_latency=10, min_bits=500)


# ENERGY

def test_energy_per_bit():
    assert measure.energy_pj_per_bit(22.5e-3, 0.7, 16e9) == pytest.approx(0.984375)


@pytest.mark.parametrize("current, vdd, rate", [(-22.5e-3, 0.7, 16e9), (22.5e-3, 0.7, 0.0), (np.nan, 0.7, 16e9)])
def test_energy_refuses_bad_inputs(current, vdd, rate):
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(current, vdd, rate)


# FIXED-RATE CLOCK

def wandering_link(amplitude, cycles=4, bits_count=508, rise=10e-12, delay=20e-12):
    """Tank crossings and NRZ data that share a cosine timing wander of the given amplitude.

    The wander runs whole cycles over the data, so a straight line fitted to the crossings
    is the nominal clock and the residual is the wander itself."""
    bits = np.tile(prbs7(254), 2)[:bits_count]
    span = bits_count * UI

    def wander(time):
        return amplitude * np.cos(2 * np.pi * cycles * time / span)

    levels = np.where(bits == 1, 0.1, -0.1)
    jitter = wander(np.arange(bits.size) * UI + delay)
    t, v = nrz(levels, delay=delay, rise=rise, jitter=jitter)
    index = np.arange(bits_count + 1)
    clock = index * UI + wander(index * UI)
    return t, v, clock, bits


def test_fitted_clock_of_a_steady_tank_is_its_crossings():
    crossing = 3e-9 + np.arange(400) * 63e-12
    clock = measure.fitted_clock(crossing)
    assert clock.period == pytest.approx(63e-12, rel=1e-9)
    assert np.allclose(clock.times, crossing, atol=1e-18)
    assert np.max(np.abs(clock.error)) < 1e-18


def test_fitted_clock_error_is_the_wander():
    index = np.arange(1000)
    wander = 20e-12 * np.cos(2 * np.pi * 5 * index / index.size)
    clock = measure.fitted_clock(1e-9 + index * UI + wander)
    assert clock.period == pytest.approx(UI, rel=1e-6)
    assert np.ptp(clock.error) == pytest.approx(40e-12, rel=0.01)
    assert np.allclose(clock.error, wander, atol=0.1e-12)


def test_fitted_clock_refuses_a_missing_crossing():
    crossing = np.delete(np.arange(200) * UI, 120)
    with pytest.raises(ValueError):
        measure.fitted_clock(crossing)
    with pytest.raises(ValueError):
        measure.fitted_clock([1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.fitted_clock([3e-9, 2e-9, 1e-9, 0.0])


def test_wander_common_to_clock_and_data_closes_only_the_fixed_rate_fold():
    t, v, tank, bits = wandering_link(20e-12)
    clock = measure.fitted_clock(tank[tank <= t[-1]])
    assert np.ptp(clock.error) == pytest.approx(40e-12, rel=0.02)

    tank_eye = measure.fold_eye(t, v, tank)
    fixed_eye = measure.fold_eye(t, v, clock.times)
    assert tank_eye.width > 0.95
    assert fixed_eye.width == pytest.approx(1 - 40e-12 / UI, abs=0.03)
    assert fixed_eye.height == pytest.approx(0.2, abs=0.005)

    decided = measure.decide_bits(t, v, clock.times, fixed_eye.phase)
    assert measure.compare_prbs(decided, bits, max_latency=2, min_bits=500, min_latency=-2) == (0, 507, 0)


@pytest.mark.parametrize("amplitude", [5e-12, 12e-12])
def test_fixed_rate_fold_closes_by_the_wander_peak_to_peak(amplitude):
    t, v, tank, _ = wandering_link(amplitude)
    clock = measure.fitted_clock(tank[tank <= t[-1]])
    eye = measure.fold_eye(t, v, clock.times)
    assert eye.width == pytest.approx(1 - 2 * amplitude / UI, abs=0.03)


# WAVEFORM FILES

def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def test_vectors_are_read_by_name_in_any_order(tmp_path):
    path = tmp_path / "wave.txt"
    t = np.arange(6) * 1e-12
    write_table(path, ["time", "i(vdd)", "v(a)"], [t, -t, 2 * t])
    wave = measure.read_vectors(path, ["v(a)", "I(VDD)", "time"])
    assert np.allclose(wave["v(a)"], 2 * t) and np.allclose(wave["I(VDD)"], -t) and np.allclose(wave["time"], t)
    assert sorted(measure.read_vectors(path)) == ["i(vdd)", "time", "v(a)"]


@pytest.mark.parametrize("header, columns", [
    (["time", "v(b)"], 2),
    (["time", "v(a)", "v(a)"], 3),
    (["time", "v(a)"], 3),
    (["v(a)", "time"], 2),
])
def test_vectors_refuse_mismatched_names(tmp_path, header, columns):
    path = tmp_path / "wave.txt"
    write_table(path, header, [np.arange(4.0)] * columns)
    with pytest.raises(ValueError):
        measure.read_vectors(path, ["time", "v(a)"])


def test_vectors_refuse_a_file_without_names_or_rows(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((5, 2)))
    with pytest.raises(ValueError):
        measure.read_vectors(path, ["time"])
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(ValueError):
        measure.read_vectors(path, ["time", "v(a)"])
    path.write_text("time v(a)\n0 1\n1e-12 nan\n")
    with pytest.raises(ValueError):
        measure.read_vectors(path, ["time", "v(a)"])
    with pytest.raises(FileNotFoundError):
        measure.read_vectors(tmp_path / "none.txt", ["time"])


def test_energy_divides_by_the_rate_given():
    assert measure.energy_pj_per_bit(22.5e-3, 0.7, 15.9e9) == pytest.approx(22.5e-3 * 0.7 / 15.9e9 * 1e12)
    assert measure.energy_pj_per_bit(22.5e-3, 0.7, 15.9e9) > measure.energy_pj_per_bit(22.5e-3, 0.7, 16e9)
