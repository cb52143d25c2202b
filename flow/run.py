import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
STREAMS = 8
RESULTS = Path("results/asap7/lane_logic/base")
REPORTS = Path("reports/asap7/lane_logic/base")
LOGS = Path("logs/asap7/lane_logic/base")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

NUMBER = r"-?\d+(?:\.\d+)?"
WORST_SLACK = re.compile(rf"worst slack (max|min) ({NUMBER})")
STREAM_END = re.compile(rf"streams\[(\d+)\] \(output\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")

# Only the routing layers M2 to M6 (GDS layers 20 to 60) are drawn, because the cells' own layers
# fill the whole core and hide the wires.
IMAGE_SCRIPT = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.clear_layers()
for layer, color in ((20, 0x3060c0), (30, 0xd04040), (40, 0x30a030), (50, 0xc08000), (60, 0x8040c0)):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/0"
    node.fill_color = node.frame_color = color
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 480, 480)
"""


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def parse_timing_report(text, corner):
    """Worst slacks with derate, and stream arrivals without, from one corner's timing report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"timing report of the {corner} corner does not start with 'corner {corner}'")

    slack = {}
    arrival = {"max": {}, "min": {}}
    section = None
    for line in lines[1:]:
        found = WORST_SLACK.fullmatch(line)
        if found:
            if found.group(1) in slack:
                raise FlowError(f"{corner}: worst slack {found.group(1)} given twice")
            slack[found.group(1)] = float(found.group(2))
            continue
        if line in ("stream arrival max", "stream arrival min"):
            section = line.split()[-1]
            continue
        if line.startswith("worst slack"):
            raise FlowError(f"{corner}: unparsed slack line {line!r}")
        found = STREAM_END.fullmatch(line)
        if found:
            if section is None:
                raise FlowError(f"{corner}: stream line outside a stream section: {line!r}")
            stream = int(found.group(1))
            if stream in arrival[section]:
                raise FlowError(f"{corner}: streams[{stream}] given twice in the {section} section")
            arrival[section][stream] = float(found.group(3))
        elif line.startswith("streams["):
            raise FlowError(f"{corner}: unparsed stream line {line!r}")

    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in slack:
            raise FlowError(f"{corner}: no {name} slack (worst slack {kind})")
    for section, found in arrival.items():
        missing = sorted(set(range(STREAMS)) - set(found))
        if missing:
            raise FlowError(f"{corner}: no {section} arrival for streams {missing}")
    return {"setup": slack["max"], "hold": slack["min"], "arrival": arrival}


def parse_route_log(text):
    """Violations after the detailed router's last iteration."""
    if "detailed_route" not in text or "Complete detail routing" not in text:
        raise FlowError("route log holds no finished detailed_route run")
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            found = ROUTE_VIOLATIONS.fullmatch(line.strip())
            if not found:
                raise FlowError(f"unparsed route line {line.strip()!r}")
            counts.append(int(found.group(1)))
    if not counts:
        raise FlowError("route log gives no violation count")
    return counts[-1]


def summarise(corners, violations):
    """Figures over both corners; a missing corner raises."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    return {
        "setup_slack_ps": min(corners[corner]["setup"] for corner in CORNERS),
        "hold_slack_ps": min(corners[corner]["hold"] for corner in CORNERS),
        "route_violations": violations,
        "stream_clock_to_q_slow_ps": max(corners["slow"]["arrival"]["max"].values()),
        "stream_clock_to_q_fast_ps": min(corners["fast"]["arrival"]["min"].values()),
    }


# FLOW

def require_tool(name):
    if shutil.which(name) is None:
        raise FlowError(f"{name} is not installed")


def run_make(work, targets, log_name, environment=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    command = ["nice", "-n", "10", "make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={os.path.relpath(CONFIG, work)}", *targets]
    with open(work / log_name, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), see {work / log_name}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def write_image(work, image):
    """A small PNG of the routed GDS, drawn by KLayout's own Python module."""
    python = os.environ.get("PYTHON_EXE") or "python3"
    gds = work / RESULTS / "6_final.gds"
    read_report(gds)
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([python, "-c", IMAGE_SCRIPT, str(gds), str(image)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise FlowError(f"layout image failed:\n{result.stderr}")


def run_flow(work, image):
    for tool in ("make", "nice", "yosys", "openroad"):
        require_tool(tool)
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    run_make(work, ["finish"], "flow.log")
    violations = parse_route_log(read_report(work / LOGS / "5_2_route.log"))

    corners = {}
    for corner in CORNERS:
        run_make(work, ["run", f"RUN_SCRIPT={os.path.relpath(TIMING_SCRIPT, work)}",
                        f"RUN_LOG_NAME_STEM=timing_{corner}"], f"timing_{corner}.log",
                 {"TIMING_CORNER": corner})
        corners[corner] = parse_timing_report(read_report(work / REPORTS / f"timing_{corner}.rpt"), corner)

    if image:
        write_image(work, image)
    return summarise(corners, violations)


def main(argv):
    parser = argparse.ArgumentParser(description="Logic through the stock ORFS flow, then slack at slow and fast.")
    parser.add_argument("--out", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--image", type=Path, default=None, help="also write a PNG of the routed layout here")
    arguments = parser.parse_args(argv)

    work = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        figures = run_flow(work.resolve(), arguments.image.resolve() if arguments.image else None)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
