import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import codes

VDD = 0.7


def test_code_zero_is_quadrant_zero_with_every_step_line_low():
    levels = codes.code_levels(0, VDD)
    assert levels["quad1"] == 0 and levels["quad0"] == 0
    assert all(levels[f"s{j}"] == 0 for j in range(31))


def test_last_code_sets_both_quadrant_bits_and_every_step_line():
    levels = codes.code_levels(127, VDD)
    assert levels["quad1"] == VDD and levels["quad0"] == VDD
    assert all(levels[f"s{j}"] == VDD for j in range(31))


def test_known_code_gives_quadrant_one_and_five_steps():
    levels = codes.code_levels(37, VDD)
    assert (levels["quad1"], levels["quad0"]) == (0, VDD)
    assert [j for j in range(31) if levels[f"s{j}"]] == [0, 1, 2, 3, 4]


def test_quadrant_two_sets_quad1_only():
    levels = codes.code_levels(64, VDD)
    assert (levels["quad1"], levels["quad0"]) == (VDD, 0)


@pytest.mark.parametrize("code", [-1, 128, 1000])
def test_out_of_range_code_raises(code):
    with pytest.raises(ValueError):
        codes.code_levels(code, VDD)


@pytest.mark.parametrize("code", [1.0, "3", True, None])
def test_code_that_is_not_an_integer_raises(code):
    with pytest.raises(TypeError):
        codes.code_levels(code, VDD)


def test_every_code_survives_the_round_trip():
    assert [codes.code_from_levels(codes.code_levels(code, VDD), VDD) for code in range(128)] == list(range(128))


def test_broken_thermometer_raises():
    levels = codes.code_levels(3, VDD)
    levels["s10"] = VDD
    with pytest.raises(ValueError):
        codes.code_from_levels(levels, VDD)


def test_level_between_the_rails_raises():
    levels = codes.code_levels(3, VDD)
    levels["quad0"] = VDD / 2
    with pytest.raises(ValueError):
        codes.code_from_levels(levels, VDD)


def test_missing_port_raises():
    levels = codes.code_levels(3, VDD)
    del levels["s30"]
    with pytest.raises(KeyError):
        codes.code_from_levels(levels, VDD)


def test_sources_drive_the_lane_nets_of_one_interpolator():
    lines = codes.code_sources("a", 33)
    assert "Vcode_qa0 qa0_reg 0 {vdd}" in lines
    assert "Vcode_qa1 qa1_reg 0 0" in lines
    assert "Vcode_sa0 sa0_reg 0 {vdd}" in lines
    assert "Vcode_sa1 sa1_reg 0 0" in lines
    assert "Rcode_sa0 sa0_reg sa0 {1000*rscale}" in lines
    assert len(lines) == 2 * 33


def source_level(lines, name, time):
    """Level of a scheduled source at a time, with vdd = 1, from the expression as written."""
    line = next(line for line in lines if line.startswith(f"Bcode_{name} "))
    expression = line.split("V=", 1)[1].replace("{vdd}", "1")
    return eval(expression, {"tanh": math.tanh, "time": time})


def test_schedule_switches_each_line_at_the_code_change():
    lines = codes.schedule_sources("", [0, 1, 2], [0.0, 1e-9, 2e-9])
    # s1 rises into code 2 only: low through code 1, half way at 2 ns + EDGE_S / 2, high after
    assert source_level(lines, "s1", 0.0) == pytest.approx(0.0, abs=1e-9)
    assert source_level(lines, "s1", 1.5e-9) == pytest.approx(0.0, abs=1e-9)
    assert source_level(lines, "s1", 2e-9 + codes.EDGE_S / 2) == pytest.approx(0.5, abs=1e-9)
    assert source_level(lines, "s1", 2.2e-9) == pytest.approx(1.0, abs=1e-9)
    # s0 rises into code 1
    assert source_level(lines, "s0", 0.9e-9) == pytest.approx(0.0, abs=1e-9)
    assert source_level(lines, "s0", 1.1e-9) == pytest.approx(1.0, abs=1e-9)
    # quadrant lines stay low, and no line sets a PWL breakpoint
    assert source_level(lines, "q1", 2.5e-9) == pytest.approx(0.0, abs=1e-12)
    assert not any("pwl" in line for line in lines)
    assert sum(line.startswith("Rcode_") for line in lines) == 33


def test_schedule_edge_has_the_ramp_10_to_90_time_and_falls_too():
    lines = codes.schedule_sources("", [33, 1], [0.0, 1e-9])
    # quad0 falls from code 33 (quadrant 1) to code 1: 90 % and 10 % 0.8 EDGE_S apart about the centre
    centre = 1e-9 + codes.EDGE_S / 2
    assert source_level(lines, "q0", 0.5e-9) == pytest.approx(1.0, abs=1e-9)
    assert source_level(lines, "q0", centre - 0.4 * codes.EDGE_S) == pytest.approx(0.9, abs=1e-6)
    assert source_level(lines, "q0", centre + 0.4 * codes.EDGE_S) == pytest.approx(0.1, abs=1e-6)
    assert source_level(lines, "q0", 1.2e-9) == pytest.approx(0.0, abs=1e-9)


def test_schedule_rejects_bad_times_and_codes():
    with pytest.raises(ValueError):
        codes.schedule_sources("", [0, 1], [0.0])
    with pytest.raises(ValueError):
        codes.schedule_sources("", [0, 1], [1e-9, 0.5e-9])
    with pytest.raises(ValueError):
        codes.schedule_sources("", [0, 128], [0.0, 1e-9])
