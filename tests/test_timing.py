import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench_interpolator  # noqa: E402
import plots  # noqa: E402
import timing  # noqa: E402

STEP_S = 3.90625e-12
DIVIDER_S = 500e-12
BIT_S = 125e-12
FLIP = 80.5


def linear_table(divider_s=DIVIDER_S):
    return timing.PhaseTable(np.arange(128) * STEP_S, divider_s)


def probabilities(table, code, flip=FLIP, jitter_s=timing.JITTER_S):
    u = timing.data_timing(table, code, flip)
    return timing.read_probability(u, np.arange(8), jitter_s / table.bit_time)


def write_csv(path, phases_s):
    table = {"phase": np.asarray(phases_s), "step": np.zeros(len(phases_s))}
    bench_interpolator.write_table(path, table)
    return path


# PHASE TABLE

def test_phase_of_fractional_codes_and_across_the_wrap():
    table = linear_table()
    assert table.bit_time == pytest.approx(BIT_S)
    assert table.phase(80.5) == pytest.approx(80.5 * STEP_S)
    assert table.phase(128) == pytest.approx(DIVIDER_S)
    assert table.phase(130) == pytest.approx(table.phase(2) + DIVIDER_S)
    assert table.phase(-1) == pytest.approx(table.phase(127) - DIVIDER_S)
    assert table.phase(127.5) == pytest.approx((127 * STEP_S + DIVIDER_S) / 2)


def test_seam_step_comes_from_the_divider_period():
    table = linear_table(510e-12)
    assert table.phase(128) - table.phase(127) == pytest.approx(510e-12 - 127 * STEP_S)


def test_table_given_modulo_the_period_is_unwrapped():
    raw = (np.arange(128) * STEP_S + 300e-12) % DIVIDER_S
    table = timing.PhaseTable(raw, DIVIDER_S)
    assert np.allclose(np.diff(table.phases), STEP_S)


@pytest.mark.parametrize("garble", ["nan", "short", "swapped", "too_long_a_range"])
def test_garbled_table_raises(garble):
    phases = np.arange(128) * STEP_S
    divider_s = DIVIDER_S
    if garble == "nan":
        phases[40] = np.nan
    elif garble == "short":
        phases = phases[:127]
    elif garble == "swapped":
        phases[[40, 41]] = phases[[41, 40]]
    else:
        divider_s = 490e-12
    with pytest.raises(ValueError):
        timing.PhaseTable(phases, divider_s)


def stepping_back_table(fall_s):
    steps = np.full(128, STEP_S)
    steps[[32, 64, 96]] = -fall_s
    steps[[33, 65, 97]] = 2 * STEP_S + fall_s - 0.5e-12
    steps[0] = 0.0
    return timing.PhaseTable(np.cumsum(steps), DIVIDER_S)


def test_small_fall_at_a_quadrant_change_is_kept():
    table = stepping_back_table(0.4e-12)
    assert table.phase(64) - table.phase(63) == pytest.approx(-0.4e-12)


def test_fall_of_more_than_half_a_step_raises():
    with pytest.raises(ValueError):
        stepping_back_table(2.5e-12)


def test_table_of_another_tank_is_scaled_before_unwrapping(tmp_path):
    # A table measured on a tank 0.3 % slow, whose wrap from code 127 to 0 steps back a quarter step
    table_period = DIVIDER_S * 1.003
    table_step = table_period / 128
    phases = np.arange(128) * (table_period + 0.25 * table_step) / 127
    path = write_csv(tmp_path / "phase.csv", phases)
    table = timing.PhaseTable.from_file(path, 8.0e9, table_period)
    assert table.divider_period == pytest.approx(DIVIDER_S)
    assert table.phase(128) - table.phase(127) == pytest.approx(-0.25 * DIVIDER_S / 128, rel=1e-6)
    assert table.phase(127) - table.phase(0) == pytest.approx(DIVIDER_S * (1 + 0.25 / 128), rel=1e-9)

    # Unwrapped at the lane's period, the same table falls by 0.63 of a step at the wrap
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(path, 8.0e9)
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(path, 8.0e9, 2 * DIVIDER_S)


def test_table_file_is_read_with_the_tank_frequency(tmp_path):
    path = write_csv(tmp_path / "phase.csv", np.arange(128) * STEP_S)
    table = timing.PhaseTable.from_file(path, 8.0e9)
    assert table.divider_period == pytest.approx(DIVIDER_S)
    assert table.phase(64) == pytest.approx(64 * STEP_S, abs=1e-15)


def test_missing_or_garbled_table_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing.PhaseTable.from_file(tmp_path / "none.csv", 8e9)
    short = write_csv(tmp_path / "short.csv", np.arange(100) * STEP_S)
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(short, 8e9)
    text = write_csv(tmp_path / "text.csv", np.arange(128) * STEP_S)
    text.write_text(text.read_text().replace("3.906", "three"))
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(text, 8e9)
    decreasing = write_csv(tmp_path / "decreasing.csv", -np.arange(128) * STEP_S)
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(decreasing, 8e9)
    with pytest.raises(ValueError):
        timing.PhaseTable.from_file(write_csv(tmp_path / "good.csv", np.arange(128) * STEP_S), 0.0)


# DATA TIMING

def test_data_timing_sign_and_size():
    table = linear_table()
    assert timing.data_timing(table, FLIP, FLIP) == pytest.approx(0.0, abs=1e-12)
    assert timing.data_timing(table, 76.5, FLIP) == pytest.approx(4 * STEP_S / BIT_S)
    assert timing.data_timing(table, 84.5, FLIP) == pytest.approx(-4 * STEP_S / BIT_S)


@pytest.mark.parametrize("code, flip, codes_early", [(2, 126.5, -3.5), (127, 1.5, 2.5)])
def test_data_timing_takes_the_copy_nearest_the_flip(code, flip, codes_early):
    table = linear_table()
    assert timing.data_timing(table, code, flip) == pytest.approx(codes_early * STEP_S / BIT_S)


@pytest.mark.parametrize("offset_v, shift_s", [(10e-3, 1e-12), (-10e-3, -1e-12)])
def test_sampler_offset_moves_the_timing(offset_v, shift_s):
    table = linear_table()
    u = timing.data_timing(table, FLIP, FLIP, offset_v=offset_v, slope=1e10)
    assert u == pytest.approx(shift_s / BIT_S)


def test_sampler_offset_without_a_slope_raises():
    with pytest.raises(ValueError):
        timing.data_timing(linear_table(), FLIP, FLIP, offset_v=5e-3)


# VOTE PROBABILITIES

def test_rising_position_crosses_half_at_the_flip():
    table = linear_table()
    assert probabilities(table, FLIP)[4] == pytest.approx(0.5, abs=1e-9)
    assert probabilities(table, FLIP - 4)[4] > 0.99
    assert probabilities(table, FLIP + 4)[4] < 0.01


def test_other_positions_follow_the_step_away_from_the_flip():
    table = linear_table()
    assert np.allclose(probabilities(table, FLIP - 4), [0, 0, 0, 0, 1, 1, 1, 1], atol=0.01)
    assert np.allclose(probabilities(table, FLIP + 4), [1, 0, 0, 0, 0, 1, 1, 1], atol=0.01)


def test_known_value_one_code_past_the_flip():
    table = linear_table()
    p = probabilities(table, FLIP + 1, jitter_s=5e-12)
    assert p[4] == pytest.approx(ndtr(-STEP_S / 5e-12), abs=1e-9)
    assert p[0] == pytest.approx(1 - ndtr(-STEP_S / 5e-12), abs=1e-9)
    assert p[4] == pytest.approx(0.2173, abs=1e-3)


@pytest.mark.parametrize("position, crossing", [(5, FLIP + 32), (3, FLIP - 32)])
def test_one_bit_is_thirty_two_codes(position, crossing):
    table = linear_table()
    assert probabilities(table, crossing)[position] == pytest.approx(0.5, abs=1e-9)
    assert probabilities(table, crossing - 1)[position] > 0.99
    assert probabilities(table, crossing + 1)[position] < 0.01


def test_doubled_jitter_halves_the_slope():
    table = linear_table()
    slopes = []
    for jitter_s in (2e-12, 4e-12):
        below = probabilities(table, FLIP - 0.05, jitter_s=jitter_s)[4]
        above = probabilities(table, FLIP + 0.05, jitter_s=jitter_s)[4]
        slopes.append((above - below) / 0.1)
    assert slopes[0] < 0
    assert slopes[0] / slopes[1] == pytest.approx(2.0, rel=0.01)


def test_probabilities_of_every_code_and_position():
    table = linear_table()
    p = timing.vote_probabilities(table, FLIP)
    assert p.shape == (128, 8)
    assert np.all((p >= 0) & (p <= 1))
    assert np.allclose(p[:, 4] + p[:, 0], 1.0)
    assert p[80, 4] > 0.99 and p[81, 4] < 0.01


def test_zero_jitter_raises():
    with pytest.raises(ValueError):
        timing.read_probability(0.0, 4, 0.0)


# LOCK

def test_lock_is_the_flip_on_a_bent_table():
    phases = np.arange(128) * STEP_S + 6e-12 * np.sin(np.arange(128) * 2 * np.pi / 128)
    table = timing.PhaseTable(phases, DIVIDER_S)
    assert timing.lock_code(table, 37.3, 40) == pytest.approx(37.3, abs=1e-6)


@pytest.mark.parametrize("flip, start", [(126.5, 2), (1.5, 124), (80.5, 92), (80.5, 70)])
def test_lock_nearest_the_start_across_the_wrap(flip, start):
    assert timing.lock_code(linear_table(), flip, start) == pytest.approx(flip, abs=1e-6)


@pytest.mark.parametrize("start, lock", [(50, 63 - 0.19 / 3.90625), (75, 64 + 0.19 / 5.56)])
def test_lock_nearest_the_start_where_the_phase_steps_back(start, lock):
    steps = np.full(128, STEP_S)
    steps[64], steps[65] = -0.38e-12, 5.56e-12
    steps[0] = 0.0
    table = timing.PhaseTable(np.cumsum(steps), DIVIDER_S)
    assert timing.lock_code(table, 63.5, start, jitter_s=0.01e-12) == pytest.approx(lock, abs=1e-3)


@pytest.mark.parametrize("offset_v", [10e-3, -10e-3])
def test_lock_moves_with_the_sampler_offset(offset_v):
    lock = timing.lock_code(linear_table(), FLIP, 92, offset_v=offset_v, slope=1e10)
    assert lock == pytest.approx(FLIP + np.sign(offset_v) * 1e-12 / STEP_S, abs=1e-4)


@pytest.mark.parametrize("lock, flip, error", [
    (82.0, 80.5, 1.5), (79.0, 80.5, -1.5), (112.5, 80.5, 0.0), (48.5, 80.5, 0.0),
    (96.5, 80.5, -16.0), (2.0, 126.0, 4.0), (126.0, 2.0, -4.0), (95.0, 80.0, 15.0), (65.0, 80.0, -15.0),
])
def test_lock_error_is_taken_modulo_a_tank_period(lock, flip, error):
    assert timing.lock_error(lock, flip) == pytest.approx(error)


# CASE FILE

def test_case_file_layout(tmp_path):
    table = linear_table()
    path = tmp_path / "case.hex"
    timing.write_case(path, table, FLIP, 100.25, "a named run", "python3 model/timing.py ...")
    lines = path.read_text().splitlines()
    assert lines[0] == ("// Generated by model/timing.py from a named run; do not edit, "
                        "regenerate with python3 model/timing.py ....")
    assert lines[3].startswith("// flip_a = 80.500  flip_b = 100.250")
    assert len([line for line in lines if not line.startswith("//")]) == 2048

    values, flips = timing.read_case(path)
    assert flips == (80.5, 100.25)
    assert values[0, 76, 4] == 0xffff and values[0, 84, 4] == 0
    assert values[0, 76, 0] == 0 and values[0, 84, 0] == 0xffff
    assert values[1, 96, 4] == 0xffff and values[1, 104, 4] == 0
    values_line = [line for line in lines if not line.startswith("//")]
    assert values_line[1024 + 96 * 8 + 4] == "ffff"
    assert values_line[100 * 8 + 5] == "ffff" and values_line[100 * 8 + 3] == "0000"


@pytest.mark.parametrize("garble", ["count", "digits", "header"])
def test_garbled_case_file_raises(tmp_path, garble):
    path = tmp_path / "case.hex"
    timing.write_case(path, linear_table(), FLIP, 100.25, "a named run", "regenerate")
    lines = path.read_text().splitlines()
    if garble == "count":
        lines = lines[:-1]
    elif garble == "digits":
        lines[10] = "12g4"
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        timing.read_case(path)


def test_command_line_writes_a_case_that_its_own_command_regenerates(tmp_path):
    csv = write_csv(tmp_path / "phase.csv", np.arange(128) * STEP_S)
    out = tmp_path / "case.hex"
    argv = ["--table", str(csv), "--tank-ghz", "8.0", "--flip-a", "80.5", "--flip-b", "97.25",
            "--run", "a named run", "--out", str(out)]
    assert timing.main(argv) == 0
    first = out.read_text()
    command = first.splitlines()[0].split("regenerate with ", 1)[1].rstrip(".")
    out.unlink()
    subprocess.run(shlex.split(command), cwd=ROOT, check=True, capture_output=True)
    assert out.read_text() == first



def test_committed_slow_corner_case_is_what_its_command_writes(tmp_path):
    case = ROOT / "tests" / "cases" / "training_ss.hex"
    header = case.read_text().splitlines()[0]
    command = shlex.split(header.split("regenerate with ", 1)[1].rstrip("."))
    command[command.index("--out") + 1] = str(tmp_path / "case.hex")
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    written = (tmp_path / "case.hex").read_text().splitlines()
    assert written[1:] == case.read_text().splitlines()[1:]
    values, flips = timing.read_case(case)
    assert flips == (105.5, 121.5)
    assert values[0, 105, 4] > 0x8000 > values[0, 106, 4]
    assert values[1, 121, 4] > 0x8000 > values[1, 122, 4]

# TRAINING TRACE PLOT

def test_training_trace_plot(tmp_path):
    trace = tmp_path / "trace.txt"
    steps = [f"{step} A {92 - step // 3}" for step in range(40)]
    steps += [f"{step} B {(124 + step // 4) % 128}" for step in range(40, 70)]
    trace.write_text("\n".join(steps) + "\n")
    read = plots.read_trace(trace)
    assert read["A"][1][0] == 92 and read["B"][1][-1] == (124 + 69 // 4) % 128
    png = tmp_path / "trace.png"
    plots.training_trace(trace, png)
    assert 0 < png.stat().st_size < 100_000


@pytest.mark.parametrize("text", ["", "1 A\n", "1 C 40\n", "1 a 40\n", "1,A,40\n", "1 A 128\n", "x A 40\n",
                                  "1 A 40.5\n", "1 A 40 7\n", "\n2 B 40\n"])
def test_garbled_training_trace_raises(tmp_path, text):
    trace = tmp_path / "trace.txt"
    trace.write_text("0 A 92\n" + text if text else text)
    with pytest.raises(ValueError):
        plots.read_trace(trace)
