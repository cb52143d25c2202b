import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench_tank  # noqa: E402

FREQUENCY = 8e9


def tank_nodes(peak_positive=0.36, peak_negative=0.30, decay=0.0, stop=6e-9, step=0.5e-12):
    t = np.arange(0.0, stop, step)
    envelope = np.exp(-decay * t)
    phase = np.sin(2 * np.pi * FREQUENCY * t)
    return t, 0.33 + peak_positive * envelope * phase, 0.33 - peak_negative * envelope * phase


def point(frequency, node_max, node_min, diff_peak, current):
    return {"frequency_hz": frequency, "node_max_v": node_max, "node_min_v": node_min,
            "diff_peak_v": diff_peak, "current_ma": current}


# NODE LEVELS

def test_levels_of_a_known_oscillation():
    t, positive, negative = tank_nodes(0.36, 0.30)
    levels = bench_tank.steady_levels(t, positive, negative, settle=3e-9)
    assert levels["node_max_v"] == pytest.approx(0.69, abs=1e-4)
    assert levels["node_min_v"] == pytest.approx(-0.03, abs=1e-4)
    assert levels["diff_peak_v"] == pytest.approx(0.66, abs=1e-4)


def test_levels_take_the_smaller_differential_peak():
    t, positive, negative = tank_nodes(0.36, 0.30)
    offset = 0.02
    levels = bench_tank.steady_levels(t, positive + offset, negative, settle=3e-9)
    assert levels["diff_peak_v"] == pytest.approx(0.64, abs=1e-4)
    levels = bench_tank.steady_levels(t, positive - offset, negative, settle=3e-9)
    assert levels["diff_peak_v"] == pytest.approx(0.64, abs=1e-4)


def test_levels_ignore_the_start():
    t, positive, negative = tank_nodes()
    positive[t < 1e-9] = 2.0
    levels = bench_tank.steady_levels(t, positive, negative, settle=3e-9)
    assert levels["node_max_v"] == pytest.approx(0.69, abs=1e-4)


def test_decaying_tank_raises():
    t, positive, negative = tank_nodes(decay=1e9)
    with pytest.raises(ValueError):
        bench_tank.steady_levels(t, positive, negative, settle=3e-9)


def test_dead_tank_raises():
    t = np.arange(0.0, 6e-9, 0.5e-12)
    with pytest.raises(ValueError):
        bench_tank.steady_levels(t, np.full_like(t, 0.33), np.full_like(t, 0.33), settle=3e-9)


def test_too_short_window_raises():
    t, positive, negative = tank_nodes()
    with pytest.raises(ValueError):
        bench_tank.steady_levels(t, positive, negative, settle=t[-1])


# WAVEFORM FILE

def test_wave_file_reads_back(tmp_path):
    t, positive, negative = tank_nodes(stop=1e-9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, positive, negative]), header="time v(ckp) v(ckn)", comments="")
    time, ckp, ckn = bench_tank.read_wave(path)
    assert np.allclose(time, t) and np.allclose(ckp, positive) and np.allclose(ckn, negative)


def test_garbled_wave_file_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ckp)\n0 0.3\n1e-12 0.31\n2e-12 0.32\n3e-12 0.33\n")
    with pytest.raises(ValueError):
        bench_tank.read_wave(path)
    with pytest.raises(FileNotFoundError):
        bench_tank.read_wave(tmp_path / "missing.txt")


# ROWS FROM BOTH ENDS

def test_summary_in_both_orders():
    slow = point(7.2e9, 0.66, -0.02, 0.61, 0.72)
    fast = point(9.0e9, 0.68, -0.03, 0.68, 0.60)
    for points in ([slow, fast], [fast, slow]):
        rows = bench_tank.summarize(points)
        assert rows["tank_fmin_ghz"] == pytest.approx(7.2)
        assert rows["tank_fmax_ghz"] == pytest.approx(9.0)
        assert rows["tank_node_max_v"] == pytest.approx(0.68)
        assert rows["tank_node_min_v"] == pytest.approx(-0.03)
        assert rows["tank_diff_peak_v"] == pytest.approx(0.61)
        assert rows["tank_current_ma"] == pytest.approx(0.72)


def test_summary_needs_both_ends():
    with pytest.raises(ValueError):
        bench_tank.summarize([point(8e9, 0.66, 0.0, 0.6, 1.0)])


# TUNING SEARCH

def fake_tank(monkeypatch, law):
    runs = []

    def tank_point(run_dir, vtune, wire_tank=2, deck=bench_tank.DECK):
        runs.append((float(vtune), wire_tank))
        return {"frequency_hz": law(float(vtune)), "vtune_v": float(vtune)}

    monkeypatch.setattr(bench_tank, "tank_point", tank_point)
    return runs


def test_vtune_found_on_a_curved_law(monkeypatch):
    law = lambda v: 7.1e9 + 2.0e9 * np.tanh(v / 0.3)
    runs = fake_tank(monkeypatch, law)
    vtune = bench_tank.find_vtune("unused", target_hz=8e9, vdd=0.7)
    assert law(vtune) == pytest.approx(8e9, rel=1e-4)
    assert runs[:2] == [(0.0, 1), (0.7, 1)]
    assert len(runs) <= 2 + bench_tank.TUNING_STEPS


def test_vtune_found_on_a_falling_law_at_the_wires_asked_for(monkeypatch):
    law = lambda v: 9.1e9 - 2.0e9 * np.tanh(v / 0.3)
    runs = fake_tank(monkeypatch, law)
    tuned = bench_tank.tune("unused", target_hz=8e9, wire_tank=2, vdd=0.7)
    assert law(tuned.vtune) == pytest.approx(8e9, rel=1e-4)
    assert tuned.frequency_hz == law(tuned.vtune)
    assert {wires for _, wires in runs} == {2}


@pytest.mark.parametrize("law", [lambda v: 8.2e9 + 1e9 * v, lambda v: 7.9e9 - 1e9 * v])
def test_target_outside_the_range_raises(monkeypatch, law):
    fake_tank(monkeypatch, law)
    with pytest.raises(ValueError):
        bench_tank.find_vtune("unused", target_hz=8e9, vdd=0.7)


def test_vdd_comes_from_the_corner_header(monkeypatch):
    runs = fake_tank(monkeypatch, lambda v: 7.2e9 + 4e9 * v)
    monkeypatch.setattr(bench_tank.simulate, "corner_param", lambda name: {"vdd": 0.665}[name])
    assert bench_tank.find_vtune("unused", target_hz=8e9) == pytest.approx(0.2)
    assert runs[1][0] == 0.665


def test_wave_file_is_read_by_name(tmp_path):
    t, positive, negative = tank_nodes(stop=1e-9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, negative, positive]), header="time v(ckn) v(ckp)", comments="")
    time, ckp, ckn = bench_tank.read_wave(path)
    assert np.allclose(ckp, positive) and np.allclose(ckn, negative)
    np.savetxt(path, np.column_stack([t, negative, positive]), header="time v(ckn) v(ckm)", comments="")
    with pytest.raises(ValueError):
        bench_tank.read_wave(path)
