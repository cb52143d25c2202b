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

NETLIST = """* cells
.subckt tank ckp ckn vtune vdd vss
Nn1 ckp ckn vss vss nmos_lvt nfin=8
Nn2 ckn ckp vss vss nmos_lvt nfin=8
.ends tank
.subckt driver a_p a_n ckp ckn pad_p pad_n vdd vss
Nca ta ckp vss vss nmos_lvt nfin=40
Ncb tb ckn vss vss nmos_lvt nfin=40
Cw1 ta vss 1f
.ends driver
"""


def corner(tmp_path, monkeypatch, netlist=NETLIST):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells.write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def test_devices_come_from_the_netlist_and_are_flattened(tmp_path, monkeypatch):
    corner(tmp_path, monkeypatch)
    assert bench_driver.devices("driver", "xdriver") == ["n.xdriver.nca", "n.xdriver.ncb"]
    assert bench_driver.devices("tank", "xtank") == ["n.xtank.nn1", "n.xtank.nn2"]
    corner(tmp_path, monkeypatch, NETLIST.replace("Nca", "Xca").replace("Ncb", "Xcb"))
    with pytest.raises(ValueError):
        bench_driver.devices("driver", "xdriver")
    with pytest.raises(Exception):
        bench_driver.devices("bias", "xbias")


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


# LANE LOADS

LOADED_DECK = """loaded tank
Xtank ckp ckn vtune vdd 0 tank
Xretime_a da_p da_n ckn ckp a_p a_n vbn vdd 0 retimer
Xretime_b db_p db_n ckp ckn b_p b_n vbn vdd 0 retimer
Xedge_a da_p da_n ckn edge_a vdd 0 edge_sampler
Xedge_a_load 0 vdd edge_a edge_a_bar INVx1_ASAP7_75t_R
Cpad pad_p 0 150f
"""


def test_tank_loads_of_a_known_deck():
    assert bench_driver.tank_loads(LOADED_DECK) == [
        ("edge_sampler", ((2, "ckn"),)),
        ("retimer", ((2, "ckn"), (3, "ckp"))),
        ("retimer", ((2, "ckp"), (3, "ckn"))),
    ]
    lines = LOADED_DECK.splitlines()
    reordered = "\n".join(lines[:1] + lines[:0:-1]) + "\n"
    assert bench_driver.tank_loads(reordered) == bench_driver.tank_loads(LOADED_DECK)


def test_tank_loads_refuse_a_deck_without_one_tank():
    with pytest.raises(ValueError):
        bench_driver.tank_loads(LOADED_DECK.replace("0 tank\n", "0 other\n"))
    with pytest.raises(ValueError):
        bench_driver.tank_loads(LOADED_DECK + "Xtank2 ckp ckn vtune vdd 0 tank\n")


def test_committed_driver_decks_carry_the_lane_loads():
    bench_driver.check_lane_loads()


@pytest.mark.parametrize("change", [
    ("Xretime_b db_p db_n ckp ckn", "Xretime_b db_p db_n ckn ckp"),
    ("Xedge_a da_p da_n ckn edge_a vdd 0 edge_sampler\n", ""),
])
def test_lane_load_check_catches_a_changed_load(tmp_path, change):
    reference = tmp_path / "reference.cir"
    deck = tmp_path / "deck.cir"
    reference.write_text(LOADED_DECK)
    deck.write_text(LOADED_DECK)
    bench_driver.check_lane_loads((deck,), reference)
    deck.write_text(LOADED_DECK.replace(*change))
    with pytest.raises(ValueError):
        bench_driver.check_lane_loads((deck,), reference)


def test_lane_load_check_needs_the_tank_bench(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(LOADED_DECK)
    with pytest.raises(FileNotFoundError):
        bench_driver.check_lane_loads((deck,), tmp_path / "missing.cir")


# DATA LEVELS

LEVELS = {"retimer_drive_high_v": 0.68, "retimer_drive_swing_v": 0.417}
TIMING = {"driver_band": 1, "driver_vtune_v": 0.3, "driver_tank_period_ps": 125.0, "driver_tank_rise_ns": 1.0}


def test_data_levels_come_from_the_retimer():
    assert bench_driver.data_levels(LEVELS) == {"data_high": "0.680000", "data_swing": "0.417000"}


@pytest.mark.parametrize("figures", [{}, None, {"retimer_drive_high_v": 0.68},
                                     {"retimer_drive_swing_v": 0.417},
                                     {"chain_retimer_high_v": 0.68, "chain_retimer_swing_v": 0.417}])
def test_data_levels_raise_without_the_retimer_step(figures):
    with pytest.raises(KeyError):
        bench_driver.data_levels(figures)


@pytest.mark.parametrize("high, swing", [(0.68, 0.0), (0.3, 0.417), (float("nan"), 0.3), (0.68, -0.1)])
def test_data_levels_refuse_levels_that_cannot_drive(high, swing):
    with pytest.raises(ValueError):
        bench_driver.data_levels({"retimer_drive_high_v": high, "retimer_drive_swing_v": swing})


# DATA SKEW

def test_data_skew_bound_is_a_small_part_of_the_ui():
    assert 0 < bench_driver.DATA_SKEW_LIMIT_PS < 0.1 * 62.5


@pytest.mark.parametrize("fraction", [0.97, -0.97, 0.0])
def test_data_skew_within_its_bound_passes(fraction):
    skew = fraction * bench_driver.DATA_SKEW_LIMIT_PS
    assert bench_driver.check_data_skew(skew, "deck") == skew


@pytest.mark.parametrize("skew", [1.03 * bench_driver.DATA_SKEW_LIMIT_PS, -1.03 * bench_driver.DATA_SKEW_LIMIT_PS,
                                  float("nan")])
def test_data_skew_beyond_its_bound_raises(skew):
    with pytest.raises(ValueError):
        bench_driver.check_data_skew(skew, "deck")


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


# FUNCTIONS BEHIND THE ROWS, WITH THE SIMULATION LAYER MOCKED

STEP = 0.5e-12
STOP = 2.5e-9
COLUMNS = ("time", "v(ckp)", "v(ckn)", "v(pad_p)", "v(pad_n)")


def tank_case(frequency=FREQUENCY, skew=0.0, shrink_p=0.0, shrink_n=0.0):
    """Tank nodes and a pad that follows them with the given even-odd skew (s)."""
    time = np.arange(0.0, STOP, STEP)
    phase = 2 * np.pi * frequency * time
    ckp = 0.35 + 0.3 * (1 - shrink_p) * np.sin(phase)
    ckn = 0.35 - 0.3 * (1 - shrink_n) * np.sin(phase)
    pad = np.sin(phase) + np.sin(skew * 2 * np.pi * frequency / 4)
    return time, ckp, ckn, 0.4 + 0.15 * pad, 0.4 - 0.15 * pad


def write_case(path, case):
    np.savetxt(path, np.column_stack(case), header=" ".join(COLUMNS), comments="")


def even_odd_run(tmp_path, monkeypatch, cases):
    for name, case in cases.items():
        write_case(tmp_path / f"even_odd_{name}.txt", case)
    calls = []

    def run_deck(deck, run_dir, params=None, expect=(), **options):
        calls.append(params)
        return {"tank_freq_ghz": 8.0, "tank_diff_peak_v": 0.6}, ""

    monkeypatch.setattr(bench_driver.simulate, "run_deck", run_deck)
    figures = bench_driver.even_odd_figures(tmp_path, "0.300000", 1, 26e-15, 0.31)
    assert calls[0]["imbalance_plus"] == calls[0]["imbalance_minus"] == "2.6e-14"
    assert calls[0]["band"] == 1 and calls[0]["vtune"] == "0.300000"
    return figures


@pytest.mark.parametrize("swap", [False, True])
def test_even_odd_figures_take_the_worst_case_in_both_orders(tmp_path, monkeypatch, swap):
    plus = tank_case(8.02e9, skew=3.0e-12, shrink_n=0.05)
    minus = tank_case(7.97e9, skew=-4.5e-12, shrink_p=0.04)
    tails = [tank_case(skew=2.0e-12), tank_case(skew=-3.5e-12)]
    if swap:
        plus = tank_case(8.02e9, skew=-4.5e-12, shrink_n=0.04)
        minus = tank_case(7.97e9, skew=3.0e-12, shrink_p=0.05)
        tails.reverse()
    cases = {"nominal": tank_case(skew=0.5e-12), "tails_plus": tails[0], "tails_minus": tails[1],
             "stated_plus": plus, "stated_minus": minus}
    figures = even_odd_run(tmp_path, monkeypatch, cases)

    assert figures["even_odd_ps"] == pytest.approx(4.5, abs=0.05)
    assert figures["even_odd_tails_ps"] == pytest.approx(3.5, abs=0.05)
    assert figures["even_odd_nominal_ps"] == pytest.approx(0.5, abs=0.05)
    imbalances = (figures["tank_imbalance_plus_pct"], figures["tank_imbalance_minus_pct"])
    assert imbalances == pytest.approx((4.0, 5.0) if swap else (5.0, 4.0), abs=0.01)
    assert figures["tank_stated_plus_ghz"] == pytest.approx(8.02, abs=1e-3)
    assert figures["tank_stated_minus_ghz"] == pytest.approx(7.97, abs=1e-3)
    assert figures["tank_slope_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["even_odd_tails_predicted_ps"] == pytest.approx(
        1e12 * 4 * np.arcsin(0.03 / 0.6) / (2 * np.pi * 8e9), rel=1e-6)


def test_even_odd_figures_refuse_a_missing_case(tmp_path, monkeypatch):
    cases = {name: tank_case() for name in ("nominal", "tails_plus", "tails_minus", "stated_plus")}
    with pytest.raises(FileNotFoundError):
        even_odd_run(tmp_path, monkeypatch, cases)


def swing_wave(shift=0.0, tail_split=0.6, ones=0.2, zeros=-0.15):
    """Tank, an 11110000 pad pattern on its UIs and tails that dip at its crossings.

    Its rising crossings fall on whole periods (125 ps) plus shift."""
    time = np.arange(0.0, STOP, STEP)
    phase = 2 * np.pi * FREQUENCY * (time - shift)
    ckp = 0.35 + 0.3 * np.sin(phase)
    ckn = 0.35 - 0.3 * np.sin(phase)
    ui = np.floor((time - shift) / 62.5e-12).astype(int) % 8
    pad = np.where(ui < 4, ones, zeros)
    tail = 5e-3 - 2e-3 * np.cos(phase) ** 2
    return [time, ckp, ckn, 0.5 + pad / 2, 0.5 - pad / 2, tail_split * tail, (1 - tail_split) * tail]


def fake_runs(monkeypatch, waves):
    """timed_run stand-in: the timing runs see one wave, the measured run (named without _timing) another."""
    names = []

    def timed_run(deck, run_dir, name, params, columns):
        names.append((name, params))
        wave = waves["timing"] if "_timing" in name else waves["measured"]
        return [np.array(column) for column in wave[:len(columns)]]

    monkeypatch.setattr(bench_driver, "timed_run", timed_run)
    return names


@pytest.mark.parametrize("tail_split", [0.6, 0.4])
@pytest.mark.parametrize("skew", [3e-12, -2e-12])
def test_swing_point_figures_in_both_orders(monkeypatch, tail_split, skew):
    names = fake_runs(monkeypatch, {"timing": swing_wave(tail_split=tail_split),
                                    "measured": swing_wave(shift=skew, tail_split=tail_split)})
    point = bench_driver.swing_point("unused", "0.3", 1, 125.4e-12, 1.0103e-9, rscale=0.85)
    assert point["pad_swing_vppd"] == pytest.approx(0.35, abs=1e-6)
    assert point["tail_peak_ma"] == pytest.approx(5.0 * 0.6, rel=1e-3)
    assert point["tail_mid_ui_ma"] == pytest.approx(5.0, rel=1e-3)
    assert point["tail_crossing_ma"] == pytest.approx(3.0, rel=2e-3)
    assert point["tail_average_ma"] == pytest.approx(4.0, rel=2e-3)
    assert point["pad_common_v"] == pytest.approx(0.5, abs=1e-6)
    time, ckp, ckn, pad_p, pad_n, _, _ = swing_wave(shift=skew)
    _, centres = bench_driver.ui_centres(time, ckp, ckn, bench_driver.SETTLE_S, bench_driver.STOP_S)
    ones = np.count_nonzero(np.interp(centres, time, pad_p - pad_n) > 0)
    assert 0 < ones < centres.size
    assert point["pad_low_v"] == pytest.approx(0.5 - (0.1 * ones + 0.075 * (centres.size - ones)) / centres.size,
                                               abs=1e-6)
    assert point["data_skew_ps"] == pytest.approx(1e12 * skew, abs=0.05)

    measured = [params for name, params in names if "_timing" not in name]
    assert len(measured) == 1 and measured[0]["tap_code"] == 0 and measured[0]["rscale"] == 0.85
    assert all(params["band"] == 1 for _, params in names)
    assert measured[0]["phase"] == f"{1e-9:.6e}" and measured[0]["period"] == f"{125e-12:.6e}"


def pulse_shape(delay):
    """Pad pulse of one A bit: a one-UI triangle peaking 0.3 V a quarter period after its tank rise, and a tail."""
    triangle = 0.3 * np.clip(1 - np.abs(delay - 31.25e-12) / 62.5e-12, 0, None)
    late = np.clip(delay - 31.25e-12, 0, None)
    tail = 0.1 * late / 62.5e-12 * np.exp(-late / 60e-12)
    return triangle + tail


def pulse_wave(sign=1.0):
    """Tank and a pad that repeats its pulse every 1 ns (the pattern), from a tank rise at 1 ns.

    A clock ripple rides on the pad and repeats every half period."""
    time = np.arange(0.0, STOP, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    ckp = 0.35 + 0.3 * np.sin(phase)
    ckn = 0.35 - 0.3 * np.sin(phase)
    pulses = sum(pulse_shape(time - start) for start in (0.0, 1e-9, 2e-9))
    pad = -0.3 + sign * pulses + 0.01 * np.sin(2 * phase)
    return [time, ckp, ckn, 0.5 + pad / 2, 0.5 - pad / 2]


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("phase", [1.0e-9 - 20e-12, 1.0e-9 + 20e-12])
def test_pulse_response_of_a_known_pulse(monkeypatch, sign, phase):
    fake_runs(monkeypatch, {"timing": pulse_wave(), "measured": pulse_wave(sign)})
    grid, pulse, skew = bench_driver.pulse_response("unused", "0.3", 0, 125e-12, phase, 7)
    assert grid[0] == pytest.approx(-62.5e-12) and grid[1] - grid[0] == pytest.approx(62.5e-12 / 32)
    assert grid[-1] == pytest.approx(7 * 62.5e-12 - 62.5e-12 / 32)
    assert np.allclose(pulse, sign * pulse_shape(grid) / 2, atol=1e-3)
    assert skew == pytest.approx(1e-9 - phase, abs=0.05e-12)
    assert np.array_equal(grid, bench_driver.pulse_grid(125e-12))


def test_find_vtune_tunes_the_driver_tank_in_its_band(monkeypatch):
    monkeypatch.setattr(bench_driver, "tank_frequency", lambda run_dir, band, vtune: 7.0e9 + 3.0e9 * vtune)
    tuned = bench_driver.find_vtune("unused", 0.7)
    assert tuned.band == 0
    assert tuned.vtune == pytest.approx(1 / 3, abs=1e-6) and tuned.frequency_hz == pytest.approx(8e9, rel=1e-5)
    monkeypatch.setattr(bench_driver, "tank_frequency",
                        lambda run_dir, band, vtune: (8.1e9 if band == 0 else 7.4e9) + 1.0e9 * vtune)
    tuned = bench_driver.find_vtune("unused", 0.7)
    assert tuned.band == 1 and tuned.vtune == pytest.approx(0.6, abs=1e-6)
    monkeypatch.setattr(bench_driver, "tank_frequency", lambda run_dir, band, vtune: 8.1e9 + 1.0e9 * vtune)
    with pytest.raises(ValueError):
        bench_driver.find_vtune("unused", 0.7)


def stated_law(slope_hz_per_v):
    """Imbalance rising and frequency falling with the capacitance, frequency moving with vtune."""
    def respond(cap, vtune):
        imbalance = 0.12 * (1 - np.exp(-cap / 60e-15))
        frequency = 8.0e9 * (1 - 0.002 * cap / 1e-15 / 26) + slope_hz_per_v * (vtune - 0.3)
        return imbalance, frequency
    return respond


def slow_law(cap, vtune):
    """Imbalance flat around the stated figure (a cubic in the capacitance), so Newton steps close slowly."""
    imbalance = bench_driver.STATED_IMBALANCE + 0.2 * ((cap - 300e-15) / 300e-15) ** 3
    return imbalance, 8.0e9 + 2e9 * (vtune - 0.3)


def fake_stated_runs(monkeypatch, respond):
    def run_cases(run_dir, cases, vtune, band, name, params=None):
        assert band == 1
        waves = {}
        for case in cases:
            cap = float(params[case]["imbalance_plus"])
            imbalance, frequency = respond(cap, float(params[case]["vtune_plus"]))
            waves[case] = tank_case(frequency, shrink_n=imbalance)
        return waves

    monkeypatch.setattr(bench_driver, "run_cases", run_cases)


@pytest.mark.parametrize("slope", [2e9, -2e9])
def test_stated_settings_meet_the_imbalance_and_frequency(monkeypatch, slope):
    respond = stated_law(slope)
    fake_stated_runs(monkeypatch, respond)
    cap, vtune = bench_driver.stated_settings("unused", "0.300000", 1, 8.0e9, 0.7)
    imbalance, frequency = respond(cap, vtune)
    assert imbalance == pytest.approx(bench_driver.STATED_IMBALANCE, abs=1.5e-3)
    assert frequency == pytest.approx(8.0e9, rel=1.5e-3)
    assert 0.0 <= vtune <= 0.7


def test_stated_settings_raise_when_the_search_has_not_closed(monkeypatch):
    fake_stated_runs(monkeypatch, slow_law)
    with pytest.raises(ValueError, match="Newton steps"):
        bench_driver.stated_settings("unused", "0.300000", 1, 8.0e9, 0.7)


def cubic_errors(points, tag):
    return [np.array([slow_law(cap * 1e-15, vtune)[0] - bench_driver.STATED_IMBALANCE, 2 * (vtune - 0.3)])
            for cap, vtune in points]


def test_newton_search_on_the_slow_law_closes_only_with_more_steps():
    with pytest.raises(ValueError, match="after 4 Newton steps"):
        bench_driver.newton_search(cubic_errors, [40.0, 0.3], [20.0, 0.05], [1.0, 0.0], [np.inf, 0.7])
    cap, vtune = bench_driver.newton_search(cubic_errors, [40.0, 0.3], [20.0, 0.05], [1.0, 0.0], [np.inf, 0.7],
                                            iterations=30)
    assert abs(cubic_errors([(cap, vtune)], "")[0][0]) < bench_driver.SETTING_TOLERANCE


@pytest.mark.parametrize("sign", [1, -1])
def test_newton_search_of_a_linear_law_lands_on_its_root(sign):
    calls = []

    def errors(points, tag):
        calls.append(tag)
        return [np.array([sign * 1e-3 * (cap - 83.0), -0.4 * (vtune - 0.25) + 1e-4 * (cap - 83.0)])
                for cap, vtune in points]

    cap, vtune = bench_driver.newton_search(errors, [40.0, 0.3], [20.0, 0.05], [1.0, 0.0], [np.inf, 0.7])
    assert cap == pytest.approx(83.0, abs=1e-6) and vtune == pytest.approx(0.25, abs=1e-8)
    assert calls == ["imbalance_start", "imbalance_step0"]


def test_newton_search_raises_when_held_at_a_bound():
    def errors(points, tag):
        return [np.array([1e-3 * (cap - 83.0), vtune - 0.9]) for cap, vtune in points]

    with pytest.raises(ValueError, match="bound"):
        bench_driver.newton_search(errors, [40.0, 0.7], [20.0, -0.05], [1.0, 0.0], [np.inf, 0.7])


def test_pulse_responses_run_at_the_retimer_levels(monkeypatch, tmp_path):
    names = fake_runs(monkeypatch, {"timing": pulse_wave(), "measured": pulse_wave()})
    deck = bench_driver.pulse_deck(tmp_path, TIMING | {"retimer_drive_high_v": 0.66, "retimer_drive_swing_v": 0.42})
    assert deck.period == pytest.approx(125e-12, rel=1e-4) and deck.phase == pytest.approx(1e-9, abs=0.1e-12)
    grid, pulses, skew = bench_driver.pulse_responses(tmp_path, deck, [3, 0])
    assert sorted(pulses) == [0, 3] and abs(skew) < 0.05
    assert len(names) == 4
    assert all(params["data_high"] == "0.660000" and params["data_swing"] == "0.420000" for _, params in names)
    assert all(params["band"] == 1 for _, params in names)
    assert sorted(params["tap_code"] for name, params in names if "_timing" not in name) == [0, 3]
    assert not any("data_" in name for name, _ in names)

    path = bench_driver.write_pulse_table(tmp_path / "pulses.txt", grid, pulses)
    time, read = bench_driver.read_pulse_responses(path)
    assert np.array_equal(time, grid) and sorted(read) == [0, 3]
    assert np.allclose(read[3], pulses[3])


def test_pulse_responses_raise_on_data_skew(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"timing": pulse_wave(), "measured": pulse_wave()})
    deck = bench_driver.PulseDeck("0.3", 0, {}, 125e-12, 1e-9 + 1e-12 * (bench_driver.DATA_SKEW_LIMIT_PS + 1))
    with pytest.raises(ValueError):
        bench_driver.pulse_responses(tmp_path, deck, [0])


@pytest.mark.parametrize("missing", ["driver_band", "driver_vtune_v", "driver_tank_period_ps", "driver_tank_rise_ns",
                                     "retimer_drive_high_v", "retimer_drive_swing_v"])
def test_pulse_deck_refuses_a_missing_input(monkeypatch, tmp_path, missing):
    names = fake_runs(monkeypatch, {"timing": pulse_wave(), "measured": pulse_wave()})
    figures = TIMING | LEVELS
    del figures[missing]
    with pytest.raises(KeyError):
        bench_driver.pulse_deck(tmp_path, figures)
    assert not names


# STEPS

def test_timing_run_leaves_the_seeds_out(monkeypatch, tmp_path):
    tuned = bench_driver.tuning.Tuning(0.25, 8.001e9, 1.25e-4, band=1)
    calls = []
    monkeypatch.setattr(bench_driver, "check_lane_loads", lambda: None)
    monkeypatch.setattr(bench_driver, "corner_param", lambda name: 0.7)
    monkeypatch.setattr(bench_driver, "find_vtune", lambda run_dir, vdd: tuned)
    monkeypatch.setattr(bench_driver, "even_odd_seeds", lambda *args: calls.append("seeds") or 1.0)
    monkeypatch.setattr(bench_driver, "stated_cases",
                        lambda *args: calls.append("stated") or {"even_odd_ps": 3.9, "driver_tank_period_ps": 125.1,
                                                                 "driver_tank_rise_ns": 1.01})
    figures = bench_driver.timing_run(tmp_path)
    assert calls == ["stated"] and "even_odd_seeds_ps" not in figures
    assert figures["driver_vtune_v"] == pytest.approx(0.25) and figures["driver_band"] == 1
    assert figures["driver_tune_error_pct"] == pytest.approx(100 * tuned.error)
    calls.clear()
    figures = bench_driver.run(tmp_path)
    assert sorted(calls) == ["seeds", "stated"] and figures["even_odd_seeds_ps"] == 1.0


def retimer_wave(high=0.64, swing=0.33):
    """Tank and a retimer output that toggles every 500 ps after 1 ns, with a spike past the rail at each edge."""
    time = np.arange(0.0, bench_driver.RETIMER_STOP_S + STEP / 2, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    bit = (np.floor(time / 500e-12) % 2).astype(float)
    ra_p = high - swing * (1 - bit)
    ra_n = high - swing * bit
    spikes = (time % 62.5e-12) < 2e-12
    ra_p = np.where(spikes, ra_p + 0.05, ra_p)
    ckp, ckn = 0.35 + 0.3 * np.sin(phase), 0.35 - 0.3 * np.sin(phase)
    return [time, ckp, ckn, ra_p, ra_n, ra_p, ra_n]


def fake_retimer_deck(monkeypatch, wave):
    calls = []

    def run_deck(deck, run_dir, params=None, expect=(), **options):
        calls.append((deck, params))
        np.savetxt(Path(run_dir) / "retimer_levels.txt", np.column_stack(wave),
                   header=" ".join(bench_driver.RETIMER_COLUMNS), comments="")
        return {"mux_swing_v": 0.36}, ""

    monkeypatch.setattr(bench_driver.simulate, "run_deck", run_deck)
    return calls


@pytest.mark.parametrize("high, swing", [(0.64, 0.33), (0.60, 0.41)])
def test_retimer_run_reads_the_settled_levels(monkeypatch, tmp_path, high, swing):
    calls = fake_retimer_deck(monkeypatch, retimer_wave(high, swing))
    figures = bench_driver.retimer_run(tmp_path, TIMING)
    assert figures["retimer_drive_high_v"] == pytest.approx(high, abs=1e-6)
    assert figures["retimer_drive_swing_v"] == pytest.approx(swing, abs=1e-6)
    assert figures["retimer_mux_swing_v"] == 0.36
    (deck, params), = calls
    assert deck == bench_driver.RETIMER_DECK
    assert params == {"vtune": "0.300000", "band": 1, "period": f"{125e-12:.6e}", "phase": f"{1e-9:.6e}"}


def test_retimer_run_refuses_a_short_run_or_missing_timing(monkeypatch, tmp_path):
    wave = [column[:4000] for column in retimer_wave()]
    fake_retimer_deck(monkeypatch, wave)
    with pytest.raises(ValueError):
        bench_driver.retimer_run(tmp_path, TIMING)
    with pytest.raises(KeyError):
        bench_driver.retimer_run(tmp_path, {"driver_vtune_v": 0.3})
    with pytest.raises(KeyError):
        bench_driver.retimer_run(tmp_path, {key: value for key, value in TIMING.items() if key != "driver_band"})


def test_retimer_run_refuses_a_retimer_that_never_toggles(monkeypatch, tmp_path):
    wave = retimer_wave()
    wave[5] = np.full_like(wave[0], 0.64)
    fake_retimer_deck(monkeypatch, wave)
    with pytest.raises(ValueError):
        bench_driver.retimer_run(tmp_path, TIMING)


@pytest.mark.parametrize("missing", ["driver_band", "driver_vtune_v", "retimer_drive_swing_v"])
def test_swing_run_refuses_a_missing_input(monkeypatch, tmp_path, missing):
    names = fake_runs(monkeypatch, {"timing": swing_wave(), "measured": swing_wave()})
    monkeypatch.setattr(bench_driver, "corner_param", lambda name: 1.15)
    figures = TIMING | LEVELS
    del figures[missing]
    with pytest.raises(KeyError):
        bench_driver.swing_run(tmp_path, figures)
    assert not names


@pytest.mark.parametrize("skew", [0.0, 1.03, -1.03])
def test_swing_run_bounds_the_data_skew(monkeypatch, tmp_path, skew):
    shift = 1e-12 * skew * bench_driver.DATA_SKEW_LIMIT_PS
    fake_runs(monkeypatch, {"timing": swing_wave(), "measured": swing_wave(shift=shift)})
    monkeypatch.setattr(bench_driver, "corner_param", lambda name: 1.15)
    figures = TIMING | LEVELS
    if abs(skew) > 1:
        with pytest.raises(ValueError):
            bench_driver.swing_run(tmp_path, figures)
    else:
        result = bench_driver.swing_run(tmp_path, figures)
        assert result["pad_swing_r85_vppd"] == pytest.approx(0.35, abs=1e-6)
        assert result["data_skew_ps"] == pytest.approx(0.0, abs=0.05)
