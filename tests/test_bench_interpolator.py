import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench_interpolator as bench

PERIOD = 500e-12
STEP = PERIOD / 128


def test_rise_time_of_a_sine_is_the_arcsine_span():
    t = np.linspace(0, 2e-9, 20001)
    v = 0.5 + 0.15 * np.sin(2 * np.pi * 2e9 * t)
    expected = 2 * np.arcsin(0.6) / (2 * np.pi * 2e9)
    assert bench.rise_time(t, v, 0.2e-9) == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(102.4e-12, rel=0.01)


def test_rise_time_of_a_linear_edge_is_sixty_percent_of_it():
    t = np.linspace(0, 1e-9, 10001)
    v = np.clip((t - 0.3e-9) / 100e-12, 0, 1)
    assert bench.rise_time(t, v, 0.0) == pytest.approx(60e-12, rel=0.01)


@pytest.mark.parametrize("edges", [(80e-12, 160e-12), (160e-12, 80e-12)])
def test_rise_time_takes_the_shortest_edge_in_either_order(edges):
    t = np.linspace(0, 2e-9, 40001)
    first = np.clip((t - 0.2e-9) / edges[0], 0, 1)
    second = np.clip((t - 1.2e-9) / edges[1], 0, 1)
    v = first - np.clip((t - 0.8e-9) / 50e-12, 0, 1) + second
    assert bench.rise_time(t, v, 0.0) == pytest.approx(0.6 * min(edges), rel=0.01)


def test_rise_time_ignores_falling_edges():
    t = np.linspace(0, 1e-9, 10001)
    v = 1 - np.clip((t - 0.3e-9) / 40e-12, 0, 1)
    with pytest.raises(ValueError):
        bench.rise_time(t, v, 0.0)


def test_rise_time_of_a_flat_signal_raises():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        bench.rise_time(t, np.zeros_like(t), 0.0)


def test_even_phases_give_the_nominal_step_and_range():
    table = bench.step_table(np.arange(128) * STEP)
    assert table["step_max"] == pytest.approx(STEP)
    assert table["range"] == pytest.approx(127 * STEP)
    assert np.allclose(table["step"], STEP)


def test_phases_wrapped_into_the_period_unwrap():
    phases = (100e-12 + np.arange(128) * STEP) % PERIOD
    table = bench.step_table(phases)
    assert table["range"] == pytest.approx(127 * STEP)
    assert np.allclose(np.diff(table["phase"]), STEP)


@pytest.mark.parametrize("where", [5, 120])
def test_largest_step_is_found_wherever_it_sits(where):
    steps = np.full(128, STEP)
    steps[where] = 9e-12
    steps[where + 2] = STEP - (9e-12 - STEP)
    phases = np.cumsum(steps) % PERIOD
    table = bench.step_table(phases)
    assert table["step_max"] == pytest.approx(9e-12)
    assert int(np.argmax(np.abs(table["step"]))) == where


def test_step_across_the_wrap_is_counted():
    phases = np.arange(128) * 3.8e-12
    table = bench.step_table(phases)
    assert table["step"][0] == pytest.approx(PERIOD - 127 * 3.8e-12)
    assert table["step_max"] == pytest.approx(PERIOD - 127 * 3.8e-12)


def test_backward_step_counts_by_its_size():
    phases = np.arange(128) * STEP
    phases[60] -= 12e-12
    table = bench.step_table(phases)
    assert table["step_max"] == pytest.approx(12e-12 + STEP)
    assert table["step"][60] < 0


def test_garbled_phases_raise():
    with pytest.raises(ValueError):
        bench.step_table([1e-12])
    with pytest.raises(ValueError):
        bench.step_table([0.0, np.nan, 2e-12])


def test_phase_is_taken_after_the_last_reference_crossing():
    reference = np.arange(10) * PERIOD
    times = np.array([1.1e-9, 2.45e-9])
    assert np.allclose(bench.phases_after_reference(times, reference), [100e-12, 450e-12])


def test_phase_without_a_reference_before_it_raises():
    with pytest.raises(ValueError):
        bench.phases_after_reference([0.1e-9], [0.5e-9, 1e-9])


def test_missing_reference_crossing_raises():
    with pytest.raises(ValueError):
        bench.phases_after_reference([2.9e-9], [0.0, 0.5e-9, 1e-9])


def test_code_crossing_is_the_nearest_to_its_expected_time():
    crossings = np.array([1.0e-9, 1.51e-9, 2.02e-9])
    assert np.allclose(bench.code_crossings(crossings, [1.5e-9, 2.0e-9]), [1.51e-9, 2.02e-9])


def test_code_crossing_far_from_its_expected_time_raises():
    with pytest.raises(ValueError):
        bench.code_crossings(np.array([1.0e-9, 1.25e-9]), [1.42e-9])
    with pytest.raises(ValueError):
        bench.code_crossings(np.array([]), [1.0e-9])


def test_schedule_sets_each_code_before_its_crossing_and_settles_quadrants():
    starts, expected, stop = bench.code_schedule(0.6e-9)
    assert len(starts) == len(expected) == 128
    lead = expected - starts
    assert np.all(lead >= bench.LEAD_S - 1e-15)
    assert lead[0] >= bench.START_SETTLE_S - 1e-15
    assert np.all(lead[32::32] >= bench.QUADRANT_SETTLE_S - 1e-15)
    assert np.all(lead[1::32] >= bench.FIRST_STEP_SETTLE_S - 1e-15)
    assert np.all(lead[2::32] >= bench.EARLY_STEP_SETTLE_S - 1e-15)
    assert np.all(lead[4::32] < bench.LEAD_S + PERIOD)
    assert np.allclose((expected - 0.6e-9) % PERIOD, (np.arange(128) * STEP) % PERIOD)
    assert stop == pytest.approx(expected[-1] + bench.LEAD_S)


def test_wave_file_is_read_by_column_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b,c)\n0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    wave = bench.read_wave(path)
    assert np.allclose(bench.column(wave, "v(b,c)"), [2, 4, 6])
    with pytest.raises(KeyError):
        bench.column(wave, "v(d)")


def test_missing_or_garbled_wave_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_wave(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text("time v(a) v(b)\n0 1\n1e-12 3\n")
    with pytest.raises(ValueError):
        bench.read_wave(path)


def test_table_round_trip(tmp_path):
    table = bench.step_table(np.arange(128) * STEP)
    path = tmp_path / "table.csv"
    bench.write_table(path, table)
    code, phase, step = bench.read_table(path)
    assert list(code) == list(range(128))
    assert np.allclose(phase, np.arange(128) * STEP * 1e12, atol=1e-3)
    assert np.allclose(step, STEP * 1e12, atol=1e-3)


def _differential_wave(amplitude, spike_time):
    t = np.linspace(0, 4e-9, 8001)
    v = amplitude * np.sin(2 * np.pi * 2e9 * t)
    v[t < spike_time] += 1.0
    return {"time": t, "v(oia_p)": 0.5 + v / 2, "v(oia_n)": 0.5 - v / 2}


def test_output_swing_is_half_the_differential_span_after_start():
    wave = _differential_wave(0.3, 1e-9)
    assert bench.output_swing(wave, 2e-9) == pytest.approx(0.3, rel=0.01)


def test_output_swing_without_samples_or_column_raises():
    wave = _differential_wave(0.3, 0.0)
    with pytest.raises(ValueError):
        bench.output_swing(wave, 5e-9)
    with pytest.raises(KeyError):
        bench.output_swing({"time": wave["time"], "v(oia_p)": wave["v(oia_p)"]}, 1e-9)
    with pytest.raises(KeyError):
        bench.output_swing(wave, 1e-9, stream="b")


def test_wave_file_with_a_repeated_or_missing_name_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(a)\n0 1 2\n1e-12 3 4\n")
    with pytest.raises(ValueError):
        bench.read_wave(path)
    path.write_text("0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    with pytest.raises(ValueError):
        bench.read_wave(path)


def test_converter_presence_is_read_from_the_corner_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(".subckt cml_to_cmos in_p in_n out vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.converter_in_netlist()
    netlist.write_text(".subckt interpolator a b\n.ends\n")
    assert not bench.converter_in_netlist()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(bench.simulate.SimulationError):
        bench.converter_in_netlist()


# MOST NEGATIVE STEP

def test_even_phases_have_no_negative_step():
    table = bench.step_table(np.arange(128) * STEP)
    assert table["step_min"] == pytest.approx(STEP)


@pytest.mark.parametrize("where", [32, 96])
def test_most_negative_step_is_signed_and_found_wherever_it_sits(where):
    steps = np.full(128, STEP)
    steps[where] = -0.4e-12
    steps[where + 1] = 2 * STEP + 0.4e-12
    steps[10] = -0.1e-12
    steps[11] = 2 * STEP + 0.1e-12
    table = bench.step_table(np.cumsum(steps) % PERIOD)
    assert table["step_min"] == pytest.approx(-0.4e-12)
    assert int(np.argmin(table["step"])) == where


def test_step_table_folds_with_the_period_given():
    period = 499.4e-12
    phases = (50e-12 + np.arange(128) * period / 128) % period
    table = bench.step_table(phases, period)
    assert table["step_min"] == pytest.approx(period / 128)
    assert table["step"][0] == pytest.approx(period / 128)


# LEVELS

def _sine(t, amplitude, offset=0.0, frequency=2e9):
    return offset + amplitude * np.sin(2 * np.pi * frequency * t)


@pytest.mark.parametrize("order", [(0.30, 0.20), (0.20, 0.30)])
def test_least_swing_takes_the_smallest_leg_and_period_in_either_order(order):
    t = np.linspace(0, 4e-9, 40001)
    shrink = np.where(t < 2e-9, 1.0, 0.8)
    legs = [_sine(t, order[0] / 2) * shrink, _sine(t, order[1] / 2)]
    edges = np.arange(1, 8) * 500e-12
    assert bench.least_swing(t, legs, edges) == pytest.approx(min(0.8 * order[0], order[1]), rel=0.01)


def test_least_swing_of_a_square_leg_is_its_full_span():
    t = np.linspace(0, 3e-9, 30001)
    square = np.where(np.sin(2 * np.pi * 2e9 * t) > 0, 0.56, 0.26)
    assert bench.least_swing(t, [square], [0.5e-9, 1e-9, 1.5e-9]) == pytest.approx(0.30)


def test_least_swing_without_a_whole_period_or_legs_raises():
    t = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        bench.least_swing(t, [_sine(t, 0.1)], [1e-9])
    with pytest.raises(ValueError):
        bench.least_swing(t, [], [1e-9, 1.5e-9])
    with pytest.raises(ValueError):
        bench.least_swing(t[:3], [_sine(t[:3], 0.1)], [0.0, 1e-12])


def _cml_pair(t, swings, high):
    """Output pair rising at k x 500 ps whose single-ended swing steps to swings[k] at k x 500 ps - 250 ps."""
    index = np.clip(((t + 250e-12) // 500e-12).astype(int), 0, len(swings) - 1)
    swing = np.asarray(swings)[index]
    half = swing / 2 * np.sin(2 * np.pi * 2e9 * t)
    return high - swing / 2 + half, high - swing / 2 - half


@pytest.mark.parametrize("swings", [(0.24, 0.18, 0.22), (0.18, 0.24, 0.22)])
def test_code_levels_take_the_least_swing_and_high_level(swings):
    t = np.linspace(0, 2e-9, 20001)
    positive, negative = _cml_pair(t, [0.1] + list(swings) + [0.1], 0.62)
    swing, high = bench.code_levels(t, positive, negative, [0.5e-9, 1.0e-9, 1.5e-9], 500e-12)
    assert swing == pytest.approx(0.18, rel=0.01)
    assert high == pytest.approx(0.62, abs=2e-3)


def test_code_levels_read_the_high_level_not_the_middle():
    t = np.linspace(0, 2e-9, 20001)
    positive, negative = _cml_pair(t, [0.2] * 4, 0.60)
    swing, high = bench.code_levels(t, positive, negative, [0.75e-9, 1.25e-9], 500e-12)
    assert swing == pytest.approx(0.2, rel=0.01)
    assert high == pytest.approx(0.60, abs=2e-3)


def test_code_levels_need_a_whole_period_about_each_crossing():
    t = np.linspace(0, 2e-9, 20001)
    positive, negative = _cml_pair(t, [0.2] * 4, 0.60)
    with pytest.raises(ValueError):
        bench.code_levels(t, positive, negative, [1.9e-9], 500e-12)
    with pytest.raises(ValueError):
        bench.code_levels(t, positive, negative, [], 500e-12)


# SCHEDULE OF THE SECOND INTERPOLATOR

def test_schedule_of_the_second_half_settles_its_own_quadrant_edges():
    period = 499.4e-12
    starts, expected, stop = bench.code_schedule(3.2e-9, 64, period, first_code=64)
    lead = expected - starts
    assert lead[0] >= bench.START_SETTLE_S - 1e-15
    assert lead[32] >= bench.QUADRANT_SETTLE_S - 1e-15
    assert lead[33] >= bench.FIRST_STEP_SETTLE_S - 1e-15
    assert lead[31] < bench.LEAD_S + period
    assert np.allclose((expected - 3.2e-9) % period, (np.arange(64) * period / 128) % period)
    assert expected[0] == pytest.approx(3.2e-9)


def test_schedule_past_the_last_code_raises():
    with pytest.raises(ValueError):
        bench.code_schedule(3.2e-9, 65, first_code=64)


# RUN PRECONDITIONS

def _corner(tmp_path, monkeypatch, cells):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def _tank_law(vtune):
    return 7.5e9 + 1.4e9 * vtune - 0.6e9 * vtune ** 2


def _fake_start(monkeypatch, law):
    runs = []

    def start_run(run_dir, vtune, band):
        runs.append((band, vtune))
        return law(vtune), f"wave at {vtune}"

    monkeypatch.setattr(bench, "start_run", start_run)
    monkeypatch.setattr(bench, "read_wave", lambda path: path)
    return runs


def test_start_takes_the_divider_benchs_vtune_and_checks_it(monkeypatch):
    runs = _fake_start(monkeypatch, lambda vtune: 8.01e9)
    vtune, band, tank_hz, wave = bench.tuned_start("unused", {"divider_band": 1, "divider_vtune_v": 0.1061114}, 0.665)
    assert runs == [(1, 0.106111)] and vtune == 0.106111 and band == 1
    assert tank_hz == 8.01e9 and wave == "wave at 0.106111"


@pytest.mark.parametrize("frequency", [7.95e9, 8.05e9])
def test_start_off_target_at_the_divider_benchs_vtune_fails(monkeypatch, frequency):
    _fake_start(monkeypatch, lambda vtune: frequency)
    with pytest.raises(bench.tuning.TuningError):
        bench.tuned_start("unused", {"divider_band": 0, "divider_vtune_v": 0.1}, 0.665)


def test_start_off_target_is_tuned_again_in_the_same_band(monkeypatch):
    # 0.67 % fast at the divider's vtune, on a law of 8 GHz/V
    law = lambda vtune: 8.0536e9 + 8e9 * (vtune - 0.111053)
    runs = _fake_start(monkeypatch, law)
    vtune, band, tank_hz, wave = bench.tuned_start("unused", {"divider_band": 0, "divider_vtune_v": 0.111053}, 0.735)
    assert band == 0 and {run_band for run_band, _ in runs} == {0}
    assert abs(tank_hz / 8e9 - 1) <= bench.tuning.TOLERANCE
    assert vtune == pytest.approx(0.111053 - 0.0536 / 8, abs=1e-3)
    assert wave == f"wave at {vtune}" and law(vtune) == tank_hz
    assert runs[0] == (0, 0.111053) and len(runs) <= 3 + bench.RETUNE_STEPS


@pytest.mark.parametrize("figures", [None, {}, {"divider_swing_v": 0.33}, {"divider_vtune_v": 0.1},
                                     {"divider_band": 0}])
def test_start_without_the_divider_vtune_runs_nothing(monkeypatch, figures):
    runs = _fake_start(monkeypatch, lambda vtune: 8e9)
    with pytest.raises(KeyError):
        bench.tuned_start("unused", figures, 0.665)
    assert runs == []


def test_run_without_converters_in_the_netlist_fails(tmp_path, monkeypatch):
    _corner(tmp_path, monkeypatch, ".subckt interpolator a b\n.ends\n")
    monkeypatch.setattr(bench.simulate, "run_deck", lambda *args, **kwargs: pytest.fail("ran a deck"))
    with pytest.raises(bench.simulate.SimulationError):
        bench.run(tmp_path / "run", {"divider_band": 0, "divider_vtune_v": 0.12})


def test_sweep_deck_carries_both_interpolators_and_their_converters():
    text = (bench.simulate.ROOT / bench.DECK).read_text().lower().replace("\n+", " ")
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert instances.count("interpolator") == 2
    assert instances.count("tank") == 1 and instances.count("divider") == 1
    assert instances.count("cml_to_cmos") == 12
    assert instances.count("mux4") == 2
