import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def both(slow=SLOW, fast=FAST):
    return {"slow": flow.parse_timing_report(slow, "slow"), "fast": flow.parse_timing_report(fast, "fast")}


def with_slacks(text, setup, hold):
    text = re.sub(r"worst slack max \S+", f"worst slack max {setup:.2f}", text)
    return re.sub(r"worst slack min \S+", f"worst slack min {hold:.2f}", text)


def with_arrival(text, section, stream, value):
    """The report with one stream's arrival changed in its max or min section."""
    head, tail = text.split(f"stream arrival {section}\n")
    if section == "max":
        tail, rest = tail.split("stream arrival min\n")
        rest = "stream arrival min\n" + rest
    else:
        rest = ""
    tail = re.sub(rf"(streams\[{stream}\] \(output\)\s+\S+\s+)\S+", rf"\g<1>{value:.2f}", tail)
    return f"{head}stream arrival {section}\n{tail}{rest}"


# KNOWN ANSWERS

def test_timing_report_parses():
    slow = flow.parse_timing_report(SLOW, "slow")
    assert slow["setup"] == -2617.26
    assert slow["hold"] == 41.37
    assert slow["arrival"]["max"] == {3: 294.03, 4: 293.41, 5: 289.25, 2: 289.03,
                                      1: 288.20, 7: 288.12, 6: 287.51, 0: 286.44}
    assert slow["arrival"]["min"][6] == 262.75


def test_figures_over_both_corners():
    assert flow.summarise(both(), 0) == {
        "setup_slack_ps": -2617.26,
        "hold_slack_ps": 10.84,
        "route_violations": 0,
        "stream_clock_to_q_slow_ps": 294.03,
        "stream_clock_to_q_fast_ps": 136.85,
    }


def test_route_log_takes_the_last_iteration():
    assert flow.parse_route_log(ROUTE) == 0
    last = ROUTE.replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.parse_route_log(last) == 7


# WORST OF TWO CORNERS

@pytest.mark.parametrize("slow_slack, fast_slack", [(12.5, 30.25), (30.25, 12.5), (-4.0, 7.0), (7.0, -4.0)])
def test_worst_slack_is_the_lower_corner(slow_slack, fast_slack):
    corners = both(with_slacks(SLOW, slow_slack, fast_slack), with_slacks(FAST, fast_slack, slow_slack))
    figures = flow.summarise(corners, 0)
    assert figures["setup_slack_ps"] == min(slow_slack, fast_slack)
    assert figures["hold_slack_ps"] == min(slow_slack, fast_slack)


@pytest.mark.parametrize("stream", [0, 3, 7])
def test_slow_stream_figure_is_the_latest(stream):
    slow = with_arrival(SLOW, "max", stream, 400.0)
    assert flow.summarise(both(slow=slow), 0)["stream_clock_to_q_slow_ps"] == 400.0
    assert flow.summarise(both(slow=with_arrival(SLOW, "min", stream, 500.0)), 0)[
        "stream_clock_to_q_slow_ps"] == 294.03


@pytest.mark.parametrize("stream", [0, 3, 7])
def test_fast_stream_figure_is_the_earliest(stream):
    fast = with_arrival(FAST, "min", stream, 100.0)
    assert flow.summarise(both(fast=fast), 0)["stream_clock_to_q_fast_ps"] == 100.0
    assert flow.summarise(both(fast=with_arrival(FAST, "max", stream, 50.0)), 0)[
        "stream_clock_to_q_fast_ps"] == 136.85


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("corner slow", "corner fast"),
    SLOW.replace("worst slack max -2617.26\n", ""),
    SLOW.replace("worst slack min 41.37\n", ""),
    SLOW.replace("worst slack max -2617.26", "worst slack max INF"),
    SLOW.replace("worst slack min 41.37", "worst slack min 4l.37"),
    SLOW.replace("worst slack min 41.37\n", "worst slack min 41.37\nworst slack min 50.00\n"),
    SLOW.replace("streams[3] (output)", "streams[3] (outpt)"),
    SLOW.replace("294.03  205.97", "294.O3  205.97"),
    "\n".join(line for line in SLOW.splitlines() if not line.startswith("streams[5]")),
    SLOW.split("stream arrival min")[0],
    SLOW.replace("stream arrival max\n", ""),
])
def test_garbled_timing_report_raises(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing_report(text, "slow")


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("detailed_route", "global_route"),
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "\n".join(line for line in ROUTE.splitlines() if "Number of violations" not in line),
    ROUTE.replace("Number of violations = 0.", "Number of violations = none."),
])
def test_garbled_route_log_raises(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_raises(corner):
    corners = both()
    del corners[corner]
    with pytest.raises(flow.FlowError, match=corner):
        flow.summarise(corners, 0)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "timing_slow.rpt")


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_make(tmp_path, ["finish"], "flow.log")


# FALLING-EDGE STREAMS

def with_falling_streams(text, edge=250.0, streams=(0, 1, 4, 5)):
    """The report with some streams moved to falling-edge sections, their arrivals moved by the edge."""
    out = []
    moved = []
    for line in text.splitlines():
        found = re.match(r"streams\[(\d+)\] \(output\)\s+(\S+)\s+(\S+)\s+(\S+) (.*)", line)
        if found and int(found.group(1)) in streams:
            required, actual, slack = (float(found.group(n)) for n in (2, 3, 4))
            moved.append(f"streams[{found.group(1)}] (output) {required + edge:.2f} {actual + edge:.2f} "
                         f"{slack:.2f} {found.group(5)}")
            continue
        if line == "stream arrival min":
            out += [f"stream arrival max from the falling edge at {edge:.2f}", *moved]
            moved = []
        out.append(line)
    out += [f"stream arrival min from the falling edge at {edge:.2f}", *moved]
    return "\n".join(out) + "\n"


def test_falling_edge_arrivals_are_taken_from_their_edge():
    moved = flow.parse_timing_report(with_falling_streams(SLOW), "slow")
    plain = flow.parse_timing_report(SLOW, "slow")
    for section in ("max", "min"):
        assert moved["arrival"][section] == pytest.approx(plain["arrival"][section])
    assert moved["arrival"]["max"][4] == pytest.approx(293.41)


def test_falling_edge_report_gives_the_same_figures():
    corners = both(with_falling_streams(SLOW), with_falling_streams(FAST))
    assert flow.summarise(corners, 0) == pytest.approx(flow.summarise(both(), 0))


@pytest.mark.parametrize("edit", [
    ("stream arrival max from the falling edge at 250.00", "stream arrival max from the falling edge at 25O.00"),
    ("stream arrival max from the falling edge at 250.00", "stream arrival max from the rising edge at 250.00"),
    ("stream arrival min from the falling edge at 250.00", "stream arrival min from the falling edge"),
])
def test_garbled_falling_edge_section_raises(edit):
    text = with_falling_streams(SLOW)
    assert edit[0] in text
    with pytest.raises(flow.FlowError):
        flow.parse_timing_report(text.replace(*edit), "slow")


def test_stream_in_both_edge_sections_raises():
    text = with_falling_streams(SLOW, streams=(0, 1, 4, 5))
    text = text.replace("stream arrival min\n", "stream arrival min\nstreams[4] (output) 0.00 270.00 270.00 (MET)\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_timing_report(text, "slow")


# STREAM DELAY FILE

FIGURES = {"setup_slack_ps": 3.5, "hold_slack_ps": 11.0, "route_violations": 0,
           "stream_clock_to_q_slow_ps": 176.25, "stream_clock_to_q_fast_ps": 84.5}


def test_delay_file_known_answer(tmp_path):
    path = tmp_path / "stream_delay.txt"
    flow.write_delays(path, FIGURES)
    assert path.read_text() == (
        "# Generated by flow/run.py --write-delays from the routed logic; the lane's cosimulation reads it.\n"
        "stream_clock_to_q_slow_ps = 176.25\n"
        "stream_clock_to_q_fast_ps = 84.5\n")
    assert flow.read_delays(path) == {"stream_clock_to_q_slow_ps": 176.25, "stream_clock_to_q_fast_ps": 84.5}
    assert flow.delay_drift(FIGURES, path) == 0.0
    drifted = {**FIGURES, "stream_clock_to_q_slow_ps": 180.0, "stream_clock_to_q_fast_ps": 78.25}
    assert flow.delay_drift(drifted, path) == pytest.approx(6.25)


def test_missing_delay_file_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="no stream delay file"):
        flow.delay_drift(FIGURES, tmp_path / "stream_delay.txt")


@pytest.mark.parametrize("edit", [
    ("= 176.25", "= 176.2S"),
    ("stream_clock_to_q_slow_ps = 176.25", "stream_clock_to_q_slow_ps 176.25"),
    ("stream_clock_to_q_slow_ps", "stream_clock_to_q_typical_ps"),
    ("stream_clock_to_q_fast_ps = 84.5\n", ""),
    ("stream_clock_to_q_fast_ps = 84.5\n", "stream_clock_to_q_fast_ps = 84.5\nstream_clock_to_q_fast_ps = 84.5\n"),
])
def test_garbled_delay_file_raises(tmp_path, edit):
    path = tmp_path / "stream_delay.txt"
    flow.write_delays(path, FIGURES)
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(*edit))
    with pytest.raises(flow.FlowError):
        flow.read_delays(path)


def test_routed_falling_edge_reports_parse():
    slow = flow.parse_timing_report((CASES / "flow_timing_falling_slow.rpt").read_text(), "slow")
    fast = flow.parse_timing_report((CASES / "flow_timing_falling_fast.rpt").read_text(), "fast")
    assert slow["setup"] == -4.19 and fast["hold"] == 14.54
    assert slow["arrival"]["max"][4] == pytest.approx(287.78)
    assert slow["arrival"]["max"][7] == pytest.approx(271.32)
    assert fast["arrival"]["min"][0] == pytest.approx(139.09)
    assert flow.summarise({"slow": slow, "fast": fast}, 0) == pytest.approx({
        "setup_slack_ps": -4.19,
        "hold_slack_ps": 14.54,
        "route_violations": 0,
        "stream_clock_to_q_slow_ps": 287.78,
        "stream_clock_to_q_fast_ps": 129.72,
    })


def test_committed_delay_file_reads():
    delays = flow.read_delays(flow.DELAY_FILE)
    assert set(delays) == set(flow.DELAY_NAMES)
    assert 0 < delays["stream_clock_to_q_fast_ps"] < delays["stream_clock_to_q_slow_ps"]


# CLOCK UNCERTAINTY OF THE CONSTRAINTS

UNCERTAINTY_NETLIST = """
module lane_logic (
  input clock, input reset_n, input register_write, input [3:0] register_address,
  input [15:0] register_write_data, output [15:0] register_read_data, input edge_a, input edge_b,
  input [15:0] loopback, output [6:0] code_a, output [6:0] code_b, output [1:0] quad_a,
  output [30:0] steps_a, output [1:0] quad_b, output [30:0] steps_b, output [3:0] tap, output [7:0] streams);
  wire launch_n, middle, clock_n, late_n, same_n;
  DFFHQNx1_ASAP7_75t_R launch (.CLK(clock), .D(edge_a), .QN(launch_n));
  INVx1_ASAP7_75t_R through (.A(launch_n), .Y(middle));
  DFFHQNx1_ASAP7_75t_R same (.CLK(clock), .D(middle), .QN(same_n));
  INVx1_ASAP7_75t_R invert (.A(clock), .Y(clock_n));
  DFFHQNx1_ASAP7_75t_R late (.CLK(clock_n), .D(middle), .QN(late_n));
  assign streams[0] = late_n;
  assign streams[2] = same_n;
endmodule
"""

UNCERTAINTY_SCRIPT = """
foreach library [concat [glob {kit}/asap7sc7p5t_SEQ_RVT_{liberty}_nldm_*.lib*] \\
                        [glob {kit}/asap7sc7p5t_INVBUF_RVT_{liberty}_nldm_*.lib*]] {{
  read_liberty $library
}}
read_verilog {netlist}
link_design lane_logic
read_sdc {sdc}
report_checks -path_delay max -to same/D -format full
report_checks -path_delay max -to late/D -format full
report_checks -path_delay max -to [get_ports {{streams[0]}}] -format full
"""

UNCERTAINTY_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+(inter-clock uncertainty|clock uncertainty)$", re.MULTILINE)


def constraint_uncertainties(tmp_path, corner):
    """Setup uncertainty of a rising-to-rising path, a rising-to-falling path and a stream to clock_270,
    as OpenSTA applies the constraints of one corner to a scratch design with the logic's ports."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed")
    kit = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    if not kit.is_dir():
        pytest.fail(f"no kit Liberty folder {kit}")
    netlist = tmp_path / "lane_logic.v"
    netlist.write_text(UNCERTAINTY_NETLIST)
    script = tmp_path / "uncertainty.tcl"
    script.write_text(UNCERTAINTY_SCRIPT.format(kit=kit, liberty={"slow": "SS", "fast": "FF"}[corner],
                                                netlist=netlist, sdc=ROOT / "flow" / "constraint.sdc"))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            env={**os.environ, "TIMING_CORNER": corner}, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = [abs(float(value)) for value, _ in UNCERTAINTY_LINE.findall(result.stdout)]
    assert len(found) == 3, result.stdout
    return found


@pytest.mark.parametrize("corner, expected", [
    ("slow", [4.97, 4.97 + 5.36, 4.97 + 5.36 + 0.42]),
    ("fast", [4.97, 4.97 + 7.48, 4.97 + 7.48 + 0.46]),
])
def test_constraints_carry_the_clock_uncertainty(tmp_path, corner, expected):
    assert constraint_uncertainties(tmp_path, corner) == pytest.approx(expected, abs=0.006)
