"""Runs one ngspice bench deck with the corner's header and the cell netlist."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s|at\s*=)")
FATAL = (
    "timestep too small",
    "simulation(s) aborted",
    "fatal error",
    "error on line",
    "could not find",
    "unknown subckt",
    "no such file",
    "cannot open",
)


class SimulationError(RuntimeError):
    pass


class TimestepTooSmall(SimulationError):
    pass


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cell netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist


def corner_param(name):
    """A .param value of the corner header in SIGNOFF_HEADER."""
    header, _ = corner_files()
    pattern = rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([-+\d.eE]+)\s*$"
    match = re.search(pattern, Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no {name} in {header}")
    return float(match.group(1))


def corner_process():
    """Process of the corner header in SIGNOFF_HEADER (tt, ss or ff), from the kit's model file that it includes."""
    header, _ = corner_files()
    found = set(re.findall(r"^\s*\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", Path(header).read_text(),
                           re.MULTILINE | re.IGNORECASE))
    if len(found) != 1:
        raise ValueError(f"{header} includes no single process model file of the kit")
    return found.pop().lower()


# WIRE STUDY SCALE

WIRE_SCALES = {"wire_tank": "CODAT_WIRE_TANK", "wire_local": "CODAT_WIRE_LOCAL"}


def wire_scale(name):
    """Study factor on a wire parameter, from its environment variable (1 when it is unset)."""
    variable = WIRE_SCALES[name]
    text = os.environ.get(variable)
    if text is None:
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise SimulationError(f"{variable}={text!r} is not a number") from None
    if not scale > 0 or scale == float("inf"):
        raise SimulationError(f"{variable}={text!r} must be a positive number")
    return scale


def scaled(value, scale):
    if scale == 1:
        return value
    try:
        return f"{float(value) * scale:g}"
    except (TypeError, ValueError):
        return f"{{({str(value).strip('{}')})*{scale:g}}}"


def wrap(deck_text, header, netlist, params):
    lines = deck_text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    body = lines[1:]
    overrides = dict(wire_local=1, wire_tank=1)
    overrides.update(params)
    # A bench that sets its own temperature passes temp, which follows the corner's .temp.
    temp = overrides.pop("temp", None)

    # The study factor multiplies the bench's own value, so a row run at doubled tank wires stays doubled.
    for name in WIRE_SCALES:
        overrides[name] = scaled(overrides[name], wire_scale(name))
    for name in list(overrides):
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        for index, line in enumerate(body):
            if pattern.match(line):
                body[index] = f".param {name}={overrides.pop(name)}"
                break
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if temp is not None:
        head.append(f".temp {float(temp):g}")
    head += [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join(head + body) + "\n"


def netlist_part(deck):
    """Lines of a bench deck before its control block."""
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    lines = deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return lines[:index]
    raise ValueError(f"{deck} has no control block")


def subckt_text(name):
    """Text of one subcircuit of the cell netlist in SIGNOFF_NETLIST, from .subckt to .ends."""
    _, netlist = corner_files()
    lines = Path(netlist).read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise SimulationError(f"{netlist} defines subcircuit {name} {len(starts)} times")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise SimulationError(f"subcircuit {name} in {netlist} has no .ends of its own")


# SOLVER

KLU_OPTION = re.compile(r"^\s*\.options?\s+klu\s*$", re.IGNORECASE)


def on_sparse(deck_text):
    """The deck without its .option klu line, so that ngspice solves it with Sparse 1.3."""
    lines = deck_text.splitlines()
    found = [index for index, line in enumerate(lines) if KLU_OPTION.match(line)]
    if len(found) != 1:
        raise SimulationError(f"a deck run on Sparse 1.3 must set .option klu once, not {len(found)} times")
    del lines[found[0]]
    return "\n".join(lines) + "\n"


# LOG CHECKS

FAILED_MEASURE = (
    re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!", re.IGNORECASE),
    re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed\b", re.IGNORECASE),
)


def check_log(log_text, source, expect=(), may_fail=(), repeated=()):
    """Figures of an ngspice log, after every check that the run ended cleanly.

    A failed measure raises unless its own name is in may_fail. A name printed more than once
    raises unless it is in repeated (a measure inside a loop), and such a name is left out of
    the figures, so that no later value can stand for an earlier one."""
    lowered = log_text.lower()
    for word in FATAL:
        if word in lowered:
            raise SimulationError(f"'{word}' in {source}")

    allowed = {name.lower() for name in may_fail}
    for line in log_text.splitlines():
        failed = None
        for pattern in FAILED_MEASURE:
            match = pattern.match(line)
            if match:
                failed = match.group(1).lower()
                break
        if failed is not None:
            if failed not in allowed:
                raise SimulationError(f"measure {failed} failed in {source}: {line.strip()}")
        elif re.match(r"^\s*error\b", line, re.IGNORECASE) or "failed!" in line:
            raise SimulationError(f"error in {source}: {line.strip()}")

    printed = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    loops = {name.lower() for name in repeated}
    twice = sorted(name for name, values in printed.items() if len(values) > 1 and name not in loops)
    if twice:
        raise SimulationError(f"{', '.join(twice)} printed more than once in {source}")
    figures = {name: values[0] for name, values in printed.items() if len(values) == 1}

    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)} in {source}")
    return figures


# START OF THE TANK'S SUPPLY
# The tank's regulator holds a large decoupling capacitor that a deck started with uic would take
# far longer than its run to charge. A deck marks the place with a line '*@ supply_start PREFIX',
# where PREFIX is the path of the instance that holds Xsupply and Xbias ('' at the top). The
# marker is replaced by .ic lines for every node of the regulator and the bias reference at their
# operating point at the corner, from an op run of the two blocks alone (benches/supply_start.cir).

SUPPLY_START_DECK = "benches/supply_start.cir"
# Blanks only, never a line end, so that the line after a bare marker is not read as its prefix.
SUPPLY_START = re.compile(r"^\*@[ \t]*supply_start(?:[ \t]+(\S+))?[ \t]*$", re.MULTILINE)
START_NODE = re.compile(r"^\s*(vtank|vbn|x(?:supply|bias)\.[\w.]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                        re.IGNORECASE)
_supply_levels = {}
_supply_lock = threading.Lock()


def start_levels(log_text, source="the supply start run"):
    """Node voltages of the regulator and the bias reference printed by the start deck's op.

    Raises when the output net vtank or the bias net vbn is missing."""
    levels = {}
    for line in log_text.splitlines():
        match = START_NODE.match(line)
        if match:
            levels[match.group(1).lower()] = float(match.group(2))
    missing = [net for net in ("vtank", "vbn") if net not in levels]
    if missing:
        raise SimulationError(f"no level of {', '.join(missing)} in {source}")
    return levels


def supply_levels(run_dir, params=None):
    """Start levels at the corner of SIGNOFF_HEADER and the start deck's params (supply_offset,
    tank_load, the load resistance), run once a process, corner and set of params."""
    params = dict(params or {})
    key = (corner_files(), tuple(sorted((name, str(value)) for name, value in params.items())))
    # Runs side by side share the cache, and the start run's folder is fixed, so one fills it.
    with _supply_lock:
        if key in _supply_levels:
            return _supply_levels[key]
        folder = Path(run_dir) / ("supply_start" if not params else "supply_start_" + "_".join(
            f"{name}{value}" for name, value in key[1]))
        _, log_text = run_deck(SUPPLY_START_DECK, folder, params=params, expect=(), name="supply_start")
        _supply_levels[key] = start_levels(log_text, folder / "supply_start.log")
        return _supply_levels[key]


# The op holds the regulator at a resistor near the tank's mean current, but the tank's current
# depends on its band, vtune and corner, and the regulator's 200 pF takes several nanoseconds to
# follow. A deck whose params set the tank's vtune and band therefore starts from the levels that a
# short run of the tank on its regulator settles to (benches/tank_settle.cir), the average over its
# last SETTLE_AVERAGE_S.
TANK_SETTLE_DECK = "benches/tank_settle.cir"
SETTLE_LEVELS = re.compile(r"^\*@[ \t]*settle_levels[ \t]*$", re.MULTILINE)
SETTLE_WRITE = re.compile(r"^\*@[ \t]*settle_write[ \t]*$", re.MULTILINE)
SETTLE_FILE = "tank_settle.txt"
SETTLE_AVERAGE_S = 2e-9
_settled_levels = {}
_settle_locks = {}


def average_tail(table, names, span_s):
    """Mean of each named column over the last span_s of table (a dict of arrays with 'time')."""
    time = np.asarray(table["time"], dtype=float)
    tail = time >= time[-1] - span_s
    if np.count_nonzero(tail) < 2 or time[-1] - time[0] <= span_s:
        raise SimulationError(f"the settling run is not longer than the {span_s:g} s averaged")
    return {name: float(np.mean(np.asarray(table[name], dtype=float)[tail])) for name in names}


def settled_levels(run_dir, tank_params, params=None):
    """Start levels after the tank at tank_params (vtune, band) has run on its regulator, which
    starts from supply_levels(run_dir, params); run once a process, corner and set of params."""
    params = dict(params or {})
    levels = supply_levels(run_dir, params)
    merged = {**params, **{name: tank_params[name] for name in ("vtune", "band")}}
    key = (corner_files(), tuple(sorted((name, str(value)) for name, value in merged.items())))
    # One settling run a key, while runs of other keys go on beside it
    with _supply_lock:
        key_lock = _settle_locks.setdefault(key, threading.Lock())
    with key_lock:
        if key not in _settled_levels:
            _settled_levels[key] = _settle(run_dir, key, levels, merged)
        return _settled_levels[key]


def _settle(run_dir, key, levels, merged):
    folder = Path(run_dir) / ("tank_settle_" + "_".join(f"{name}{value}" for name, value in key[1])
                              ).replace("{", "").replace("}", "").replace("*", "x")
    folder.mkdir(parents=True, exist_ok=True)
    nodes = sorted(levels)
    text = (ROOT / TANK_SETTLE_DECK).read_text()
    text = SETTLE_LEVELS.sub("\n".join(f".ic v({node})={levels[node]:.6g}" for node in nodes), text)
    text = SETTLE_WRITE.sub(f"wrdata {SETTLE_FILE} " + " ".join(f"v({node})" for node in nodes), text)
    deck = folder / "tank_settle_source.cir"
    deck.write_text(text)
    run_deck(deck, folder, params=merged, name="tank_settle")
    table = measure.read_vectors(folder / SETTLE_FILE, ["time"] + [f"v({node})" for node in nodes], minimum_rows=100)
    averaged = average_tail(table, [f"v({node})" for node in nodes], SETTLE_AVERAGE_S)
    return {node: averaged[f"v({node})"] for node in nodes}


def with_supply_start(deck_text, run_dir, params=None, tank_params=None):
    """The deck with each start marker replaced by its .ic lines; a deck without one is unchanged.
    With tank_params holding vtune and band, the levels are those the tank settles to."""
    if not SUPPLY_START.search(deck_text):
        return deck_text
    if tank_params and "vtune" in tank_params and "band" in tank_params:
        levels = settled_levels(run_dir, tank_params, params)
    else:
        levels = supply_levels(run_dir, params)

    def lines(match):
        prefix = match.group(1) or ""
        return "\n".join(f".ic v({prefix}{node})={value:.6g}" for node, value in sorted(levels.items()))

    return SUPPLY_START.sub(lines, deck_text)


def run_deck(deck, run_dir, params=None, expect=(), name=None, may_fail=(), repeated=(), sparse=False,
             start_params=None):
    """Runs the deck in run_dir and returns (figures, log text), after the checks of check_log.

    With sparse, the deck's .option klu line is left out. start_params go to the supply start
    run behind the deck's start marker. A run that stops with a time step too small raises
    TimestepTooSmall, whatever the exit code."""
    header, netlist = corner_files()
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = name or deck.stem
    wrapped = run_dir / f"{stem}.cir"
    text = on_sparse(deck.read_text()) if sparse else deck.read_text()
    # The regulator's start levels must come from the deck's own temperature.
    if params and "temp" in params:
        start_params = dict(start_params or {})
        if str(start_params.setdefault("temp", params["temp"])) != str(params["temp"]):
            raise SimulationError(f"start levels at {start_params['temp']} C for a deck run at {params['temp']} C")
    text = with_supply_start(text, run_dir, start_params, tank_params=params)
    wrapped.write_text(wrap(text, header, netlist, params or {}))
    log_path = run_dir / f"{stem}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", wrapped.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})
    log_text = log_path.read_text(errors="replace")
    if "timestep too small" in log_text.lower():
        raise TimestepTooSmall(f"'timestep too small' in {log_path}")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {wrapped}")
    figures = check_log(log_text, log_path, expect, may_fail, repeated)
    return figures, log_text


# RUNS SIDE BY SIDE

def workers():
    """ngspice runs that one bench may have going at once, from CODAT_WORKERS (3 when it is unset)."""
    text = os.environ.get("CODAT_WORKERS", "3")
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"CODAT_WORKERS={text!r} is not a whole number") from None
    if count < 1:
        raise SimulationError(f"CODAT_WORKERS={text!r} must be at least 1")
    return count


def side_by_side(calls, count=None):
    """Results of the calls (functions of no argument), in order, with up to count of them running at once.

    Each call must write its decks and waveforms in a folder of its own, because a deck's wrdata
    file names are fixed. Every call ends before the first error is raised."""
    calls = list(calls)
    count = workers() if count is None else count
    if count == 1 or len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=min(count, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        wait(futures)
    return [future.result() for future in futures]
