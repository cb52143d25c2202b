import sys
from pathlib import Path

import re

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))
import tank_fixed  # noqa: E402


def test_node_capacitance_of_a_lossless_tank():
    assert tank_fixed.node_capacitance(8e9, 2e-9, 0.0) == pytest.approx(395.8e-15, rel=1e-3)


def test_node_capacitance_follows_frequency_and_loss():
    assert tank_fixed.node_capacitance(4e9, 2e-9, 0.0) == pytest.approx(4 * 395.8e-15, rel=1e-3)
    # Q of 10 lowers the capacitance that resonates by 1 %
    resistance = 2 * 3.141592653589793 * 8e9 * 2e-9 / 10
    assert tank_fixed.node_capacitance(8e9, 2e-9, resistance) == pytest.approx(395.8e-15 / 1.01, rel=1e-3)
    with pytest.raises(ValueError):
        tank_fixed.node_capacitance(0.0, 2e-9, 0.0)


def product_sizes():
    """Pair and varactor fins of the product tank, as its netlist gives them."""
    text = (ROOT / "spice" / "tank.sp").read_text()
    pair = re.search(r"^Nn1 .* nfin=(\d+)", text, re.MULTILINE).group(1)
    varactor = re.search(r"^Nv1 .* nfin=(\d+)", text, re.MULTILINE).group(1)
    return text, pair, varactor


def test_variant_resizes_pair_and_varactor():
    text, pair, varactor = product_sizes()
    cut = tank_fixed.variant(text, "tank_cut", pair_fins=112, varactor_fins=1)
    assert cut.splitlines()[0] == ".subckt tank_cut ckp ckn vtune band0 band1 vdd vss"
    assert cut.count("nfin=112") == 4
    assert re.findall(r"^Nv[12] .* nfin=(\d+)", cut, re.MULTILINE) == ["1", "1"]
    assert f"nfin={pair} " not in cut and f"nfin={varactor} " not in cut
    assert tank_fixed.variant(text, "tank_same") == text.replace(".subckt tank ", ".subckt tank_same ", 1)


def test_variant_changes_the_pair_flavour_alone():
    text, _, varactor = product_sizes()
    fast = tank_fixed.variant(text, "tank_fast", pair_fins=96, pair_flavour="slvt")
    assert fast.count("nmos_slvt nfin=96") == 2 and fast.count("pmos_slvt nfin=96") == 2
    assert re.findall(r"^Nv[12] .* nmos_lvt nfin=(\d+)", fast, re.MULTILINE) == [varactor, varactor]
    assert "nmos_lvt nfin=800 " in fast


def test_variant_refuses_a_cell_without_a_pair():
    with pytest.raises(tank_fixed.FixedError):
        tank_fixed.variant(".subckt other a b\nR1 a b 1k\n.ends\n", "other_cut", pair_fins=100)
    with pytest.raises(tank_fixed.FixedError):
        tank_fixed.variant("R1 a b 1k\n", "other_cut")


def test_case_deck_leaves_out_the_loads():
    deck = (ROOT / "benches" / "tank.cir").read_text()
    alone = tank_fixed.case_deck(deck, "tank_cut", tank_fixed.CASES["alone"], True)
    assert "Xdriver" not in alone and "Xretime_a" not in alone and "Xedge_a" not in alone
    assert "Xtank ckp ckn vtune band0 band1 vtank 0 tank_cut" in alone
    assert "Cadd_p ckp 0 3e-13" in alone
    every = tank_fixed.case_deck(deck, "tank_sized", (), False)
    assert "Xdriver" in every and "Cadd_p" not in every
    assert "Xtank ckp ckn vtune band0 band1 vtank 0 tank_sized" in every
    with pytest.raises(tank_fixed.FixedError):
        tank_fixed.case_deck(deck, "tank_cut", ("Xtank",), True)
