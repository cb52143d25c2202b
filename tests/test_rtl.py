import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import simulate  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
VDD = 0.7


def compile_bench(top, output, rtl=RTL):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(output), str(top), *map(str, rtl)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def prbs_holds(bits, order, tap):
    return np.array_equal(bits[order:], bits[order - tap:-tap] ^ bits[:-order])


# ICARUS BENCH

def test_logic_bench(tmp_path):
    compile_bench(ROOT / "tb" / "tb_lane_logic.sv", tmp_path / "tb_lane_logic.vvp")
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb_lane_logic.vvp")], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["failures"] == 0, run.stdout
    assert found["reset_unknown_outputs"] == 0
    assert found["prbs7_mismatches"] == 0 and found["prbs31_mismatches"] == 0
    assert found["prbs7_clean_errors"] == 0 and found["prbs31_clean_errors"] == 0
    assert found["prbs7_single_errors"] == 3 and found["prbs31_single_errors"] == 3
    assert found["band_mismatches"] == 0


@pytest.mark.parametrize("old, new", [
    ("band           <= 2'd1;", "band           <= 2'd0;"),
    ("BAND:       band <= write_data[1:0];", "BAND:       band <= write_data[2:1];"),
    ("& {14'd0, band});", "& {14'd0, band[0], band[1]});"),
    ("& {14'd0, band});", "& {12'd0, band, band});"),
])
def test_logic_bench_finds_a_wrong_band_register(tmp_path, old, new):
    rtl = []
    for source in RTL:
        text = source.read_text()
        if source.name == "lane_registers.sv":
            assert old in text
            text = text.replace(old, new)
        copy = tmp_path / source.name
        copy.write_text(text)
        rtl.append(copy)
    compile_bench(ROOT / "tb" / "tb_lane_logic.sv", tmp_path / "tb_lane_logic.vvp", rtl)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb_lane_logic.vvp")], capture_output=True, text=True,
                         cwd=tmp_path)
    found = figures(run.stdout)
    assert found["band_mismatches"] > 0 and found["failures"] > 0, run.stdout


def run_reset_bench(tmp_path, rtl=RTL):
    compile_bench(ROOT / "tb" / "tb_reset.sv", tmp_path / "tb_reset.vvp", rtl)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb_reset.vvp")], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


def test_reset_bench(tmp_path):
    found = run_reset_bench(tmp_path)
    assert found["reset_unknown_outputs"] == 0
    assert found["reset_samples"] > 1000


def test_reset_bench_finds_a_register_without_reset(tmp_path):
    rtl = []
    for source in RTL:
        copy = tmp_path / source.name
        text = source.read_text()
        if source.name == "lane_registers.sv":
            kept = text.replace("""  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      read_data <= '0;
    else
      read_data <=""", """  always_ff @(posedge clock) begin
      read_data <=""")
            assert kept != text
            text = kept
        copy.write_text(text)
        rtl.append(copy)
    assert run_reset_bench(tmp_path, rtl)["reset_unknown_outputs"] == 16


def run_count_bench(tmp_path, checker=ROOT / "rtl" / "prbs_check.sv"):
    compile_bench(ROOT / "tb" / "tb_prbs_count.sv", tmp_path / "tb_prbs_count.vvp", [checker])
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb_prbs_count.vvp")], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    return figures(run.stdout), run.stdout


def test_error_count_counts_every_word_and_saturates(tmp_path):
    found, output = run_count_bench(tmp_path)
    assert found["failures"] == 0, output
    assert found["count_decreases"] == 0, output


@pytest.mark.parametrize("slip", ["no saturation", "word weighed half"])
def test_error_count_bench_finds_a_wrong_count(tmp_path, slip):
    text = (ROOT / "rtl" / "prbs_check.sv").read_text()
    if slip == "no saturation":
        wrong = text.replace("if (carry && count_high_full) begin", "if (1'b0) begin")
    else:
        wrong = text.replace("word_weight <= 5'(octet_weight[0]) + 5'(octet_weight[1]);",
                             "word_weight <= (5'(octet_weight[0]) + 5'(octet_weight[1])) >> 1;")
    assert wrong != text
    checker = tmp_path / "prbs_check.sv"
    checker.write_text(wrong)
    found, output = run_count_bench(tmp_path, checker)
    assert found["failures"] > 0, output


# NGSPICE COSIMULATION

@pytest.mark.parametrize("pattern", ["prbs7", "prbs31"])
def test_cosim_streams_carry_the_sent_bits(tmp_path, monkeypatch, pattern):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD} rscale=1 cscale=1 lscale=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    run_dir = tmp_path / "run"
    run_dir.mkdir()
    compile_bench(ROOT / "tb" / "lane_cosim.sv", run_dir / "lane_cosim.vvp")
    deck = ROOT / "benches" / "cosim_demo.cir"
    sent_file = "sent_bits.txt"
    if pattern == "prbs31":
        sent_file = "prbs31_bits.txt"
        text = deck.read_text().replace('sim_args=["lane_cosim.vvp"]',
                                        f'sim_args=["lane_cosim.vvp", "+prbs31", "+sent_bits:{sent_file}"]')
        deck = tmp_path / "cosim_prbs31.cir"
        deck.write_text(text)
    simulate.run_deck(deck, run_dir)

    # ngspice writes the time with four digits, so the short steps around a falling-edge launch
    # can repeat a time. The repeated rows are dropped.
    data = np.loadtxt(run_dir / "streams.txt", skiprows=1)
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    t, clock, streams = data[:, 0], data[:, 1], data[:, 2:10]
    edges = measure.crossings(t, clock, VDD / 2, "rise")
    instants = edges[edges + 250e-12 < t[-1]] + 250e-12
    bits = np.array([np.interp(instants, t, stream) > VDD / 2 for stream in streams.T], dtype=np.int8)
    sent = np.loadtxt(run_dir / sent_file, dtype=np.int8)

    # Streams 0, 1, 4 and 5 launch on the falling edge and the others on the rising edge.
    falls = measure.crossings(t, clock, VDD / 2, "fall")
    for index, stream in enumerate(streams.T):
        own_edges = falls if index in (0, 1, 4, 5) else edges
        launch = measure.crossings(t, stream, VDD / 2)
        after_edge = launch - own_edges[np.searchsorted(own_edges, launch) - 1]
        assert np.allclose(after_edge, 49e-12, atol=1.5e-12), index

    assert sent.size >= 800
    if pattern == "prbs7":
        assert prbs_holds(sent, 7, 6)
        assert np.count_nonzero(sent[:127]) == 64
    else:
        assert prbs_holds(sent, 31, 28)
        assert not prbs_holds(sent, 7, 6)

    # Pad order a0 b0 a1 b1 a2 b2 a3 b3 is streams 0 4 1 5 2 6 3 7.
    pad = bits[[0, 4, 1, 5, 2, 6, 3, 7]].T.ravel()
    match = measure.compare_prbs(pad, sent, max_latency=100, min_bits=800)
    assert match.errors == 0
    assert np.all(pad[:match.latency] == 0)

    wrong_order = bits.T.ravel()
    assert measure.compare_prbs(wrong_order, sent, max_latency=100, min_bits=800).errors > 100
