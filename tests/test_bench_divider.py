import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bench_divider  # noqa: E402


# WORST DUTY CYCLE

def test_worst_duty_takes_the_farthest_from_half():
    assert bench_divider.worst_duty([49.0, 52.0]) == 52.0
    assert bench_divider.worst_duty([52.0, 49.0]) == 52.0


def test_worst_duty_below_half():
    assert bench_divider.worst_duty([47.5, 51.0]) == 47.5
    assert bench_divider.worst_duty([51.0, 47.5]) == 47.5


@pytest.mark.parametrize("duties", [[], [50.0, 0.0], [100.0], [50.0, math.nan]])
def test_worst_duty_rejects_missing_or_stopped_clocks(duties):
    with pytest.raises(ValueError):
        bench_divider.worst_duty(duties)


# TUNING

def linear_tank(slope_ghz_per_v, offset_ghz):
    return lambda run_dir, band, vtune: offset_ghz + slope_ghz_per_v * vtune


def curved_tank(run_dir, band, vtune):
    return 7.0 + 3.0 * vtune ** 0.5 - 0.9 * band


def test_find_vtune_on_a_rising_law(monkeypatch):
    monkeypatch.setattr(bench_divider, "tank_frequency", linear_tank(4.0, 7.2))
    tuned = bench_divider.find_vtune("unused", 0.7)
    assert tuned.vtune == pytest.approx(0.2, abs=1e-6)
    assert tuned.frequency_hz == pytest.approx(8e9, rel=1e-6)


def test_find_vtune_on_a_falling_law(monkeypatch):
    monkeypatch.setattr(bench_divider, "tank_frequency", linear_tank(-4.0, 9.6))
    assert bench_divider.find_vtune("unused", 0.7).vtune == pytest.approx(0.4, abs=1e-6)


def test_find_vtune_converges_on_a_curved_law(monkeypatch):
    monkeypatch.setattr(bench_divider, "tank_frequency", curved_tank)
    tuned = bench_divider.find_vtune("unused", 0.7)
    assert curved_tank(None, 0, tuned.vtune) == pytest.approx(8.0, rel=1e-4)
    assert tuned.frequency_hz == pytest.approx(1e9 * curved_tank(None, 0, tuned.vtune)) and tuned.band == 0


def test_find_vtune_takes_band_1_when_band_0_starts_above(monkeypatch):
    runs = []

    def tank_frequency(run_dir, band, vtune):
        runs.append(band)
        return 8.4 - 1.1 * band + 2.0 * vtune

    monkeypatch.setattr(bench_divider, "tank_frequency", tank_frequency)
    tuned = bench_divider.find_vtune("unused", 0.7)
    assert tuned.band == 1 and tuned.vtune == pytest.approx(0.35, abs=1e-6)
    assert sorted(runs[:8]) == [0, 0, 1, 1, 2, 2, 3, 3] and set(runs[8:]) == {1}


@pytest.mark.parametrize("law", [linear_tank(2.0, 8.5), linear_tank(1.0, 6.0), linear_tank(-1.0, 7.9)])
def test_find_vtune_outside_the_range_raises(monkeypatch, law):
    monkeypatch.setattr(bench_divider, "tank_frequency", law)
    with pytest.raises(ValueError):
        bench_divider.find_vtune("unused", 0.7)


def test_loop_measures_of_the_deck_are_declared():
    text = (bench_divider.simulate.ROOT / bench_divider.DIVIDER_DECK).read_text()
    loops = [block.split("\nend")[0] for block in text.split("\nforeach ")[1:]]
    measured = {line.split()[2] for block in loops for line in block.splitlines()
                if line.strip().startswith("meas ")}
    assert measured == set(bench_divider.DIVIDER_LOOP_MEASURES)


# CORNER SUPPLY

def write_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return header


def test_corner_supply_reads_vdd(tmp_path, monkeypatch):
    header = write_header(tmp_path, "* ss\n.temp 100\n.param vdd=0.665\n.param rscale=1.15\n")
    monkeypatch.setattr(bench_divider.simulate, "corner_files", lambda: (str(header), "unused"))
    assert bench_divider.corner_supply() == pytest.approx(0.665)


def test_corner_supply_without_vdd_fails(tmp_path, monkeypatch):
    header = write_header(tmp_path, "* ss\n.param rscale=1.15\n")
    monkeypatch.setattr(bench_divider.simulate, "corner_files", lambda: (str(header), "unused"))
    with pytest.raises(ValueError):
        bench_divider.corner_supply()


# DIVISION RATIO

def test_check_division_accepts_a_quarter():
    bench_divider.check_division(8.0, 2.0)
    bench_divider.check_division(7.95, 1.99)


@pytest.mark.parametrize("tank, divider", [(8.0, 4.0), (8.0, 1.0), (7.95, 3.19), (4.0, 2.0), (8.0, 0.0),
                                           (math.nan, 2.0)])
def test_check_division_rejects_other_ratios(tank, divider):
    with pytest.raises(ValueError):
        bench_divider.check_division(tank, divider)


def test_divider_figures_come_from_its_own_deck_on_target(monkeypatch):
    monkeypatch.setattr(bench_divider, "tank_frequency", curved_tank)
    runs, bands = [], []

    def run_deck(deck, run_dir, params=None, expect=(), name=None, **options):
        assert deck == bench_divider.DIVIDER_DECK and set(expect) == set(bench_divider.DIVIDER_FIGURES)
        vtune = float(params["vtune"])
        runs.append(vtune)
        bands.append(params["band"])
        figures = {key: 1.0 for key in bench_divider.DIVIDER_FIGURES}
        figures["tank_frequency_ghz"] = curved_tank(None, params["band"], vtune) - 0.06
        figures["divider_swing_v"] = vtune
        return figures, ""

    monkeypatch.setattr(bench_divider.simulate, "run_deck", run_deck)
    tuned, figures = bench_divider.divider_on_target("unused", 0.7)
    assert len(runs) == 2 and tuned.vtune == runs[-1]
    assert figures["divider_swing_v"] == tuned.vtune
    assert figures["tank_frequency_ghz"] == pytest.approx(8.0, rel=1e-3)
    assert abs(tuned.error) < 1e-3
    assert tuned.band == 0 and bands == [0, 0]
