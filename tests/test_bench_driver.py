import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench_driver  # noqa: E402

FREQUENCY = 8e9
OMEGA = 2 * np.pi * FREQUENCY


def offset_sine(offset, periods=12, step=0.25e-12):
    time = np.arange(0, periods / FREQUENCY, step)
    return time, np.sin(OMEGA * time) - offset


# EVEN-ODD

def test_even_odd_of_offset_sine():
    time, signal = offset_sine(0.05)
    expected = -4 * np.arcsin(0.05) / OMEGA
    assert bench_driver.even_odd_s(time, signal, 0.0) == pytest.approx(expected, rel=0.01)


def test_even_odd_sign_follows_offset():
    time, low = offset_sine(0.05)
    _, high = offset_sine(-0.02)
    assert bench_driver.even_odd_s(time, low, 0.0) < 0
    assert bench_driver.even_odd_s(time, high, 0.0) == pytest.approx(4 * np.arcsin(0.02) / OMEGA, rel=0.01)


def test_even_odd_skips_settling():
    time, signal = offset_sine(0.05)
    signal = np.where(time < 3 / FREQUENCY, np.sin(OMEGA * time) + 0.5, signal)
    late = bench_driver.even_odd_s(time, signal, 3.2 / FREQUENCY)
    assert late == pytest.approx(-4 * np.arcsin(0.05) / OMEGA, rel=0.01)


def test_even_odd_refuses_garbled_waveforms():
    time, signal = offset_sine(0.05)
    with pytest.raises(ValueError):
        bench_driver.even_odd_s(time, np.full_like(signal, 0.3), 0.0)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        bench_driver.even_odd_s(time, signal, 0.0)
    with pytest.raises(ValueError):
        bench_driver.even_odd_s(time[::-1], signal, 0.0)


def test_crossing_slope_of_sine():
    time = np.arange(0, 1e-9, 0.25e-12)
    slope = bench_driver.crossing_slope(time, 0.6 * np.sin(OMEGA * time), 0.1e-9)
    assert slope == pytest.approx(0.6 * OMEGA, rel=0.005)
    with pytest.raises(ValueError):
        bench_driver.crossing_slope(time, np.full_like(time, 0.1), 0.0)


def test_amplitude_imbalance_of_loaded_node():
    time = np.arange(0, 1e-9, 0.5e-12)
    big = 0.33 + 0.33 * np.sin(OMEGA * time)
    small = 0.33 - 0.95 * 0.33 * np.sin(OMEGA * time)
    assert bench_driver.amplitude_imbalance(time, small, big, 0.2e-9) == pytest.approx(0.05, abs=1e-3)
    assert bench_driver.amplitude_imbalance(time, big, small, 0.2e-9) == pytest.approx(1 - 1 / 0.95, abs=1e-3)
    with pytest.raises(ValueError):
        bench_driver.amplitude_imbalance(time, big, small, 2e-9)


def test_stated_cases_mirror_each_other():
    cases = bench_driver.deck_cases()
    plus, minus = cases["stated_plus"], cases["stated_minus"]
    assert plus and set(plus) == set(minus)
    assert all(minus[name] == -value for name, value in plus.items())
    assert plus["n.xdriver.nca"] == 0.015 and plus["n.xdriver.ncb"] == -0.015
    assert {"n.xtank.nn1", "n.xtank.nn2", "n.xtank.np1", "n.xtank.np2"} <= set(plus)
    assert not any(name.startswith("n.xtank") for name in cases["tails_plus"])


def test_worst_magnitude_in_both_orders():
    assert bench_driver.worst_magnitude([1.2e-12, -4.7e-12]) == pytest.approx(4.7e-12)
    assert bench_driver.worst_magnitude([-4.7e-12, 1.2e-12]) == pytest.approx(4.7e-12)
    assert bench_driver.worst_magnitude([3.1e-12, -0.4e-12, 2.0e-12]) == pytest.approx(3.1e-12)
    with pytest.raises(ValueError):
        bench_driver.worst_magnitude([])
    with pytest.raises(ValueError):
        bench_driver.worst_magnitude([1e-12, np.nan])


def test_predicted_even_odd_of_rail_to_rail_tank():
    predicted = bench_driver.predicted_even_odd_s(0.030, 0.665, 8e9)
    assert predicted == pytest.approx(3.59e-12, abs=0.01e-12)
    with pytest.raises(ValueError):
        bench_driver.predicted_even_odd_s(0.7, 0.665, 8e9)


# TANK TIMING AND SWING

def test_tank_timing_finds_period_and_first_rise():
    time = np.arange(0, 2e-9, 0.5e-12)
    ckp = 0.33 + 0.33 * np.sin(OMEGA * time - 0.3)
    ckn = 0.33 - 0.33 * np.sin(OMEGA * time - 0.3)
    period, first = bench_driver.tank_timing(time, ckp, ckn, 0.5e-9)
    assert period == pytest.approx(125e-12, rel=1e-3)
    assert first == pytest.approx((0.3 / (2 * np.pi) + 4) * 125e-12, abs=0.1e-12)


def test_nearest_rise_picks_closest_rising_crossing():
    time = np.arange(0, 1e-9, 0.5e-12)
    ckp = 0.33 + 0.33 * np.sin(OMEGA * time)
    ckn = 0.33 - 0.33 * np.sin(OMEGA * time)
    assert bench_driver.nearest_rise(time, ckp, ckn, 0.26e-9) == pytest.approx(250e-12, abs=0.1e-12)
    assert bench_driver.nearest_rise(time, ckp, ckn, 0.31e-9) == pytest.approx(250e-12, abs=0.1e-12)
    assert bench_driver.nearest_rise(time, ckp, ckn, 0.32e-9) == pytest.approx(375e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        bench_driver.nearest_rise(time, ckp, ckp, 0.3e-9)


def test_pad_swing_of_eight_bit_pattern():
    time = np.arange(0, 2e-9, 0.5e-12)
    phase = OMEGA * time
    ckp = 0.33 + 0.33 * np.sin(phase)
    ckn = 0.33 - 0.33 * np.sin(phase)
    bits = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    ui = np.floor(time / 62.5e-12).astype(int) % 8
    pad = np.where(bits[ui] == 1, 0.2, -0.15)
    _, centres = bench_driver.ui_centres(time, ckp, ckn, 0.2e-9, 1.9e-9)
    assert bench_driver.pad_swing(time, pad, centres) == pytest.approx(0.35, abs=1e-9)
    with pytest.raises(ValueError):
        bench_driver.pad_swing(time, np.full_like(pad, 0.2), centres)


def test_read_table_checks_file_and_columns(tmp_path):
    path = tmp_path / "wave.txt"
    with pytest.raises(FileNotFoundError):
        bench_driver.read_table(path, ("time",))
    rows = "\n".join(f"{k * 1e-12:.3e} {0.1 * k:.3f} {0.2 * k:.3f}" for k in range(6))
    path.write_text(" time v(ckp) v(ckn)\n" + rows + "\n")
    time, ckn = bench_driver.read_table(path, ("time", "v(ckn)"))
    assert ckn[3] == pytest.approx(0.6)
    with pytest.raises(ValueError):
        bench_driver.read_table(path, ("time", "v(pad_p)"))
    path.write_text(" time v(ckp)\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        bench_driver.read_table(path, ("time",))


# MISMATCH DECKS

def test_driver_devices_are_flattened():
    names = bench_driver.devices(bench_driver.DRIVER_FILE, "xdriver")
    assert "n.xdriver.nca" in names and "n.xdriver.ncb" in names
    assert all(name.startswith("n.xdriver.n") for name in names)


def test_seed_offsets_are_fixed_and_sized():
    names = [f"n.x.n{k}" for k in range(4000)]
    first = bench_driver.seed_offsets(3, names)
    again = bench_driver.seed_offsets(3, names)
    other = bench_driver.seed_offsets(4, names)
    assert first == again and first != other
    assert np.std(list(first.values())) == pytest.approx(0.005, rel=0.05)


def test_case_commands_set_parameters_before_offsets():
    commands = bench_driver.case_commands("seed0", {"n.xdriver.nca": 0.004}, params={"imbalance_n": 1})
    reset = commands.index("reset")
    assert "alterparam imbalance_n=1" in commands[:reset]
    assert "alter @n.xdriver.nca[delvtrand] = 0.004" in commands[reset:]
    assert commands[-1].startswith("wrdata even_odd_seed0.txt")


# TAP CODE

def pad_pulses(samples_per_ui=4, codes=range(16)):
    shape = np.array([0.0, 0.5, 1.0, 0.5])
    pulses = {}
    for code in codes:
        pulse = np.zeros(6 * samples_per_ui)
        pulse[samples_per_ui:2 * samples_per_ui] = shape
        pulse[2 * samples_per_ui:3 * samples_per_ui] -= code / 60 * shape
        pulses[code] = pulse
    return pulses


def channel(post_cursor):
    pulse = np.zeros(40)
    pulse[10:14] = [0.3, 1.0, 0.6, 0.3]
    pulse[15] = post_cursor
    pulse[19] = 0.05
    return pulse


def test_best_tap_code_cancels_post_cursor():
    assert bench_driver.best_tap_code(pad_pulses(), channel(0.2), 4) == 12
    assert bench_driver.best_tap_code(pad_pulses(), channel(0.1), 4) == 6


def test_best_tap_code_ignores_code_order():
    pulses = pad_pulses()
    reverse = {code: pulses[code] for code in sorted(pulses, reverse=True)}
    assert bench_driver.best_tap_code(reverse, channel(0.2), 4) == 12


def test_best_tap_code_refuses_garbled_input():
    pulses = pad_pulses()
    with pytest.raises(ValueError):
        bench_driver.best_tap_code({code: pulses[code] for code in range(1, 16)}, channel(0.2), 4)
    with pytest.raises(ValueError):
        bench_driver.best_tap_code(pulses, np.full(40, np.nan), 4)
    pulses[5] = pulses[5][:-1]
    with pytest.raises(ValueError):
        bench_driver.best_tap_code(pulses, channel(0.2), 4)


# CORNER HEADER

def test_corner_param_reads_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* ss\n.temp 100\n.param vdd=0.665\n.param rscale=1.15\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench_driver.corner_param("vdd") == pytest.approx(0.665)
    assert bench_driver.corner_param("rscale") == pytest.approx(1.15)
    with pytest.raises(ValueError):
        bench_driver.corner_param("lscale")


def test_pulse_table_reads_back_by_code(tmp_path):
    path = tmp_path / "pulse.txt"
    grid = np.arange(8) * 2e-12
    table = np.column_stack([grid, np.ones(8), 2 * np.ones(8)])
    np.savetxt(path, table, header="time_s tap0 tap1", comments="")
    time, pulses = bench_driver.read_pulse_responses(path)
    assert time[1] == pytest.approx(2e-12)
    assert sorted(pulses) == [0, 1] and pulses[1][3] == pytest.approx(2.0)
    np.savetxt(path, table, header="t tap0 tap1", comments="")
    with pytest.raises(ValueError):
        bench_driver.read_pulse_responses(path)
