"""Interpolator code mapping: quadrant bits and thermometer step lines, and their SPICE drivers."""

import math
import re
from pathlib import Path

STEPS = 32
QUADRANTS = 4
CODES = STEPS * QUADRANTS
STEP_LINES = STEPS - 1
DRIVER_OHMS = 1000
EDGE_S = 20e-12
# tanh time constant whose 10 to 90 % time, 2 atanh(0.8) tau, is that of a linear EDGE_S ramp (0.8 EDGE_S)
EDGE_TAU_S = 0.8 * EDGE_S / (2 * math.atanh(0.8))


def port_names():
    return ["quad1", "quad0"] + [f"s{j}" for j in range(STEP_LINES)]


def node_names(prefix):
    """Lane nets of one interpolator, e.g. prefix 'a' gives qa1, qa0, sa0 ... sa30."""
    nodes = {"quad1": f"q{prefix}1", "quad0": f"q{prefix}0"}
    nodes.update({f"s{j}": f"s{prefix}{j}" for j in range(STEP_LINES)})
    return nodes


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")


def code_levels(code, vdd):
    """DC level of every control port for one code."""
    check_code(code)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    quadrant, step = divmod(code, STEPS)
    levels = {"quad1": vdd * (quadrant >> 1), "quad0": vdd * (quadrant & 1)}
    levels.update({f"s{j}": vdd if j < step else 0.0 for j in range(STEP_LINES)})
    return levels


def code_from_levels(levels, vdd):
    """Code set by the control levels; a level between the rails or a broken thermometer raises."""
    missing = [name for name in port_names() if name not in levels]
    if missing:
        raise KeyError(f"no level for {', '.join(missing)}")

    def bit(name):
        level = levels[name]
        if level < 0.2 * vdd:
            return 0
        if level > 0.8 * vdd:
            return 1
        raise ValueError(f"{name} at {level} V is neither low nor high")

    quadrant = 2 * bit("quad1") + bit("quad0")
    thermometer = [bit(f"s{j}") for j in range(STEP_LINES)]
    step = sum(thermometer)
    if thermometer != [1] * step + [0] * (STEP_LINES - step):
        raise ValueError(f"step lines are not a thermometer code: {thermometer}")
    return quadrant * STEPS + step


def code_sources(prefix, code):
    """SPICE lines that hold one interpolator at a code, each line driven like a register output."""
    levels = code_levels(code, 1.0)
    lines = []
    for port, node in node_names(prefix).items():
        level = "{vdd}" if levels[port] else "0"
        lines.append(f"Vcode_{node} {node}_reg 0 {level}")
        lines.append(f"Rcode_{node} {node}_reg {node} {{{DRIVER_OHMS}*rscale}}")
    return lines


def schedule_sources(prefix, codes, start_times):
    """SPICE lines that step one interpolator through codes, code i from start_times[i] on.

    Each line is a register output behind the register's resistance, whose edges are tanh steps
    with the 10 to 90 % time of a linear EDGE_S ramp, centred EDGE_S / 2 after the start time. A
    smooth source sets no breakpoints: at a PWL corner ngspice restarts on a small first-order
    step, and a code step's breakpoint that fell while a capture flop switched stopped the chain
    deck on KLU with a time step too small (design note on the chain deck solver)."""
    if len(codes) != len(start_times) or not codes:
        raise ValueError("need one start time for each code")
    for code in codes:
        check_code(code)
    if any(later - earlier <= EDGE_S for earlier, later in zip(start_times, start_times[1:])):
        raise ValueError("start times must rise by more than one edge")

    lines = []
    for port, node in node_names(prefix).items():
        high = [int(code_levels(code, 1.0)[port] > 0) for code in codes]
        terms = [str(high[0])]
        for index in range(1, len(codes)):
            if high[index] != high[index - 1]:
                centre = start_times[index] + EDGE_S / 2
                terms.append(f"{high[index] - high[index - 1]:+d}*0.5*(1+tanh((time-{centre:.5e})/{EDGE_TAU_S:.4e}))")
        lines.append(f"Bcode_{node} {node}_reg 0 V={{vdd}}*({''.join(terms)})")
        lines.append(f"Rcode_{node} {node}_reg {node} {{{DRIVER_OHMS}*rscale}}")
    return lines


def reset_code_a(path=None):
    """Stream A's reset code, read from the logic top's RESET_CODE_A, the one parameter that sets it."""
    path = Path(path) if path else Path(__file__).resolve().parent.parent / "rtl" / "lane_logic.sv"
    match = re.search(r"localparam\s+logic\s*\[6:0\]\s*RESET_CODE_A\s*=\s*7'd(\d+)\s*;", path.read_text())
    if not match:
        raise ValueError(f"no RESET_CODE_A in {path}")
    code = int(match.group(1))
    check_code(code)
    return code
