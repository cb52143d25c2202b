import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))
import tank_band  # noqa: E402

GM_N = 6.7e-3
GM_P = 5.1e-3
LOSS = 1 / 647


def tank_admittance(resonance_hz=8e9, capacitance=400e-15, loss=LOSS, negative=(GM_N + GM_P) / 2):
    frequency = np.linspace(5e9, 11e9, 601)
    omega = 2 * np.pi * frequency
    inductance = 1 / ((2 * np.pi * resonance_hz) ** 2 * capacitance)
    susceptance = omega * capacitance - 1 / (omega * inductance)
    conductance = np.full_like(frequency, loss - negative)
    return frequency, conductance, susceptance


# LOOP GAIN

def test_loop_gain_of_a_known_tank():
    result = tank_band.loop_gain(*tank_admittance(), GM_N, GM_P)
    assert result["gain"] == pytest.approx((GM_N + GM_P) / 2 * 647, rel=1e-6)
    assert result["loss_s"] == pytest.approx(LOSS, rel=1e-6)
    assert result["resonance_hz"] == pytest.approx(8e9, rel=1e-4)


def test_loop_gain_follows_the_loss():
    low = tank_band.loop_gain(*tank_admittance(loss=2 * LOSS), GM_N, GM_P)
    assert low["gain"] == pytest.approx((GM_N + GM_P) / 2 * 647 / 2, rel=1e-6)


def test_loop_gain_takes_the_resonance_nearest_the_target():
    frequency, conductance, susceptance = tank_admittance(7e9)
    _, _, second = tank_admittance(9.5e9)
    susceptance = np.where(frequency < 8.3e9, susceptance, second)
    assert tank_band.loop_gain(frequency, conductance, susceptance, GM_N, GM_P,
                               near_hz=9e9)["resonance_hz"] == pytest.approx(9.5e9, rel=1e-4)
    assert tank_band.loop_gain(frequency, conductance, susceptance, GM_N, GM_P,
                               near_hz=7e9)["resonance_hz"] == pytest.approx(7e9, rel=1e-4)


def test_loop_gain_refuses_a_susceptance_of_the_wrong_sign():
    frequency, conductance, susceptance = tank_admittance()
    with pytest.raises(ValueError):
        tank_band.loop_gain(frequency, conductance, -susceptance, GM_N, GM_P)


@pytest.mark.parametrize("change", ["short", "nan", "unequal", "gm", "order"])
def test_loop_gain_refuses_bad_input(change):
    frequency, conductance, susceptance = tank_admittance()
    gm_n = GM_N
    if change == "short":
        frequency, conductance, susceptance = frequency[:2], conductance[:2], susceptance[:2]
    elif change == "nan":
        conductance[300] = np.nan
    elif change == "unequal":
        conductance = conductance[:-1]
    elif change == "gm":
        gm_n = 0.0
    else:
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        tank_band.loop_gain(frequency, conductance, susceptance, gm_n, GM_P)


# BAND CHOICE

def test_band_margin_of_a_known_range():
    assert tank_band.band_margin(7.6e9, 8.8e9) == pytest.approx(0.05)
    assert tank_band.band_margin(8.2e9, 10.0e9) == pytest.approx(-0.025)
    with pytest.raises(ValueError):
        tank_band.band_margin(9e9, 8e9)


def test_choose_band_takes_the_wider_margin_in_either_order():
    ranges = {0: (7.9e9, 9.5e9), 1: (6.9e9, 8.6e9)}
    band, margins = tank_band.choose_band(ranges)
    assert band == 1
    assert margins[1] == pytest.approx(0.075)
    swapped = {0: ranges[1], 1: ranges[0]}
    assert tank_band.choose_band(swapped)[0] == 0


def test_choose_band_raises_when_no_band_reaches():
    with pytest.raises(tank_band.BandError):
        tank_band.choose_band({0: (8.2e9, 10e9), 1: (8.1e9, 9.9e9)})
    with pytest.raises(ValueError):
        tank_band.choose_band({})


# DECKS

LEVELS = {"vtank": 0.587, "vbn": 0.31, "xsupply.ref": 0.479}


def test_band_deck_keeps_the_product_tank():
    deck = tank_band.band_deck(ROOT / "benches" / "tank.cir")
    assert deck.count(tank_band.TANK_LINE) == 1
    assert ".tran" in deck and "*@ supply_start" in deck


def test_start_up_deck_has_no_transient():
    deck = tank_band.band_deck(ROOT / "benches" / "tank.cir", start_up=True, vdd=0.7, supply_levels=LEVELS)
    assert ".nodeset v(ckp)=0.35 v(ckn)=0.35" in deck
    assert ".nodeset v(vtank)=0.587" in deck and ".nodeset v(xsupply.ref)=0.479" in deck
    assert "supply_start" not in deck
    with pytest.raises(tank_band.BandError):
        tank_band.band_deck(ROOT / "benches" / "tank.cir", start_up=True, supply_levels=LEVELS)
    with pytest.raises(tank_band.BandError):
        tank_band.band_deck(ROOT / "benches" / "tank.cir", start_up=True, vdd=0.7)
    lines = [line.strip().lower() for line in deck.splitlines()]
    assert not any(line.startswith((".tran", ".ic")) for line in lines)
    assert lines.count(".control") == 1
    assert "iprobe ckn ckp dc 0 ac 1" in lines


def test_band_deck_refuses_a_deck_without_the_tank(tmp_path):
    deck = tmp_path / "other.cir"
    deck.write_text("title\nXother a b other\n.control\n.endc\n.end\n")
    with pytest.raises(tank_band.BandError):
        tank_band.band_deck(deck)


def test_read_admittance_by_name(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text(" susceptance frequency conductance\n -1e-3 7e9 2e-3\n 1e-3 9e9 3e-3\n")
    frequency, conductance, susceptance = tank_band.read_admittance(path)
    assert list(frequency) == [7e9, 9e9]
    assert list(conductance) == [2e-3, 3e-3]
    assert list(susceptance) == [-1e-3, 1e-3]


def test_read_admittance_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "admittance.txt"
    path.write_text(" frequency conductance\n 7e9 2e-3\n")
    with pytest.raises(tank_band.BandError):
        tank_band.read_admittance(path)
    with pytest.raises(FileNotFoundError):
        tank_band.read_admittance(tmp_path / "absent.txt")


def test_balance_refuses_a_latched_pair_in_either_order():
    tank_band.check_balance(6.7e-3, 5.1e-3)
    with pytest.raises(tank_band.BandError):
        tank_band.check_balance(1.47e-3, 1.2e-6)
    with pytest.raises(tank_band.BandError):
        tank_band.check_balance(1.2e-6, 1.47e-3)
    with pytest.raises(tank_band.BandError):
        tank_band.check_balance(float("nan"), 5.1e-3)
