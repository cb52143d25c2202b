"""Runs one ngspice bench deck with the corner's header and the cell netlist."""

import os
import re
import subprocess
from pathlib import Path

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


def wrap(deck_text, header, netlist, params):
    lines = deck_text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    body = lines[1:]
    overrides = dict(wire_local=1, wire_tank=1)
    overrides.update(params)
    for name in list(overrides):
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        for index, line in enumerate(body):
            if pattern.match(line):
                body[index] = f".param {name}={overrides.pop(name)}"
                break
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join(head + body) + "\n"


def run_deck(deck, run_dir, params=None, expect=(), name=None, may_fail=()):
    """Runs the deck in run_dir and returns (figures, log text).

    Any ngspice error, failed measure or missing expected figure raises, except a failed
    measure named in may_fail, which is then left out of the figures."""
    header, netlist = corner_files()
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = name or deck.stem
    wrapped = run_dir / f"{stem}.cir"
    wrapped.write_text(wrap(deck.read_text(), header, netlist, params or {}))
    log_path = run_dir / f"{stem}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", wrapped.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")
    lowered = log_text.lower()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {wrapped}")
    for word in FATAL:
        if word in lowered:
            raise SimulationError(f"'{word}' in {log_path}")
    allowed = {name.lower() for name in may_fail}
    for line in log_text.splitlines():
        failed = re.match(r"^\s*error\b", line, re.IGNORECASE) or "failed!" in line or re.search(r"=\s*failed", line)
        if failed:
            words = set(re.findall(r"[\w.]+", line.lower()))
            if not (words & allowed):
                raise SimulationError(f"error in {log_path}: {line.strip()}")
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)} in {log_path}")
    return figures, log_text
