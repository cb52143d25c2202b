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

def fake_tank(monkeypatch, law, step=0.92):
    """law(vtune) is band 0's frequency, and each band above runs step times the one below."""
    runs = []

    def tank_point(run_dir, vtune, wire_tank=2, deck=bench_tank.DECK, band=None, temp=None):
        runs.append((band, float(vtune), wire_tank))
        return {"frequency_hz": law(float(vtune)) * step ** band, "vtune_v": float(vtune)}

    monkeypatch.setattr(bench_tank, "tank_point", tank_point)
    return runs


def test_vtune_found_on_a_curved_law(monkeypatch):
    law = lambda v: 7.1e9 + 2.0e9 * np.tanh(v / 0.3)
    runs = fake_tank(monkeypatch, law)
    tuned = bench_tank.tune("unused", target_hz=8e9, vdd=0.7)
    assert law(tuned.vtune) == pytest.approx(8e9, rel=1e-4)
    assert tuned.band == 0
    assert sorted(runs[:8]) == [(band, vtune, 1) for band in range(4) for vtune in (0.0, 0.7)]
    assert len(runs) <= 8 + bench_tank.TUNING_STEPS


def test_a_higher_band_is_tuned_when_band_0_starts_above_the_target(monkeypatch):
    law = lambda v: 8.3e9 + 2.0e9 * v
    runs = fake_tank(monkeypatch, law)
    tuned = bench_tank.tune("unused", target_hz=8e9, wire_tank=2, vdd=0.7)
    assert tuned.band == 1 and tuned.frequency_hz == pytest.approx(8e9, rel=1e-4)
    assert tuned.vtune == pytest.approx((8e9 / 0.92 - 8.3e9) / 2.0e9, abs=1e-4)
    assert {wires for _, _, wires in runs} == {2}
    assert all(band == 1 for band, _, _ in runs[8:])


@pytest.mark.parametrize("law", [lambda v: 9.6e9 + 0.2e9 * v, lambda v: 7.0e9 + 1e9 * v])
def test_target_outside_every_band_raises(monkeypatch, law):
    fake_tank(monkeypatch, law)
    with pytest.raises(ValueError):
        bench_tank.tune("unused", target_hz=8e9, vdd=0.7)


def test_vdd_comes_from_the_corner_header(monkeypatch):
    runs = fake_tank(monkeypatch, lambda v: 7.2e9 + 4e9 * v, step=0.8)
    monkeypatch.setattr(bench_tank.simulate, "corner_param", lambda name: {"vdd": 0.665}[name])
    assert bench_tank.tune("unused", target_hz=8e9).vtune == pytest.approx(0.2)
    assert max(vtune for _, vtune, _ in runs[:8]) == 0.665


# TANK ROWS IN THE CHOSEN BAND

def band_points(monkeypatch, ranges):
    """Fake tank runs whose band b spans ranges[b] (Hz) from vtune 0 to vdd."""
    runs = []

    def tank_point(run_dir, vtune, wire_tank=2, deck=bench_tank.DECK, band=None, temp=None):
        runs.append((band, vtune, wire_tank))
        frequency = ranges[band][0 if vtune == 0 else 1]
        return point(frequency, 0.66 + 0.01 * band, -0.03, 0.7, 1.0)

    monkeypatch.setattr(bench_tank, "tank_point", tank_point)
    return runs


FOUR_BANDS = {0: (8.1e9, 9.9e9), 1: (7.6e9, 9.2e9), 2: (6.9e9, 8.1e9), 3: (6.4e9, 7.5e9)}


def test_rows_of_the_band_that_holds_the_target_farthest_from_its_ends(monkeypatch):
    runs = band_points(monkeypatch, FOUR_BANDS)
    rows = bench_tank.run("unused")
    assert rows["tank_band"] == 1
    assert (rows["tank_fmin_ghz"], rows["tank_fmax_ghz"]) == (7.6, 9.2)
    assert rows["tank_band_margin_pct"] == pytest.approx(5.0)
    assert rows["tank_node_max_v"] == pytest.approx(0.67)
    assert sorted(band for band, _, _ in runs) == [0, 0, 1, 1, 2, 2, 3, 3]
    assert {wires for _, _, wires in runs} == {2}
    assert rows["tank_band_ranges_hz"] == FOUR_BANDS


def test_rows_in_reversed_band_order(monkeypatch):
    band_points(monkeypatch, {band: FOUR_BANDS[3 - band] for band in range(4)})
    rows = bench_tank.run("unused")
    assert rows["tank_band"] == 2 and rows["tank_band_margin_pct"] == pytest.approx(5.0)


def test_margin_is_negative_when_no_band_reaches(monkeypatch):
    band_points(monkeypatch, {0: (8.3e9, 9.9e9), 1: (8.15e9, 9.5e9), 2: (7.3e9, 7.9e9), 3: (6.4e9, 7.5e9)})
    rows = bench_tank.run("unused")
    assert rows["tank_band"] == 2
    assert rows["tank_band_margin_pct"] == pytest.approx(-1.25)


def test_wave_file_is_read_by_name(tmp_path):
    t, positive, negative = tank_nodes(stop=1e-9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, negative, positive]), header="time v(ckn) v(ckp)", comments="")
    time, ckp, ckn = bench_tank.read_wave(path)
    assert np.allclose(ckp, positive) and np.allclose(ckn, negative)
    np.savetxt(path, np.column_stack([t, negative, positive]), header="time v(ckn) v(ckm)", comments="")
    with pytest.raises(ValueError):
        bench_tank.read_wave(path)


# BAND DRIFT

COLD = {0: (8.4e9, 10.0e9), 1: (7.8e9, 9.2e9), 2: (7.3e9, 8.5e9), 3: (6.8e9, 7.9e9)}
HOT = {0: (8.1e9, 9.7e9), 1: (7.52e9, 8.9e9), 2: (7.0e9, 8.16e9), 3: (6.6e9, 7.6e9)}


def test_drift_margins_of_known_ranges():
    rows = bench_tank.drift_margins({0.0: COLD, 100.0: HOT})
    assert (rows["tank_band_0c"], rows["tank_band_100c"]) == (2, 1)
    assert rows["tank_band_margin_0c_pct"] == pytest.approx(6.25)
    assert rows["tank_band_margin_100c_pct"] == pytest.approx(6.0)
    assert rows["tank_band_drift_0c_to_100c_pct"] == pytest.approx(2.0)
    assert rows["tank_band_drift_100c_to_0c_pct"] == pytest.approx(2.5)
    assert rows["tank_band_drift_margin_pct"] == pytest.approx(2.0)


def test_drift_takes_the_worse_direction_in_either_order():
    rows = bench_tank.drift_margins({0.0: HOT, 100.0: COLD})
    assert (rows["tank_band_0c"], rows["tank_band_100c"]) == (1, 2)
    assert rows["tank_band_drift_0c_to_100c_pct"] == pytest.approx(2.5)
    assert rows["tank_band_drift_100c_to_0c_pct"] == pytest.approx(2.0)
    assert rows["tank_band_drift_margin_pct"] == pytest.approx(2.0)


def test_drift_margin_is_negative_when_the_band_leaves_the_target():
    hot = {**HOT, 2: (8.1e9, 9.3e9)}
    rows = bench_tank.drift_margins({0.0: COLD, 100.0: hot})
    assert rows["tank_band_drift_0c_to_100c_pct"] == pytest.approx(-1.25)
    assert rows["tank_band_drift_margin_pct"] == pytest.approx(-1.25)


def test_drift_raises_when_no_band_holds_the_target_at_power_up():
    cold = {0: (8.2e9, 9.9e9), 1: (8.1e9, 9.2e9), 2: (7.0e9, 7.9e9), 3: (6.5e9, 7.4e9)}
    with pytest.raises(bench_tank.tuning.TuningError):
        bench_tank.drift_margins({0.0: cold, 100.0: HOT})


@pytest.mark.parametrize("ranges", [
    {0.0: COLD},
    {0.0: COLD, 100.0: {band: HOT[band] for band in (0, 1, 3)}},
    {0.0: {**COLD, 2: (7.3e9,)}, 100.0: HOT},
])
def test_drift_with_a_missing_run_raises(ranges):
    with pytest.raises(bench_tank.TankError):
        bench_tank.drift_margins(ranges)


@pytest.mark.parametrize("change", [(0.0, 2, (float("nan"), 8.5e9)), (100.0, 1, (7.52e9, -8.9e9)),
                                    (100.0, 2, (8.16e9, 8.16e9))])
def test_drift_with_a_garbled_run_raises(change):
    ranges = {0.0: dict(COLD), 100.0: dict(HOT)}
    temp, band, ends = change
    ranges[temp][band] = ends
    with pytest.raises(ValueError):
        bench_tank.drift_margins(ranges)


def drift_tank(monkeypatch, corner_temperature):
    """Fake tank runs at the ranges of COLD at 0 C and HOT at 100 C, at a corner of corner_temperature."""
    runs = []

    def tank_point(run_dir, vtune, wire_tank=2, deck=bench_tank.DECK, band=None, temp=None):
        runs.append((band, vtune, wire_tank, temp))
        ranges = {0.0: COLD, 100.0: HOT}[temp]
        return point(ranges[band][0 if vtune == 0 else 1], 0.66, -0.03, 0.7, 1.0)

    monkeypatch.setattr(bench_tank, "tank_point", tank_point)
    monkeypatch.setattr(bench_tank, "corner_temperature", lambda: corner_temperature)
    return runs


@pytest.mark.parametrize("own, ranges, run_at", [(100.0, HOT, [0.0]), (0.0, COLD, [100.0]),
                                                 (25.0, {0: (1e9, 2e9)}, [0.0, 100.0])])
def test_drift_run_reuses_the_tank_steps_ranges_at_the_corners_temperature(monkeypatch, tmp_path, own, ranges,
                                                                          run_at):
    runs = drift_tank(monkeypatch, own)
    rows = bench_tank.drift_run(tmp_path, {"tank_band_ranges_hz": ranges})
    assert rows["tank_band_drift_margin_pct"] == pytest.approx(2.0)
    assert sorted(runs, key=str) == sorted(((band, vtune, 2, temp) for temp in run_at for band in range(4)
                                            for vtune in (0, "{vdd}")), key=str)


def test_drift_run_without_the_tank_steps_ranges_runs_nothing(monkeypatch, tmp_path):
    runs = drift_tank(monkeypatch, 100.0)
    for figures in (None, {}, {"tank_band": 1}):
        with pytest.raises(KeyError):
            bench_tank.drift_run(tmp_path, figures)
    assert runs == []


def test_tank_point_runs_the_deck_and_its_supply_start_at_its_own_temperature(monkeypatch, tmp_path):
    calls = []

    def run_deck(deck, run_dir, params=None, expect=(), name=None, start_params=None):
        calls.append((name, dict(params), start_params))
        t, positive, negative = tank_nodes()
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(run_dir) / bench_tank.WAVE_FILE, np.column_stack([t, positive, negative]),
                   header="time v(ckp) v(ckn)", comments="")
        return {"vtune_v": 0.2, "tank_supply_a": -0.8e-3}, ""

    monkeypatch.setattr(bench_tank.simulate, "run_deck", run_deck)
    cold = bench_tank.tank_point(tmp_path, 0.2, 2, band=1, temp=0.0)
    bench_tank.tank_point(tmp_path, 0.2, 2, band=1)
    assert cold["frequency_hz"] == pytest.approx(FREQUENCY, rel=1e-3)
    assert calls[0] == ("tank_b1_0.2_w2_t0", {"vtune": 0.2, "band": 1, "wire_tank": 2, "temp": 0.0}, {"temp": 0.0})
    assert calls[1] == ("tank_b1_0.2_w2", {"vtune": 0.2, "band": 1, "wire_tank": 2}, None)


def test_corner_temperature_is_read_from_the_header(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    monkeypatch.setattr(bench_tank.simulate, "corner_files", lambda: (str(header), "cells.spice"))
    header.write_text("* ss\n.temp 100\n.param vdd=0.665\n")
    assert bench_tank.corner_temperature() == 100.0
    for text in ("* ss\n.param vdd=0.665\n", "* ss\n.temp 100\n.temp 0\n"):
        header.write_text(text)
        with pytest.raises(bench_tank.TankError):
            bench_tank.corner_temperature()


# START-UP GAIN

LEVELS = {"vtank": 0.587, "vbn": 0.31}


def test_start_deck_holds_the_operating_point_and_the_sweep():
    deck = bench_tank.start_deck(bench_tank.simulate.ROOT / bench_tank.DECK, 0.665, LEVELS)
    lines = [line.strip().lower() for line in deck.splitlines()]
    assert ".nodeset v(vtank)=0.587" in lines and ".nodeset v(ckp)=0.3325 v(ckn)=0.3325" in lines
    assert not any(line.startswith((".tran", ".ic", "*@")) for line in lines)
    assert lines.count(".control") == 1 and "op" in lines
    for vdd, levels in ((None, LEVELS), (0.665, {})):
        with pytest.raises(bench_tank.TankError):
            bench_tank.start_deck(bench_tank.simulate.ROOT / bench_tank.DECK, vdd, levels)


def fake_start(monkeypatch, gains):
    runs = []

    def start_gain(run_dir, band, vtune, deck, tag=None):
        runs.append((band, vtune))
        return {"gain": gains[vtune], "resonance_hz": 7.5e9 + 1e9 * (vtune != 0), "loss_s": 1.3e-3}

    monkeypatch.setattr(bench_tank, "start_gain", start_gain)
    monkeypatch.setattr(bench_tank, "start_deck", lambda template, vdd, levels: "deck\n")
    monkeypatch.setattr(bench_tank.simulate, "corner_param", lambda name: 0.665)
    monkeypatch.setattr(bench_tank.simulate, "supply_levels", lambda run_dir, params=None: LEVELS)
    return runs


@pytest.mark.parametrize("gains, weakest", [({0: 3.5, "{vdd}": 4.1}, 3.5), ({0: 4.1, "{vdd}": 3.5}, 3.5)])
def test_start_run_takes_the_weaker_end_in_the_tank_steps_band(monkeypatch, tmp_path, gains, weakest):
    runs = fake_start(monkeypatch, gains)
    result = bench_tank.start_run(tmp_path, {"tank_band": 1})
    assert result["tank_start_gain"] == weakest and result["tank_start_band"] == 1
    assert set(runs) == {(1, 0), (1, "{vdd}")} and len(runs) == 2


def test_start_run_without_the_tank_band_runs_nothing(monkeypatch, tmp_path):
    runs = fake_start(monkeypatch, {0: 3.5, "{vdd}": 4.1})
    for figures in (None, {}, {"tank_fmin_ghz": 7.8}):
        with pytest.raises(KeyError):
            bench_tank.start_run(tmp_path, figures)
    assert runs == []
