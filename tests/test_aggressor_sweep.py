import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "studies"))
import aggressor_sweep  # noqa: E402
import statistical  # noqa: E402
from wire_study import StudyError  # noqa: E402

STEP = statistical.TIME_STEP
UI = statistical.UNIT_INTERVAL
LENGTH = int(8 * UI / STEP)
BIT_START = 2 * UI


def box_pulse(main=0.1, start=BIT_START):
    """One +1 symbol at the far end, flat over its UI with 10 ps linear edges."""
    time = np.arange(LENGTH) * STEP
    return main * (np.clip((time - start) / 10e-12, 0, 1) - np.clip((time - start - UI) / 10e-12, 0, 1))


def bump_step(amplitude, centre, sigma=3e-12):
    """A crosstalk step response that is one short bump, as far-end coupling gives for a single edge."""
    time = np.arange(LENGTH) * STEP
    return amplitude * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def circular_distance(first, second):
    difference = (first - second) % UI
    return min(difference, UI - difference)


# PHASE SHIFT OF THE CROSSTALK

def test_phase_zero_is_the_bench_default():
    steps = {"a1": bump_step(0.01, 3 * UI), "a2": bump_step(0.02, 3.5 * UI)}
    default = statistical.crosstalk_pulses(steps, BIT_START)
    for pulse, name in zip(default, ("a1", "a2")):
        expected = statistical.through_channel(statistical.aggressor_source(LENGTH, BIT_START), steps[name])
        assert np.array_equal(pulse, expected)


def test_whole_sample_phase_delays_the_crosstalk_by_that_many_samples():
    steps = {"a1": bump_step(0.01, 3 * UI), "a2": bump_step(0.02, 3.5 * UI)}
    base = statistical.crosstalk_pulses(steps, BIT_START)
    moved = statistical.crosstalk_pulses(steps, BIT_START, 10 * STEP)
    for before, after in zip(base, moved):
        assert after[10:] == pytest.approx(before[:-10], abs=1e-15)


def test_a_phase_pair_moves_each_aggressor_on_its_own():
    steps = {"a1": bump_step(0.01, 3 * UI), "a2": bump_step(0.01, 3 * UI)}
    pair = statistical.crosstalk_pulses(steps, BIT_START, (0.0, 20 * STEP))
    together = statistical.crosstalk_pulses(steps, BIT_START, 20 * STEP)
    assert np.array_equal(pair[0], statistical.crosstalk_pulses(steps, BIT_START)[0])
    assert np.array_equal(pair[1], together[1])


# SWEEP WITH KNOWN ANSWERS

def test_quiet_aggressors_give_the_same_eye_at_every_phase():
    victim = box_pulse()
    steps = {"a1": np.zeros(LENGTH), "a2": np.zeros(LENGTH)}
    quiet = statistical.statistical_eye(victim, (), 2e-12)
    sweep = statistical.aggressor_phase_sweep(victim, steps, BIT_START, 2e-12, count=4)
    assert [point.phase_s for point in sweep] == pytest.approx([0, UI / 4, UI / 2, 3 * UI / 4])
    for point in sweep:
        assert point.width_ui == quiet.width_ui
        assert point.height_v == quiet.height_v
    assert statistical.worst_phase(sweep).phase_s == 0.0


def test_single_edge_crosstalk_is_worst_where_it_lands_on_the_eye_centre():
    victim = box_pulse()
    quiet = statistical.statistical_eye(victim, (), 0.0)
    centre = int(np.argmax(victim)) * STEP + quiet.centre_s
    bump = 3.2 * UI
    steps = {"a1": bump_step(0.3, bump), "a2": np.zeros(LENGTH)}

    # The bit's rising edge, half way up its ramp, carries the bump to bump + that instant.
    expected = (centre - bump - BIT_START - statistical.AGGRESSOR_EDGE / 2) % UI
    sweep = statistical.aggressor_phase_sweep(victim, steps, BIT_START, 0.0)
    worst = statistical.worst_phase(sweep)
    assert circular_distance(worst.phase_s, expected) <= UI / statistical.SWEEP_STEPS
    assert worst.width_ui < 0.7 * quiet.width_ui
    assert max(point.width_ui for point in sweep) > worst.width_ui


def test_sweep_needs_a_whole_number_of_phases():
    steps = {"a1": np.zeros(LENGTH), "a2": np.zeros(LENGTH)}
    for count in (0, 2.5):
        with pytest.raises(ValueError):
            statistical.aggressor_phase_sweep(box_pulse(), steps, BIT_START, 0.0, count=count)


# WORST OF THE SWEEP

def point(phase_ps, width_ui, height_mv):
    return statistical.PhasePoint(1e-12 * phase_ps, width_ui, 1e-3 * height_mv)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_width_wins_over_a_lower_height(reverse):
    sweep = [point(0, 0.80, 150.0), point(10, 0.72, 190.0)]
    sweep = sweep[::-1] if reverse else sweep
    assert statistical.worst_phase(sweep).phase_s == pytest.approx(10e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_lower_height_breaks_a_width_tie(reverse):
    sweep = [point(0, 0.792, 197.5), point(10, 0.792, 197.3)]
    sweep = sweep[::-1] if reverse else sweep
    assert statistical.worst_phase(sweep).phase_s == pytest.approx(10e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_earlier_phase_breaks_a_full_tie(reverse):
    sweep = [point(20, 0.776, 148.3), point(30, 0.776, 148.3)]
    sweep = sweep[::-1] if reverse else sweep
    assert statistical.worst_phase(sweep).phase_s == pytest.approx(20e-12)


def test_empty_sweep_has_no_worst_phase():
    with pytest.raises(ValueError):
        statistical.worst_phase([])


# RUN FOLDER

def make_run(root, corner="tt"):
    """A blocks run folder of one corner with model tables as the bench writes them."""
    folder = root / corner
    model = folder / "model"
    model.mkdir(parents=True)
    steps = {"a1": bump_step(0.002, 3 * UI), "a2": bump_step(0.002, 3 * UI)}
    pad_time = np.arange(-BIT_START, 4 * UI, STEP)
    statistical.write_table(model / "pad_pulses.txt", [pad_time, np.zeros(pad_time.size)], ["time_s", "tap3"])
    time = np.arange(LENGTH) * STEP
    statistical.write_table(model / "channel_steps.txt", [time, np.zeros(LENGTH), steps["a1"], steps["a2"]],
                            ["time_s", "victim", "a1", "a2"])
    crosstalk = statistical.crosstalk_pulses(steps, BIT_START)
    statistical.write_table(model / "far_responses.txt", [time, box_pulse()] + crosstalk,
                            ["time_s", "tap3", "a1", "a2"])
    (folder / "command.log").write_text(
        "even_odd_ps = 2\ntap_code = 3\nstat_eye_width_ui = 0.8\nstat_eye_height_mv = 190\n"
        "stat_eye_even_odd_ps = 2\nstat_eye_jitter_rms_ps = 0.5\nstat_eye_noise_rms_mv = 1\n")
    return folder


def sweep_arguments(root, out):
    return [str(root), "--corners", "tt", "--commit", "abc1234", "--steps", "2",
            "--out", str(out / "sweep.md"), "--png", str(out / "sweep.png")]


def test_run_folder_gives_the_document_and_plot(tmp_path):
    make_run(tmp_path / "runs")
    assert aggressor_sweep.main(sweep_arguments(tmp_path / "runs", tmp_path)) == 0
    first = (tmp_path / "sweep.md").read_text().splitlines()[0]
    assert "Generated by studies/aggressor_sweep.py" in first and "abc1234" in first and "runs" in first
    assert (tmp_path / "sweep.png").stat().st_size > 0


@pytest.mark.parametrize("table", ["far_responses.txt", "channel_steps.txt", "pad_pulses.txt"])
def test_missing_table_fails(tmp_path, table):
    folder = make_run(tmp_path)
    (folder / "model" / table).unlink()
    with pytest.raises(FileNotFoundError):
        aggressor_sweep.read_corner(folder)


@pytest.mark.parametrize("table", ["far_responses.txt", "channel_steps.txt", "pad_pulses.txt"])
@pytest.mark.parametrize("garble", ["text", "short", "nan"])
def test_garbled_table_fails(tmp_path, table, garble):
    folder = make_run(tmp_path)
    path = folder / "model" / table
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = {"text": " ".join(["x"] * len(fields)), "short": " ".join(fields[:-1]),
                "nan": " ".join(fields[:-1] + ["nan"])}[garble]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        aggressor_sweep.read_corner(folder)


def test_log_without_tap_code_fails(tmp_path):
    folder = make_run(tmp_path)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("tap_code = 3\n", ""))
    with pytest.raises(StudyError):
        aggressor_sweep.read_corner(folder)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "command.log").unlink()
    with pytest.raises(StudyError):
        aggressor_sweep.read_corner(folder)


def test_crosstalk_that_the_steps_do_not_give_fails(tmp_path):
    folder = make_run(tmp_path)
    table = statistical.read_table(folder / "model" / "far_responses.txt", ["time_s", "tap3", "a1", "a2"])
    statistical.write_table(folder / "model" / "far_responses.txt",
                            [table["time_s"], table["tap3"], 2 * table["a1"], table["a2"]],
                            ["time_s", "tap3", "a1", "a2"])
    with pytest.raises(StudyError):
        aggressor_sweep.read_corner(folder)


def test_missing_corner_exits_non_zero_and_writes_nothing(tmp_path):
    make_run(tmp_path / "runs")
    arguments = sweep_arguments(tmp_path / "runs", tmp_path)
    arguments[arguments.index("tt")] = "tt ss"
    result = subprocess.run([sys.executable, str(ROOT / "studies" / "aggressor_sweep.py")] + arguments,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "sweep.md").exists()
