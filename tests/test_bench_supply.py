import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench_supply  # noqa: E402
import tuning  # noqa: E402


def synthetic_tank(amplitude_s, frequency=8e9, modulation=100e6, stop=23e-9, step=0.25e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * (time + amplitude_s * np.sin(2 * np.pi * modulation * time))
    return time, 0.30 + 0.3 * np.sin(phase), 0.30 - 0.3 * np.sin(phase)


# TANK TIMING

def test_tank_timing_of_a_known_wander():
    time, positive, negative = synthetic_tank(4e-12)
    result = bench_supply.tank_timing(time, positive, negative, 3e-9)
    assert result["tank_frequency_ghz"] == pytest.approx(8.0, abs=0.01)
    assert result["tank_peak_v"] == pytest.approx(0.6, abs=0.001)
    assert 7.0 < result["tank_timing_error_ps"] < 9.0
    assert result["tank_timing_error_rms_ps"] == pytest.approx(4 / np.sqrt(2), rel=0.15)

    doubled = bench_supply.tank_timing(*synthetic_tank(8e-12), 3e-9)
    assert doubled["tank_timing_error_ps"] == pytest.approx(2 * result["tank_timing_error_ps"], rel=0.05)
    swapped = bench_supply.tank_timing(time, negative, positive, 3e-9)
    assert swapped["tank_timing_error_ps"] == pytest.approx(result["tank_timing_error_ps"], rel=0.02)
    assert bench_supply.tank_timing(*synthetic_tank(0.0), 3e-9)["tank_timing_error_ps"] < 0.05


def test_tank_timing_without_crossings_fails():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        bench_supply.tank_timing(time, np.full(time.size, 0.4), np.full(time.size, 0.2), 3e-9)
    time, positive, negative = synthetic_tank(0.0)
    with pytest.raises(ValueError):
        bench_supply.tank_timing(time, positive, negative[:-5], 3e-9)


# SUPPLY LEVELS

def test_supply_levels_of_a_known_regulator():
    time = np.arange(0.0, 10e-9, 1e-12)
    supply = 0.70 + 0.01 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    tank_top = 0.60 - 0.001 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    result = bench_supply.supply_levels(time, supply, tank_top, 3e-9)
    assert result["tank_supply_v"] == pytest.approx(0.60, abs=1e-4)
    assert result["tank_supply_ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["supply_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["regulator_headroom_mv"] == pytest.approx(89.0, abs=0.1)

    # A tank supply above vdd is a negative headroom, never a larger one.
    above = bench_supply.supply_levels(time, supply, supply + 0.005, 3e-9)
    assert above["regulator_headroom_mv"] == pytest.approx(-5.0)


def test_supply_levels_without_samples_after_settling_fail():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        bench_supply.supply_levels(time, np.full(time.size, 0.7), np.full(time.size, 0.6), 20e-9)


# PUSHING

def test_pushing_of_a_known_slope_in_either_order():
    offsets = [-0.02, 0.0, 0.02]
    frequencies = [8e9 + 0.3e9 * offset for offset in offsets]
    assert bench_supply.pushing(offsets, frequencies) == pytest.approx(0.3)
    assert bench_supply.pushing(offsets[::-1], frequencies[::-1]) == pytest.approx(0.3)
    falling = [8e9 - 0.6e9 * offset for offset in offsets]
    assert bench_supply.pushing(offsets, falling) == pytest.approx(-0.6)
    assert bench_supply.pushing([0.0, 0.02], [8e9, 8e9 + 0.008e9]) == pytest.approx(0.4)


@pytest.mark.parametrize("offsets, frequencies", [
    ([0.0, 0.0], [8e9, 8.1e9]),
    ([0.0], [8e9]),
    ([-0.02, 0.0, 0.02], [8e9, 8e9]),
    ([-0.02, 0.02], [8e9, float("nan")]),
    ([-0.02, 0.02], [8e9, 0.0]),
])
def test_pushing_with_a_missing_or_garbled_point_fails(offsets, frequencies):
    with pytest.raises(ValueError):
        bench_supply.pushing(offsets, frequencies)


# RIPPLE SOURCE

def test_ripple_source_follows_its_bits(tmp_path):
    bits, times, levels = bench_supply.ripple_points(10e-9)
    assert bits.size == 12 and 0 < bits.sum() < 12
    middles = (np.arange(bits.size) + 0.5) * 1e-9
    assert np.interp(middles, times, levels) == pytest.approx(np.where(bits == 1, 0.01, -0.01))
    assert np.ptp(levels) == pytest.approx(0.02)
    again, _, _ = bench_supply.ripple_points(10e-9)
    assert np.array_equal(bits, again)

    path = tmp_path / "ripple.inc"
    bench_supply.write_source(path, times, levels)
    text = path.read_text()
    assert text.startswith("Vripple vdd vdd_source pwl(\n") and text.endswith("+ )\n")
    values = np.array([[float(word) for word in line.split()[1:]] for line in text.splitlines()[1:-1]])
    assert values[:, 0] == pytest.approx(times) and values[:, 1] == pytest.approx(levels)

    bench_supply.write_source(path)
    assert path.read_text() == "Vripple vdd vdd_source 0\n"


def test_ripple_source_with_garbled_points_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_supply.ripple_points(0.0)
    with pytest.raises(ValueError):
        bench_supply.write_source(tmp_path / "ripple.inc", [0.0, 1e-9, 1e-9], [0.0, 0.01, -0.01])
    with pytest.raises(ValueError):
        bench_supply.write_source(tmp_path / "ripple.inc", [0.0], [0.0])


# BAND AND TUNING

def test_band_follows_the_power_up_rule(tmp_path, monkeypatch):
    laws = {0: lambda vtune: 8.2e9 + 2e9 * vtune, 1: lambda vtune: 7.2e9 + 1.5e9 * vtune,
            2: lambda vtune: 6.6e9 + 1.2e9 * vtune, 3: lambda vtune: 6.0e9 + 1.0e9 * vtune}
    runs = []

    def frequency(run_dir, vtune, band, offset=0.0, temp=None):
        runs.append(band)
        return laws[band](vtune)

    monkeypatch.setattr(bench_supply, "quiet_frequency", frequency)
    band, tuned = bench_supply.choose_band(tmp_path, 0.7)
    assert band == 1 and tuned.vtune == pytest.approx(0.8 / 1.5, abs=2e-3)
    assert sorted(runs[:8]) == [0, 0, 1, 1, 2, 2, 3, 3] and set(runs[8:]) == {1}

    laws[0] = lambda vtune: 7.0e9 + 2e9 * vtune
    assert bench_supply.choose_band(tmp_path, 0.7)[0] == 0


def test_target_outside_the_chosen_band_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_supply, "quiet_frequency", lambda run_dir, vtune, band, offset=0.0, temp=None: 9e9 + 1e9 * vtune)
    with pytest.raises(tuning.TuningError, match="band 1"):
        bench_supply.choose_band(tmp_path, 0.7)


# DECKS

def test_decks_carry_the_probed_nets_and_start_as_stated():
    deck = (bench_supply.ROOT / bench_supply.DECK).read_text()
    lines = [line.strip() for line in deck.splitlines()]
    assert ".include supply_ripple.inc" in lines and "*@ supply_start" in lines
    assert "Vdd vdd_source 0 {vdd+supply_offset}" in lines
    assert "Xsupply vtank vbn supply_in 0 tank_supply" in lines
    assert "Vtank_in vtank tank_top 0" in lines and "Xtank ckp ckn vtune band0 band1 tank_top 0 tank" in lines
    assert f"wrdata {bench_supply.WAVE_FILE} " + " ".join(bench_supply.WAVE_NAMES[1:]) in lines

    ramp = (bench_supply.ROOT / bench_supply.RAMP_DECK).read_text()
    assert ".ic" not in ramp and "supply_start" not in ramp and "uic" not in ramp
    assert "Vdd vdd 0 pwl(0 0 {ramp} {vdd})" in ramp.splitlines()


def test_ramp_start_with_a_missing_figure_fails(tmp_path, monkeypatch):
    def run_deck(deck, folder, expect=(), **options):
        raise bench_supply.simulate.SimulationError(f"no value for {expect[-1]}")

    monkeypatch.setattr(bench_supply.simulate, "run_deck", run_deck)
    with pytest.raises(bench_supply.simulate.SimulationError, match="supply_ramp_rise_us"):
        bench_supply.ramp_start(tmp_path)


# RUNNING TANK

def test_a_decaying_tank_gives_no_figure():
    time = np.arange(0.0, 6e-9, 0.25e-12)
    envelope = 0.3 * np.exp(-time / 2e-9)
    wave = {"time": time, "v(ckp)": 0.3 + envelope * np.sin(2 * np.pi * 8e9 * time),
            "v(ckn)": 0.3 - envelope * np.sin(2 * np.pi * 8e9 * time)}
    with pytest.raises(ValueError, match="not oscillating"):
        bench_supply.running_tank(wave)

    steady, _, _ = synthetic_tank(0.0, stop=6e-9)
    _, positive, negative = synthetic_tank(0.0, stop=6e-9)
    assert bench_supply.running_tank({"time": steady, "v(ckp)": positive, "v(ckn)": negative}) == \
        pytest.approx(0.6, abs=0.002)
    flat = np.full(steady.size, 0.3)
    with pytest.raises(ValueError):
        bench_supply.running_tank({"time": steady, "v(ckp)": flat, "v(ckn)": flat})


# NOISE SPECTRUM

def test_spectrum_at_a_known_slope():
    frequencies = np.logspace(5, 8, 61)
    density = 1e-7 * (1e6 / frequencies) ** 0.5
    assert bench_supply.spectrum_at(frequencies, density, 1e6) == pytest.approx(1e-7, rel=1e-9)
    assert bench_supply.spectrum_at(frequencies, density, 4e6) == pytest.approx(0.5e-7, rel=1e-6)
    assert bench_supply.spectrum_at(frequencies, density, 1.1e7) == pytest.approx(1e-7 / np.sqrt(11), rel=1e-6)


def test_spectrum_outside_or_garbled_fails():
    frequencies = np.logspace(5, 8, 61)
    density = np.full(61, 1e-8)
    with pytest.raises(ValueError):
        bench_supply.spectrum_at(frequencies, density, 2e8)
    with pytest.raises(ValueError):
        bench_supply.spectrum_at(frequencies[::-1], density, 1e6)
    density[3] = float("nan")
    with pytest.raises(ValueError):
        bench_supply.spectrum_at(frequencies, density, 1e6)
    with pytest.raises(ValueError):
        bench_supply.spectrum_at(frequencies, density[:-1], 1e6)


# WORSE END OF TEMPERATURE

def end(pushing, wander, headroom, error):
    return {"tank_pushing_ghz_per_v": pushing, "ripple_tank_timing_error_ps": wander,
            "ripple_regulator_headroom_mv": headroom, "level_error_mv": error}


def test_worse_end_in_both_orders():
    cold, hot = end(0.10, 3.0, 80.0, -1.5), end(0.25, 2.0, 95.0, 0.5)
    expected = {"tank_pushing_ghz_per_v": 0.25, "ripple_tank_timing_error_ps": 3.0,
                "regulator_headroom_mv": 80.0, "level_error_mv": 1.5}
    assert bench_supply.worst_end({0: cold, 100: hot}) == pytest.approx(expected)
    assert bench_supply.worst_end({0: hot, 100: cold}) == pytest.approx(expected)


def test_worse_end_needs_both_ends():
    with pytest.raises(ValueError):
        bench_supply.worst_end({0: end(0.1, 3.0, 80.0, 0.0)})
    with pytest.raises(KeyError):
        bench_supply.worst_end({0: end(0.1, 3.0, 80.0, 0.0), 100: {"tank_pushing_ghz_per_v": 0.2}})


def test_read_spectrum_of_a_written_file(tmp_path):
    path = tmp_path / "supply_noise.txt"
    rows = [f" {1e5 * 10 ** (index / 20):.10e}  {2e-8 / (index + 1):.10e} " for index in range(61)]
    path.write_text(" frequency         onoise_spectrum  \n" + "\n".join(rows) + "\n")
    frequencies, density = bench_supply.read_spectrum(path)
    assert frequencies[0] == pytest.approx(1e5) and frequencies[-1] == pytest.approx(1e8)
    assert density[0] == pytest.approx(2e-8) and density[1] == pytest.approx(1e-8)

    path.write_text(" time onoise_spectrum\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        bench_supply.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n" + "\n".join(rows[:3]) + "\n")
    with pytest.raises(ValueError):
        bench_supply.read_spectrum(path)
    with pytest.raises(ValueError):
        bench_supply.read_spectrum(tmp_path / "missing.txt")
