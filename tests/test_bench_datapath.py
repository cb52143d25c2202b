import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench_datapath  # noqa: E402

PERIOD = 125e-12


def toggling_output(delays, rise=20e-12, cycles=16, step=0.25e-12):
    """CMOS output that toggles every period, starting its edge delays[n % len] after each clock edge."""
    edges = 100e-12 + PERIOD * np.arange(cycles)
    t = np.arange(0.0, edges[-1] + 2 * PERIOD, step)
    level = np.zeros_like(t)
    for n, edge in enumerate(edges):
        start = edge + delays[n % len(delays)]
        ramp = np.clip((t - start) / rise, 0.0, 1.0)
        level = np.where(t >= start, ramp if n % 2 == 0 else 1.0 - ramp, level)
    return t, level, edges


# VALID WINDOW

def test_valid_window_of_one_edge():
    t, out, edges = toggling_output([30e-12])
    width, _ = bench_datapath.open_window(t, out, edges[:-1], PERIOD, lambda v: (v < 0.1) | (v > 0.9))
    assert width == pytest.approx(PERIOD - 16e-12, abs=0.6e-12)


@pytest.mark.parametrize("delays", [[30e-12, 40e-12], [40e-12, 30e-12]])
def test_valid_window_takes_the_spread_of_edges(delays):
    t, out, edges = toggling_output(delays)
    width, _ = bench_datapath.open_window(t, out, edges[:-1], PERIOD, lambda v: (v < 0.1) | (v > 0.9))
    assert width == pytest.approx(PERIOD - 26e-12, abs=0.6e-12)


def test_valid_window_needs_two_periods():
    t, out, edges = toggling_output([30e-12])
    with pytest.raises(ValueError):
        bench_datapath.open_window(t, out, edges[:1], PERIOD, lambda v: v > 0.9)


# APERTURE

def held_curve(width, centre=-10e-12):
    offsets = np.arange(-60e-12, 60e-12, 1e-12)
    return offsets, -np.tanh((offsets - centre) / width)


def test_aperture_of_known_curve():
    offsets, held = held_curve(10e-12)
    assert bench_datapath.aperture(offsets, held) == pytest.approx(2 * np.arctanh(0.8) * 10e-12, rel=0.02)


def test_aperture_ignores_order_of_points():
    offsets, held = held_curve(5e-12)
    order = np.random.default_rng(3).permutation(offsets.size)
    assert bench_datapath.aperture(offsets[order], held[order]) == pytest.approx(2 * np.arctanh(0.8) * 5e-12, rel=0.02)


def test_aperture_refuses_a_reversed_sign():
    offsets, held = held_curve(10e-12)
    with pytest.raises(ValueError):
        bench_datapath.aperture(offsets, -held)


def test_aperture_refuses_unpaired_points():
    offsets, held = held_curve(10e-12)
    with pytest.raises(ValueError):
        bench_datapath.aperture(offsets, held[:-1])


# TRIP POINT

def test_trip_point_on_rising_ramp():
    inputs = np.arange(-10e-3, 10e-3, 0.5e-3)
    assert bench_datapath.trip_point(inputs, inputs > 3.1e-3) == pytest.approx(3.25e-3)


def test_trip_point_on_falling_ramp():
    inputs = np.arange(10e-3, -10e-3, -0.5e-3)
    assert bench_datapath.trip_point(inputs, inputs > -2.1e-3) == pytest.approx(-2.25e-3)


def test_trip_point_needs_a_flip():
    inputs = np.arange(-10e-3, 10e-3, 0.5e-3)
    with pytest.raises(ValueError):
        bench_datapath.trip_point(inputs, np.ones(inputs.size, dtype=bool))


# MUX EYE

def nrz(bits, ui, edge, jitter, step=0.25e-12, start=200e-12):
    t = np.arange(0.0, start + ui * (len(bits) + 1), step)
    level = np.full(t.size, 2.0 * bits[0] - 1.0)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = start + k * ui + jitter[k % len(jitter)]
        ramp = np.clip((t - centre) / edge + 0.5, 0.0, 1.0)
        target = 2.0 * bits[k] - 1.0
        level = np.where(t >= centre - edge / 2, -target + 2 * target * ramp, level)
    return t, level


@pytest.mark.parametrize("jitter", [[0.0, 6e-12], [6e-12, 0.0]])
def test_mux_eye_width_and_swing(jitter):
    bits = [int(b) for b in "0110100111010001101100101110011010"]
    t, level = nrz(bits, PERIOD, 20e-12, jitter)
    swing = 0.35
    out_p = 0.7 + swing / 2 * (level - 1)
    out_n = 0.7 - swing / 2 * (level + 1)
    p0 = np.where(((t - 200e-12) % (4 * PERIOD)) < 2 * PERIOD, 0.7, 0.0)
    vdd = np.full(t.size, 0.7)
    figures = bench_datapath.mux_figures(t, vdd, p0, out_p, out_n, start=150e-12)
    assert figures["mux_swing_v"] == pytest.approx(swing, rel=0.03)
    assert figures["mux_eye_width_ps"] == pytest.approx(125 - 6, abs=2.5)


# FILES AND SEEDS

def test_read_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    t, (a, b) = bench_datapath.read_columns(path, ["v(a)", "v(b)"])
    assert list(t) == [0, 1e-12] and list(a) == [1, 3] and list(b) == [2, 4]


def test_read_columns_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_datapath.read_columns(tmp_path / "none.dat", ["v(a)"])
    path = tmp_path / "wave.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-12 3\n")
    with pytest.raises(ValueError):
        bench_datapath.read_columns(path, ["v(b)"])
    path.write_text(" time v(a)\n 0 1 7\n 1e-12 3 8\n")
    with pytest.raises(ValueError):
        bench_datapath.read_columns(path, ["v(a)"])


BLOCK = """.subckt edge_sampler in_p in_n ck out vdd vss
Nin1 x_n in_p tail vss nmos_lvt nfin=100        $ reason
Nin2 x_p in_n tail vss nmos_lvt nfin=1
.ends
"""


def test_seeded_sampler_is_repeatable_and_scaled():
    first = bench_datapath.seeded_sampler(BLOCK, 1)
    assert first == bench_datapath.seeded_sampler(BLOCK, 1)
    assert first != bench_datapath.seeded_sampler(BLOCK, 2)
    assert first.startswith(".subckt edge_sampler_seeded ")
    shifts = [abs(float(line.split("delvtrand=")[1])) for line in first.splitlines() if line.startswith("N")]
    assert len(shifts) == 2

    wide = [abs(float(line.split("delvtrand=")[1])) for seed in range(1, 201)
            for line in bench_datapath.seeded_sampler(BLOCK, seed).splitlines() if line.startswith("Nin1")]
    narrow = [abs(float(line.split("delvtrand=")[1])) for seed in range(1, 201)
              for line in bench_datapath.seeded_sampler(BLOCK, seed).splitlines() if line.startswith("Nin2")]
    assert np.sqrt(np.mean(np.square(wide))) == pytest.approx(bench_datapath.SIGMA_ONE_FIN / 10, rel=0.2)
    assert np.sqrt(np.mean(np.square(narrow))) == pytest.approx(bench_datapath.SIGMA_ONE_FIN, rel=0.2)


# RETIMER

def test_retimer_figures_of_a_tracking_latch():
    step = 0.25e-12
    t = np.arange(0.0, 12e-9, step)
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * 8e9 * t)
    ckb = 0.7 - ck
    phase = (t - 1e-9) % 385e-12
    ramp_up = np.clip((phase - 0.0) / 20e-12, 0.0, 1.0)
    ramp_down = np.clip((phase - 100e-12) / 20e-12, 0.0, 1.0)
    data = np.where(t < 1e-9, -0.3, -0.3 + 0.6 * (ramp_up - ramp_down))
    delayed = np.interp(t - 13e-12, t, data)
    q = 0.4 * delayed / 0.3
    figures = bench_datapath.retimer_figures(t, ck, ckb, 0.7 + data / 2, 0.7 - data / 2,
                                             0.7 + q / 2, 0.7 - q / 2, start=1.5e-9)
    assert figures["retimer_clock_ghz"] == pytest.approx(8.0, rel=1e-3)
    assert figures["retimer_swing_v"] == pytest.approx(0.4, rel=0.02)
    assert figures["retimer_aperture_ps"] == pytest.approx(0.8 * 20, abs=1.0)


# EDGE SAMPLER

RAMPS = ((0.6e-9, 4.5e-9), (4.5e-9, 8.5e-9))


def ideal_sampler(trip=0.0, square_edge=8.59375e-9, rise_delay=30e-12, fall_delay=30e-12, skip=None, stuck=None):
    """Bench waveforms of a comparator that decides at each rise of ck through ckb and settles its
    output 20 ps from 10 to 90 % after the delay, except at the decision numbered skip."""
    step = 0.25e-12
    t = np.arange(0.0, 11.5e-9, step)
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * 8e9 * t - np.pi / 2)
    ckb = 0.7 - ck
    up = np.interp(t, [0.5e-9, 4.5e-9], [-16e-3, 16e-3])
    down = np.interp(t, [4.5e-9, 8.5e-9], [16e-3, -16e-3])
    square = np.where(((t - square_edge) % 250e-12) < 125e-12, 10e-3, -10e-3)
    vin = np.where(t < 4.5e-9, up, np.where(t < 8.5e-9, down, np.where(t < square_edge, -16e-3, square)))

    fires = bench_datapath.measure.crossings(t, ck - ckb, 0.0, "rise")
    out = np.zeros_like(t)
    for n, fire in enumerate(fires):
        if n == skip:
            continue
        high = np.interp(fire, t, vin) > trip
        start = fire + (rise_delay if high else fall_delay)
        ramp = np.clip((t - start) / 25e-12, 0.0, 1.0)
        level = np.interp(start, t, out)
        out = np.where(t >= start, level + (0.7 * high - level) * ramp, out)
    if stuck is not None:
        out = np.where(t > 8.6e-9, stuck, out)
    return t, np.full(t.size, 0.7), ck, ckb, vin / 2, -vin / 2, out


@pytest.mark.parametrize("trip", [2e-3, -3e-3])
def test_sampler_offset_of_an_ideal_comparator(trip):
    figures = bench_datapath.sampler_offset(*ideal_sampler(trip), ramps=RAMPS)
    assert figures["sampler_offset_mv"] == pytest.approx(trip * 1e3, abs=0.6)
    assert abs(figures["sampler_hysteresis_mv"]) < 1.1


def test_sampler_valid_window_of_an_ideal_comparator():
    figures = bench_datapath.sampler_valid_window(*ideal_sampler(), square_start=8.6e-9)
    assert figures["sampler_valid_ps"] == pytest.approx(125 - 20, abs=0.6)


@pytest.mark.parametrize("rise, fall", [(30e-12, 42e-12), (42e-12, 30e-12)])
def test_sampler_valid_window_takes_the_later_edge(rise, fall):
    figures = bench_datapath.sampler_valid_window(*ideal_sampler(rise_delay=rise, fall_delay=fall),
                                                  square_start=8.6e-9)
    assert figures["sampler_valid_ps"] == pytest.approx(125 - 20 - 12, abs=0.6)


@pytest.mark.parametrize("level", [0.0, 0.7])
def test_sampler_valid_window_of_a_stuck_output_fails(level):
    with pytest.raises(ValueError, match="missed"):
        bench_datapath.sampler_valid_window(*ideal_sampler(stuck=level), square_start=8.6e-9)


def test_sampler_valid_window_of_an_output_that_misses_a_decision_fails():
    with pytest.raises(ValueError, match="missed 2 of"):
        bench_datapath.sampler_valid_window(*ideal_sampler(skip=75), square_start=8.6e-9)


def test_sampler_valid_window_of_an_output_with_a_glitch_fails():
    t, vdd, ck, ckb, in_p, in_n, out = ideal_sampler()
    glitch = (t > 9.3e-9) & (t < 9.31e-9)
    out = np.where(glitch, 0.7 - out, out)
    with pytest.raises(ValueError, match="crosses"):
        bench_datapath.sampler_valid_window(t, vdd, ck, ckb, in_p, in_n, out, square_start=8.6e-9)


def test_sampler_valid_window_needs_a_large_offset_to_fail():
    with pytest.raises(ValueError):
        bench_datapath.sampler_valid_window(*ideal_sampler(trip=12e-3), square_start=8.6e-9)
    figures = bench_datapath.sampler_valid_window(*ideal_sampler(trip=8e-3), square_start=8.6e-9)
    assert figures["sampler_valid_ps"] == pytest.approx(105, abs=0.6)


def test_sampler_valid_window_refuses_a_square_wave_that_changes_at_the_decisions():
    with pytest.raises(ValueError, match="quarter period"):
        bench_datapath.sampler_valid_window(*ideal_sampler(square_edge=8.53125e-9), square_start=8.6e-9)


def test_sampler_valid_window_needs_enough_decisions():
    with pytest.raises(ValueError):
        bench_datapath.sampler_valid_window(*ideal_sampler(), square_start=10.8e-9)


@pytest.mark.parametrize("wave", [4, 6])
def test_sampler_figures_of_a_garbled_wave_fail(wave):
    waves = list(ideal_sampler())
    waves[wave] = np.where(waves[0] > 10e-9, np.nan, waves[wave])
    with pytest.raises(ValueError, match="finite"):
        bench_datapath.sampler_valid_window(*waves, square_start=8.6e-9)
    with pytest.raises(ValueError, match="finite"):
        bench_datapath.sampler_offset(*waves, ramps=RAMPS)


def test_sampler_valid_window_needs_a_square_wave_that_reverses_at_every_decision():
    t, vdd, ck, ckb, in_p, in_n, out = ideal_sampler()
    held = t > 10.09375e-9
    with pytest.raises(ValueError, match="reverse"):
        bench_datapath.sampler_valid_window(t, vdd, ck, ckb, np.where(held, 5e-3, in_p), np.where(held, -5e-3, in_n),
                                            out, square_start=8.6e-9)


def spice_time(word):
    return float(word.rstrip("n")) * 1e-9


@pytest.mark.parametrize("source", ["Vip", "Vin"])
def test_sampler_deck_changes_its_square_wave_midway_between_decisions(source):
    deck = (Path(__file__).resolve().parent.parent / "benches" / "edge_sampler.cir").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    words = line.split("pwl(")[1].rstrip(")").split()
    repeat = spice_time(words.pop()[len("r="):])
    times = np.array([spice_time(word) for word in words[::2]])
    values = np.array([float(word.rstrip("m")) for word in words[1::2]])
    changes = times[1:][(np.diff(values) != 0) & (times[1:] > 8.5e-9)]
    starts = times[:-1][(np.diff(values) != 0) & (times[1:] > 8.5e-9)]
    assert changes.size == 3 and times[-1] - repeat == pytest.approx(250e-12)
    # decisions as ckn rises through ckp, a quarter tank period into the run
    phase = (starts - 31.25e-12) % PERIOD
    assert phase == pytest.approx(np.full(3, PERIOD / 2), abs=0.5e-12)
    assert changes - starts == pytest.approx(np.full(3, 3.75e-12), abs=0.1e-12)


def test_valid_window_of_an_output_without_edges_fails():
    t = np.arange(0.0, 2e-9, 0.25e-12)
    with pytest.raises(ValueError):
        bench_datapath.open_window(t, np.full(t.size, 0.7), [0.1e-9, 0.225e-9, 0.35e-9], PERIOD, lambda v: v > 0.63)


def test_read_columns_by_name_in_any_order(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time i(vdd) v(a)\n 0 -1 2\n 1e-12 -3 4\n")
    t, (a, supply) = bench_datapath.read_columns(path, ["v(a)", "i(vdd)"])
    assert list(a) == [2, 4] and list(supply) == [-1, -3]
    path.write_text(" time v(a) v(a)\n 0 1 2\n 1e-12 3 4\n")
    with pytest.raises(ValueError):
        bench_datapath.read_columns(path, ["v(a)"])


# SEEDED SAMPLER FROM THE NETLIST

NETLIST_SAMPLER = """* cells
.subckt edge_sampler in_p in_n ck out vdd vss
Nin1 x_n in_p tail vss nmos_lvt nfin=96
Nin2 x_p in_n tail vss nmos_lvt nfin=192
Cw1 tail vss {0.15f*wire_local*cscale}
.ends edge_sampler

* DFFHQNx1_ASAP7_75t_R
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
NM0 a CLK VSS VSS nmos_rvt nfin=2
.ends DFFHQNx1_ASAP7_75t_R
"""


def netlist_corner(tmp_path, monkeypatch, text=NETLIST_SAMPLER):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_seeded_runs_take_the_sampler_of_the_netlist(tmp_path, monkeypatch):
    netlist_corner(tmp_path, monkeypatch)
    decks = []

    def run_sampler(deck, run_dir, window=True):
        assert window is False
        decks.append(Path(deck))
        return {"sampler_offset_mv": float(len(decks))}

    monkeypatch.setattr(bench_datapath, "run_sampler", run_sampler)
    offsets = bench_datapath.seeded_offsets(tmp_path / "run")
    assert offsets == [1.0, 2.0, 3.0, 4.0, 5.0]
    block = (decks[0].parent / "edge_sampler_seeded.sp").read_text().splitlines()
    assert block[0] == ".subckt edge_sampler_seeded in_p in_n ck out vdd vss"
    assert block[-1] == ".ends edge_sampler_seeded"
    assert block[1].startswith("Nin1 x_n in_p tail vss nmos_lvt nfin=96 delvtrand=")
    assert not any("DFFHQN" in line or "NM0" in line for line in block)

    deck = decks[0].read_text().splitlines()
    assert deck[1] == f".include {decks[0].parent / 'edge_sampler_seeded.sp'}"
    instances = [line for line in deck if line.startswith("Xedge ")]
    assert instances == ["Xedge in_p in_n ckn edge vdd 0 edge_sampler_seeded"]


def test_seeded_runs_without_the_sampler_in_the_netlist_fail(tmp_path, monkeypatch):
    netlist_corner(tmp_path, monkeypatch, NETLIST_SAMPLER.split("* DFFHQNx1")[1])
    monkeypatch.setattr(bench_datapath, "run_sampler", lambda deck, run_dir, window=True: {"sampler_offset_mv": 0.0})
    with pytest.raises(Exception):
        bench_datapath.seeded_offsets(tmp_path / "run")


def test_seeded_deck_needs_exactly_one_sampler_instance():
    deck = "title\nXa in_p in_n ck a vdd 0 edge_sampler\nXb in_p in_n ck b vdd 0 edge_sampler\n"
    with pytest.raises(ValueError):
        bench_datapath.seeded_deck(deck, "seeded.sp")
    with pytest.raises(ValueError):
        bench_datapath.seeded_deck("title\nR1 a 0 1\n", "seeded.sp")
    with pytest.raises(ValueError):
        bench_datapath.seeded_sampler(".subckt other a b\nN1 a b 0 0 nmos_lvt nfin=1\n.ends\n", 1)


# RETIMER TUNING

@pytest.mark.parametrize("band_low_start, band", [(7.7e9, 0), (8.2e9, 1)])
def test_retimer_is_tuned_on_its_own_netlist(tmp_path, monkeypatch, band_low_start, band):
    netlist_corner(tmp_path, monkeypatch)
    runs = []

    def run_deck(deck, run_dir, params=None, **options):
        text = Path(deck).read_text()
        assert "Xretime d_p d_n ckn ckp" in text and ".endc" in text and "retimer.dat" not in text
        vtune = float(params["vtune"])
        runs.append((params["band"], vtune))
        frequency = band_low_start - 0.6e9 * params["band"] + 0.9e9 * vtune
        t = np.arange(0.0, bench_datapath.TUNE_STOP_S, 0.5e-12)
        wave = np.column_stack([t, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * t),
                                0.35 - 0.3 * np.sin(2 * np.pi * frequency * t)])
        np.savetxt(Path(run_dir) / "retimer_tune.dat", wave, header="time v(ckp) v(ckn)", comments="")
        return {}, ""

    monkeypatch.setattr(bench_datapath.simulate, "run_deck", run_deck)
    tuned = bench_datapath.tune_retimer(tmp_path / "tune", 0.7)
    assert sorted(runs[:8]) == [(b, v) for b in range(4) for v in (0.0, 0.7)] and tuned.band == band
    assert {b for b, _ in runs[8:]} <= {band}
    expected = (8e9 - band_low_start + 0.6e9 * band) / 0.9e9
    assert tuned.vtune == pytest.approx(expected, abs=2e-3)
    assert abs(tuned.error) < 1e-3
    with pytest.raises(ValueError):
        bench_datapath.tune_retimer(tmp_path / "tune", 0.2)


# DRIVE LEVELS

SWEEP = {"interpolator_out_high_v": 0.621, "interpolator_out_swing_min_v": 0.183}


def test_drive_levels_are_the_sweep_figures():
    assert bench_datapath.drive_levels(SWEEP, 0.665) == {"drive_high": "0.621000", "drive_swing": "0.183000"}


@pytest.mark.parametrize("missing", sorted(SWEEP))
def test_drive_levels_without_a_sweep_figure_fail(missing):
    figures = {key: value for key, value in SWEEP.items() if key != missing}
    with pytest.raises(KeyError):
        bench_datapath.drive_levels(figures, 0.665)
    with pytest.raises(KeyError):
        bench_datapath.drive_levels(None, 0.665)


@pytest.mark.parametrize("high, swing", [(0.621, 0.0), (0.621, -0.2), (0.9, 0.2), (0.183, 0.621),
                                         (float("nan"), 0.2)])
def test_drive_levels_that_are_not_cml_fail(high, swing):
    with pytest.raises(ValueError):
        bench_datapath.drive_levels({"interpolator_out_high_v": high, "interpolator_out_swing_min_v": swing}, 0.665)


@pytest.mark.parametrize("deck", ["benches/cml_to_cmos.cir", "benches/mux4.cir"])
def test_phase_decks_take_their_levels_from_the_script(deck):
    text = (bench_datapath.simulate.ROOT / deck).read_text()
    sources = [line for line in text.splitlines() if line[:1] == "V" and ("sin(" in line or "pulse(" in line)
               and not line.startswith(("Vck", "Vpat"))]
    assert sources and all("drive_high" in line and "drive_swing" in line for line in sources)
    assert "0.15" not in " ".join(sources) and "vdd-0.3" not in " ".join(sources)
    assert not any(line.lower().startswith(".param drive_") for line in text.splitlines())


def test_converter_loop_measures_are_declared():
    text = (bench_datapath.simulate.ROOT / bench_datapath.CONVERTER_DECK).read_text()
    loops = [block.split("\nend")[0] for block in text.split("\nforeach ")[1:]]
    measured = {line.split()[2] for block in loops for line in block.splitlines()
                if line.strip().startswith("meas ")}
    assert measured == set(bench_datapath.CONVERTER_LOOP_MEASURES)


@pytest.mark.parametrize("launch, worst", [(50.4, 51.9), (47.0, 47.0), (53.5, 53.5)])
def test_converter_duty_takes_the_worst_with_the_launch_clock(monkeypatch, launch, worst):
    calls = []

    def run_deck(deck, run_dir, params=None, expect=(), repeated=(), **options):
        calls.append((deck, params))
        figures = {name: 0.1 for name in bench_datapath.CONVERTER_FIGURES}
        figures.update(converter_duty_mux_pct=49.0, converter_duty_flop_pct=51.9, converter_duty_edge_pct=50.2)
        return figures, ""

    monkeypatch.setattr(bench_datapath.simulate, "run_deck", run_deck)
    drive = bench_datapath.drive_levels(SWEEP, 0.665)
    result = bench_datapath.run_converter("unused", drive, launch)
    assert calls == [(bench_datapath.CONVERTER_DECK, drive)]
    assert result["converter_duty_pct"] == pytest.approx(worst)
    assert result["converter_duty_flop_pct"] == pytest.approx(51.9)


@pytest.mark.parametrize("figures", [None, {}, SWEEP])
def test_run_without_the_sweep_or_launch_figures_fails_before_any_deck(tmp_path, monkeypatch, figures):
    netlist_corner(tmp_path, monkeypatch)
    monkeypatch.setattr(bench_datapath.simulate, "run_deck", lambda *args, **kwargs: pytest.fail("ran a deck"))
    with pytest.raises(KeyError):
        bench_datapath.run(tmp_path / "run", figures)
