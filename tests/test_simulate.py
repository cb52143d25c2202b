import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import simulate  # noqa: E402

CLEAN = """
Circuit: probe

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 208
supply_a            =  -2.500000e-03 from=  1.000000e-09 to=  2.000000e-09
tank_first          =  1.234000e-09
swing_v = 3.100000e-01
tank_frequency_ghz = 8.0125
"""

FAILED_MEASURE = """
Error: measure  tank_last  when(WHEN) : out of interval
 meas tran tank_last when v(ckp)=v(ckn) rise=7 td=1e-9 failed!
"""

LOOP = """
top                 =  6.100000e-01 at=  1.252800e-09
top                 =  6.300000e-01 at=  1.502800e-09
"""

NETLIST = """* cells
.subckt tank ckp ckn vtune vdd vss
Nn1 ckp ckn vss vss nmos_lvt nfin=8
.ends tank

* edge_sampler
.SUBCKT edge_sampler in_p in_n ck out vdd vss
Nin1 x_n in_p tail vss nmos_lvt nfin=192
.ends edge_sampler
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param rscale=1\n")
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "probe.cir"
    deck.write_text("probe deck\n.param vtune=0.3\nVtune vtune 0 {vtune}\n.control\nrun\n.endc\n.end\n")
    return deck


def canned(monkeypatch, log, returncode=0):
    """ngspice stand-in that writes log as its output."""
    calls = []

    def run(command, cwd, stdout, **options):
        calls.append((command, Path(cwd)))
        stdout.write(log)
        return subprocess.CompletedProcess(command, returncode)

    monkeypatch.setattr(simulate.subprocess, "run", run)
    return calls


# CLEAN RUN

def test_clean_log_gives_its_figures(corner, tmp_path, monkeypatch):
    calls = canned(monkeypatch, CLEAN)
    figures, log = simulate.run_deck(corner, tmp_path / "run", params={"vtune": 0.25},
                                     expect=("tank_frequency_ghz", "SWING_V"))
    assert figures == {"supply_a": -2.5e-3, "tank_first": 1.234e-9, "swing_v": 0.31, "tank_frequency_ghz": 8.0125}
    assert log == CLEAN
    assert calls == [(["ngspice", "-b", "probe.cir"], tmp_path / "run")]
    wrapped = (tmp_path / "run" / "probe.cir").read_text().splitlines()
    assert wrapped[0] == "probe deck" and ".param vtune=0.25" in wrapped
    assert wrapped[1].startswith(".include ") and wrapped[1].endswith("header.spice")


def test_nonzero_exit_fails(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN, returncode=1)
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run")


def test_missing_corner_files_fail(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run")


# FAILURES IN THE LOG

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-20: trouble with node \"ckp\"",
    "tran simulation(s) aborted",
    "Error on line 12 : Xtank ckp ckn vtune vdd 0 tank",
    "Error: no such vector v(ckq)",
])
def test_fatal_lines_fail(corner, tmp_path, monkeypatch, line):
    canned(monkeypatch, CLEAN + line + "\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run")


def test_timestep_too_small_has_its_own_error_whatever_the_exit_code(corner, tmp_path, monkeypatch):
    line = "doAnalyses: TRAN:  Timestep too small; time = 3.29e-09, timestep = 1.25e-24: trouble with node \"qa0\"\n"
    for returncode in (0, 1):
        canned(monkeypatch, CLEAN + line, returncode=returncode)
        with pytest.raises(simulate.TimestepTooSmall):
            simulate.run_deck(corner, tmp_path / "run")


def test_other_failures_are_not_a_time_step_too_small(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN, returncode=1)
    with pytest.raises(simulate.SimulationError) as raised:
        simulate.run_deck(corner, tmp_path / "run")
    assert not isinstance(raised.value, simulate.TimestepTooSmall)


def test_failed_measure_fails(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + FAILED_MEASURE)
    with pytest.raises(simulate.SimulationError, match="tank_last"):
        simulate.run_deck(corner, tmp_path / "run")


def test_failed_measure_listed_in_may_fail_is_left_out(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + FAILED_MEASURE)
    figures, _ = simulate.run_deck(corner, tmp_path / "run", may_fail=("TANK_LAST",))
    assert "tank_last" not in figures and figures["tank_frequency_ghz"] == 8.0125


def test_failed_measure_not_listed_fails_beside_a_listed_one(corner, tmp_path, monkeypatch):
    other = FAILED_MEASURE.replace("tank_last", "edge_first")
    canned(monkeypatch, CLEAN + FAILED_MEASURE + other)
    with pytest.raises(simulate.SimulationError, match="edge_first"):
        simulate.run_deck(corner, tmp_path / "run", may_fail=("tank_last",))


def test_may_fail_matches_the_measure_name_not_a_word_of_its_line(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + FAILED_MEASURE)
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run", may_fail=("ckp", "rise"))


def test_measure_failed_outside_the_control_block_fails(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + "tank_last           =  failed\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run")
    assert "tank_last" not in simulate.run_deck(corner, tmp_path / "run", may_fail=("tank_last",))[0]


@pytest.mark.parametrize("expect", [("tank_frequency_ghz", "divider_swing_v"), ("tank_frequency",)])
def test_missing_expected_figure_fails(corner, tmp_path, monkeypatch, expect):
    canned(monkeypatch, CLEAN)
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run", expect=expect)


def test_figure_that_is_not_a_number_counts_as_missing(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN.replace("8.0125", "nan"))
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run", expect=("tank_frequency_ghz",))


# DUPLICATE FIGURES

@pytest.mark.parametrize("values", [("8.0125", "7.9"), ("7.9", "8.0125"), ("8.0125", "8.0125")])
def test_figure_printed_twice_fails(corner, tmp_path, monkeypatch, values):
    log = CLEAN.replace("8.0125", values[0]) + f"tank_frequency_ghz = {values[1]}\n"
    canned(monkeypatch, log)
    with pytest.raises(simulate.SimulationError, match="tank_frequency_ghz"):
        simulate.run_deck(corner, tmp_path / "run")


def test_figure_printed_twice_in_another_case_fails(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + "TANK_FREQUENCY_GHZ = 7.9\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run")


def test_declared_loop_measure_is_allowed_and_withheld(corner, tmp_path, monkeypatch):
    canned(monkeypatch, CLEAN + LOOP)
    with pytest.raises(simulate.SimulationError, match="top"):
        simulate.run_deck(corner, tmp_path / "run")
    figures, _ = simulate.run_deck(corner, tmp_path / "run", repeated=("top",))
    assert "top" not in figures and figures["swing_v"] == 0.31
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run", expect=("top",), repeated=("top",))


# NETLIST AND DECK PARTS

def test_subckt_text_comes_from_the_netlist(corner):
    text = simulate.subckt_text("edge_sampler")
    assert text.splitlines()[0].startswith(".SUBCKT edge_sampler ")
    assert text.splitlines()[-1] == ".ends edge_sampler"
    assert "Nin1 x_n in_p tail" in text and "Nn1" not in text
    assert "Nn1 ckp ckn" in simulate.subckt_text("TANK")


def test_subckt_text_missing_or_doubled_fails(corner, tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.subckt_text("driver")
    Path(simulate.corner_files()[1]).write_text(NETLIST + NETLIST)
    with pytest.raises(simulate.SimulationError):
        simulate.subckt_text("tank")
    Path(simulate.corner_files()[1]).write_text(".subckt tank a b\nN1 a b 0 0 nmos_lvt nfin=1\n")
    with pytest.raises(simulate.SimulationError):
        simulate.subckt_text("tank")


def test_netlist_part_stops_at_the_control_block(corner):
    assert simulate.netlist_part(corner) == ["probe deck", ".param vtune=0.3", "Vtune vtune 0 {vtune}"]
    corner.write_text("no control\nR1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        simulate.netlist_part(corner)


def test_corner_param_reads_the_header(corner):
    assert simulate.corner_param("vdd") == pytest.approx(0.7)
    with pytest.raises(ValueError):
        simulate.corner_param("cscale")


@pytest.mark.parametrize("model, process", [("7nm_SS.pm", "ss"), ("7nm_FF.pm", "ff"), ("7nm_TT.pm", "tt")])
def test_corner_process_reads_the_model_file(corner, model, process):
    header = Path(os.environ["SIGNOFF_HEADER"])
    header.write_text(f"* x\n.include /kit/models/ngspice/{model}\n.param vdd=0.7\n")
    assert simulate.corner_process() == process


@pytest.mark.parametrize("includes", ["", ".include /kit/nokit_SS.pm\n",
                                      ".include /kit/7nm_SS.pm\n.include /kit/7nm_FF.pm\n"])
def test_corner_process_needs_one_model_file(corner, includes):
    Path(os.environ["SIGNOFF_HEADER"]).write_text(f"* x\n{includes}.param vdd=0.7\n")
    with pytest.raises(ValueError):
        simulate.corner_process()


# WIRE STUDY SCALE

def wire_params(deck_text):
    return {line.split("=")[0].split()[1]: line.split("=")[1]
            for line in deck_text.splitlines() if line.startswith(".param wire_")}


def test_wire_scale_multiplies_the_bench_value(monkeypatch):
    monkeypatch.delenv("CODAT_WIRE_TANK", raising=False)
    monkeypatch.delenv("CODAT_WIRE_LOCAL", raising=False)
    assert wire_params(simulate.wrap("probe\n", "h", "n", {"wire_tank": 2})) == {"wire_local": "1", "wire_tank": "2"}

    monkeypatch.setenv("CODAT_WIRE_TANK", "2")
    assert wire_params(simulate.wrap("probe\n", "h", "n", {"wire_tank": 2})) == {"wire_local": "1", "wire_tank": "4"}
    assert wire_params(simulate.wrap("probe\n", "h", "n", {})) == {"wire_local": "1", "wire_tank": "2"}

    monkeypatch.setenv("CODAT_WIRE_LOCAL", "3")
    monkeypatch.setenv("CODAT_WIRE_TANK", "1")
    deck = "probe\n.param wire_local=1\nC1 a 0 {0.15f*wire_local}\n"
    wrapped = simulate.wrap(deck, "h", "n", {}).splitlines()
    assert wrapped.count(".param wire_local=3") == 1 and ".param wire_local=1" not in wrapped
    assert wire_params(simulate.wrap("probe\n", "h", "n", {"wire_local": "{k}"}))["wire_local"] == "{(k)*3}"


@pytest.mark.parametrize("value", ["", "two", "0", "-1", "nan", "inf"])
def test_garbled_wire_scale_fails(monkeypatch, value):
    monkeypatch.setenv("CODAT_WIRE_TANK", value)
    with pytest.raises(simulate.SimulationError, match="CODAT_WIRE_TANK"):
        simulate.wrap("probe\n", "h", "n", {})


# SOLVER

def test_sparse_run_leaves_out_the_klu_option(corner, tmp_path, monkeypatch):
    corner.write_text("probe deck\nVtune vtune 0 0.3\n.option klu\n.control\nrun\n.endc\n.end\n")
    canned(monkeypatch, CLEAN)
    simulate.run_deck(corner, tmp_path / "klu")
    simulate.run_deck(corner, tmp_path / "sparse", sparse=True)
    assert ".option klu" in (tmp_path / "klu" / "probe.cir").read_text().splitlines()
    sparse = (tmp_path / "sparse" / "probe.cir").read_text().splitlines()
    assert ".option klu" not in sparse and "Vtune vtune 0 0.3" in sparse and sparse[-1] == ".end"


@pytest.mark.parametrize("options", ["", ".option klu\n.OPTIONS KLU\n"])
def test_sparse_run_needs_exactly_one_klu_option(corner, tmp_path, monkeypatch, options):
    corner.write_text(f"probe deck\n{options}.control\nrun\n.endc\n.end\n")
    canned(monkeypatch, CLEAN)
    with pytest.raises(simulate.SimulationError):
        simulate.run_deck(corner, tmp_path / "run", sparse=True)


# START OF THE TANK'S SUPPLY

START_LOG = """
Operating point
vbn = 4.228520e-01
vdd = 7.000000e-01
vtank = 6.216200e-01
xsupply.ref = 5.040000e-01
xbias.x1.n = 3.000000e-01
vdd#branch = -1.100000e-03
"""


def test_start_levels_read_the_regulator_and_bias_nodes_only():
    levels = simulate.start_levels(START_LOG)
    assert levels == {"vbn": 0.422852, "vtank": 0.62162, "xsupply.ref": 0.504, "xbias.x1.n": 0.3}


@pytest.mark.parametrize("missing", ["vtank", "vbn"])
def test_start_levels_without_an_output_net_fail(missing):
    log = "\n".join(line for line in START_LOG.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(simulate.SimulationError, match=missing):
        simulate.start_levels(log)


def test_supply_start_marker_becomes_ic_lines_under_its_prefix(monkeypatch):
    monkeypatch.setattr(simulate, "supply_levels", lambda run_dir, params=None: {"vtank": 0.6, "xsupply.ref": 0.5})
    deck = "title\nR1 a 0 1\n*@ supply_start xlane.\n.tran 1p 1n\n"
    text = simulate.with_supply_start(deck, "unused")
    assert ".ic v(xlane.vtank)=0.6\n.ic v(xlane.xsupply.ref)=0.5\n" in text
    assert "*@" not in text
    top = simulate.with_supply_start("title\n*@ supply_start\n", "unused")
    assert ".ic v(vtank)=0.6" in top and "xlane" not in top
    assert simulate.with_supply_start("title\nR1 a 0 1\n", "unused") == "title\nR1 a 0 1\n"


def test_supply_start_marker_does_not_take_the_next_line_as_its_prefix(monkeypatch):
    monkeypatch.setattr(simulate, "supply_levels", lambda run_dir, params=None: {"vtank": 0.6, "vbn": 0.4})
    text = simulate.with_supply_start("title\n*@ supply_start\n.control\nrun\n.endc\n", "unused")
    assert ".ic v(vbn)=0.4\n.ic v(vtank)=0.6\n.control\n" in text


def test_bare_start_marker_leaves_the_next_line_alone(monkeypatch):
    monkeypatch.setattr(simulate, "supply_levels", lambda run_dir, params=None: {"vtank": 0.6})
    text = simulate.with_supply_start("title\n*@ supply_start\n.control\nrun\n", "unused")
    assert text == "title\n.ic v(vtank)=0.6\n.control\nrun\n"


def test_start_levels_follow_the_start_params(tmp_path, monkeypatch):
    runs = []

    def start_run(deck, folder, params=None, **options):
        runs.append(dict(params))
        level = 0.6 + float(params.get("supply_offset", 0))
        return {}, f"vtank = {level}\nvbn = 0.42\n"

    monkeypatch.setattr(simulate, "corner_files", lambda: ("header", "cells"))
    monkeypatch.setattr(simulate, "run_deck", start_run)
    monkeypatch.setattr(simulate, "_supply_levels", {})
    low = simulate.supply_levels(tmp_path, {"supply_offset": -0.02})
    high = simulate.supply_levels(tmp_path, {"supply_offset": 0.02})
    again = simulate.supply_levels(tmp_path, {"supply_offset": 0.02})
    assert (low["vtank"], high["vtank"], again["vtank"]) == pytest.approx((0.58, 0.62, 0.62))
    assert runs == [{"supply_offset": -0.02}, {"supply_offset": 0.02}]


# SETTLED START LEVELS

def test_average_tail_takes_the_mean_over_the_last_span_only():
    time = np.linspace(0.0, 25e-9, 2501)
    # a level that steps from 0.61 V to 0.58 V at 20 ns, with a 16 GHz ripple of 10 mV on it
    level = np.where(time < 20e-9, 0.61, 0.58) + 0.01 * np.sin(2 * np.pi * 16e9 * time)
    averaged = simulate.average_tail({"time": time, "v(vtank)": level}, ["v(vtank)"], 2e-9)
    assert averaged["v(vtank)"] == pytest.approx(0.58, abs=5e-4)


def test_average_tail_of_a_run_shorter_than_its_span_or_without_a_column_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(simulate.SimulationError):
        simulate.average_tail({"time": time, "v(vtank)": np.ones(11)}, ["v(vtank)"], 2e-9)
    with pytest.raises(KeyError):
        simulate.average_tail({"time": np.linspace(0, 25e-9, 101), "v(vtank)": np.ones(101)}, ["v(vbn)"], 2e-9)


def test_a_deck_with_vtune_and_band_starts_from_settled_levels(tmp_path, monkeypatch):
    deck = "title\n*@ supply_start xlane.\n.end\n"
    monkeypatch.setattr(simulate, "settled_levels", lambda run_dir, tank, params=None: {"vtank": 0.585})
    monkeypatch.setattr(simulate, "supply_levels", lambda run_dir, params=None: {"vtank": 0.611})
    settled = simulate.with_supply_start(deck, tmp_path, None, tank_params={"vtune": "0.13", "band": 1})
    assert ".ic v(xlane.vtank)=0.585" in settled
    plain = simulate.with_supply_start(deck, tmp_path, None, tank_params={"vtune": "0.13"})
    assert ".ic v(xlane.vtank)=0.611" in plain


def test_wrap_sets_the_benchs_own_temperature_after_the_corner():
    wrapped = simulate.wrap("probe\n", "h", "n", {"temp": 0}).splitlines()
    assert wrapped[:4] == ["probe", ".include h", ".include n", ".temp 0"]
    assert not any(line.startswith(".param temp") for line in wrapped)
    assert ".temp" not in simulate.wrap("probe\n", "h", "n", {})
