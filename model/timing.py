import argparse
import re
import shlex
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench_interpolator  # noqa: E402
import codes  # noqa: E402

CODES = codes.CODES
POSITIONS = 8
STREAMS = ("A", "B")
STEP = np.array([0, 0, 0, 0, 1, 1, 1, 1])
RISING_POSITION = 4
TANK_PERIOD_CODES = 32
HALF_TANK_PERIOD_CODES = 16
DIVIDER_TANK_PERIODS = 4
BITS_PER_DIVIDER_PERIOD = 4
JITTER_S = 0.5e-12
LARGEST_FALL_STEPS = 0.5
FULL_SCALE = 65535
CASE_LINES = len(STREAMS) * CODES * POSITIONS


# PHASE OF A CODE

class PhaseTable:
    """Phase of every interpolator code, unwrapped so that phase(c + 128) = phase(c) + T_div."""

    def __init__(self, phases_s, divider_period_s):
        phases = np.asarray(phases_s, dtype=float)
        if phases.shape != (CODES,):
            raise ValueError(f"need the phases of {CODES} codes, not {phases.shape}")
        if not np.all(np.isfinite(phases)):
            raise ValueError("phase table holds NaN or infinity")
        if not divider_period_s > 0:
            raise ValueError(f"divider period must be positive, not {divider_period_s!r}")

        period = float(divider_period_s)
        steps = (np.diff(phases) + period / 2) % period - period / 2
        phases = phases[0] + np.concatenate(([0.0], np.cumsum(steps)))
        extended = np.append(phases, phases[0] + period)

        # The transistor interpolator steps back by about 0.4 ps at each quadrant change at ss, so a
        # small fall is kept. A fall of half a mean step or more is a garbled table.
        fall = -np.diff(extended) / (period / CODES)
        if np.max(fall) >= LARGEST_FALL_STEPS:
            worst = int(np.argmax(fall))
            raise ValueError(f"phase falls by {fall[worst]:.2f} of a step from code {worst} to "
                             f"{(worst + 1) % CODES} after unwrapping")

        self.phases = phases
        self.extended = extended
        self.divider_period = period
        self.bit_time = period / BITS_PER_DIVIDER_PERIOD

    @classmethod
    def from_file(cls, table_path, tank_hz, table_divider_period_s=None):
        """Table written by the interpolator bench, for a lane whose tank runs at tank_hz.

        The table's phases were measured on its own tank, whose divider period is
        table_divider_period_s. They are scaled to the lane's divider period before unwrapping,
        because the two tanks are tuned apart and a mismatch of 0.2 % moves the wrap from code 127
        to code 0 by 1 ps, a quarter of a step. Without it the table is taken at the lane's period."""
        if not Path(table_path).is_file():
            raise FileNotFoundError(f"no interpolator table {table_path}")
        if not tank_hz > 0:
            raise ValueError(f"tank frequency must be positive, not {tank_hz!r}")
        period = DIVIDER_TANK_PERIODS / tank_hz
        if table_divider_period_s is None:
            table_divider_period_s = period
        if not 0.9 * period < table_divider_period_s < 1.1 * period:
            raise ValueError(f"the table's divider period {table_divider_period_s!r} s is not within 10 % of "
                             f"the lane's {period:.4g} s")
        table_codes, phases_ps, _ = bench_interpolator.read_table(table_path)
        if not np.array_equal(table_codes, np.arange(CODES)):
            raise ValueError(f"{table_path} does not list codes 0 to {CODES - 1} in order")
        return cls(phases_ps * 1e-12 * period / table_divider_period_s, period)

    def phase(self, code):
        """Phase of a code of any value, fractional codes interpolated between their neighbours."""
        code = np.asarray(code, dtype=float)
        turns = np.floor(code / CODES)
        within = code - turns * CODES
        return np.interp(within, np.arange(CODES + 1), self.extended) + turns * self.divider_period


# DATA TIMING AND VOTES

def data_timing(table, code, flip, offset_v=0.0, slope=None):
    """u(c) in bits, positive where the data is early at the sampler.

    flip is the code at which the captured edge sample flips, and c is taken in its copy
    (c + 128 k) nearest the flip. offset_v adds to the sampler's input and slope is the mux
    output's slope at its crossing (V/s)."""
    code = np.asarray(code, dtype=float)
    nearest = code + CODES * np.round((flip - code) / CODES)
    u = (table.phase(flip) - table.phase(nearest)) / table.bit_time
    if offset_v:
        if slope is None or not slope > 0:
            raise ValueError("a sampler offset needs the positive slope of the mux output")
        # Referred to the rising edge, where the loop locks. A falling edge moves the other way.
        u = u + offset_v / (slope * table.bit_time)
    return u


def read_probability(u, position, sigma):
    """P(sample reads 1) at data timing u and position m, with Gaussian timing noise sigma (bits).

    P = sum_j STEP[(m + j) mod 8] P(floor(u + n) = j)."""
    if not sigma > 0:
        raise ValueError(f"timing noise must be positive, not {sigma!r}")
    u = np.asarray(u, dtype=float)
    position = np.asarray(position)
    reach = int(np.ceil(10 * sigma)) + 1
    j = np.arange(int(np.floor(np.min(u))) - reach, int(np.floor(np.max(u))) + reach + 1)
    u = np.expand_dims(u, -1)
    p_floor = ndtr((j + 1 - u) / sigma) - ndtr((j - u) / sigma)
    step = STEP[(np.expand_dims(position, -1) + j) % POSITIONS]
    return np.sum(step * p_floor, axis=-1)


def vote_probabilities(table, flip, jitter_s=JITTER_S, offset_v=0.0, slope=None):
    """P(sample reads 1) for every code (rows) and position (columns) of one stream."""
    u = data_timing(table, np.arange(CODES), flip, offset_v, slope)
    sigma = jitter_s / table.bit_time
    return read_probability(u[:, None], np.arange(POSITIONS)[None, :], sigma)


# LOCK

def lock_code(table, flip, start_code, jitter_s=JITTER_S, offset_v=0.0, slope=None):
    """Fractional code, modulo 128, where P at the rising position falls through 0.5 nearest start_code."""
    sigma = jitter_s / table.bit_time

    def p_rising(code):
        u = data_timing(table, code, flip, offset_v, slope)
        return float(read_probability(u, RISING_POSITION, sigma)) - 0.5

    searched = np.arange(start_code - CODES // 2, start_code + CODES // 2 + 1)
    excess = np.array([p_rising(code) for code in searched])
    crossings = []
    for index in np.nonzero((excess[:-1] >= 0) & (excess[1:] < 0))[0]:
        low, high = float(searched[index]), float(searched[index + 1])
        for _ in range(60):
            middle = (low + high) / 2
            if p_rising(middle) >= 0:
                low = middle
            else:
                high = middle
        crossings.append((low + high) / 2)
    if not crossings:
        raise ValueError("P at the rising position never falls through 0.5")
    nearest = min(crossings, key=lambda code: abs(code - start_code))
    return nearest % CODES


def lock_error(lock, flip, period_codes=TANK_PERIOD_CODES):
    """Signed lock - flip in codes, folded into one tank period (-16 to 16 codes).

    Locks one 8 Gb/s bit apart are equally good, and a bit is one tank period, 32 codes."""
    difference = lock - flip
    return (difference + period_codes / 2) % period_codes - period_codes / 2


# CASE FILE

def case_values(probabilities_a, probabilities_b):
    """Case entries, index stream*1024 + code*8 + position, P x 65535 rounded."""
    probabilities = np.stack([probabilities_a, probabilities_b])
    if probabilities.shape != (len(STREAMS), CODES, POSITIONS):
        raise ValueError(f"need {CODES} x {POSITIONS} probabilities a stream")
    if not np.all((probabilities > -1e-9) & (probabilities < 1 + 1e-9)):
        raise ValueError("probability outside 0 to 1")
    return np.rint(np.clip(probabilities, 0, 1) * FULL_SCALE).astype(int).reshape(-1)


def write_case(path, table, flip_a, flip_b, run, command, jitter_s=JITTER_S):
    if "\n" in run or "\n" in command:
        raise ValueError("the run and the command must each fit on one line")
    values = case_values(vote_probabilities(table, flip_a, jitter_s), vote_probabilities(table, flip_b, jitter_s))
    lines = [
        f"// Generated by model/timing.py from {run}; do not edit, regenerate with {command}.",
        "// Vote probabilities of the captured edge samples: index = stream*1024 + code*8 + position,",
        "// stream 0 is A and 1 is B, value = P(sample reads 1) x 65535 rounded.",
        f"// flip_a = {flip_a:.3f}  flip_b = {flip_b:.3f}  (informative)",
    ]
    lines += [f"{value:04x}" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def read_case(path):
    """Entries of a case file as an array [stream, code, position] of integers, and its two flips."""
    lines = Path(path).read_text().splitlines()
    comments = [line for line in lines if line.startswith("//")]
    values = [line for line in lines if not line.startswith("//")]
    if not comments or not comments[0].startswith("// Generated by model/timing.py from "):
        raise ValueError(f"{path} does not begin with the generator's line")
    if lines[:len(comments)] != comments:
        raise ValueError(f"{path} has comment lines after its values")
    flips = re.search(r"flip_a = (\S+)\s+flip_b = (\S+)", "\n".join(comments))
    if not flips:
        raise ValueError(f"{path} names no flips")
    if len(values) != CASE_LINES:
        raise ValueError(f"{path} holds {len(values)} values, not {CASE_LINES}")
    bad = [line for line in values if not re.fullmatch(r"[0-9a-fA-F]{4}", line)]
    if bad:
        raise ValueError(f"{path} holds a value that is not four hex digits: {bad[0]!r}")
    entries = np.array([int(line, 16) for line in values])
    if np.any(entries > FULL_SCALE):
        raise ValueError(f"{path} holds a value above {FULL_SCALE}")
    return entries.reshape(len(STREAMS), CODES, POSITIONS), (float(flips.group(1)), float(flips.group(2)))


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description="Training case from an interpolator table and the chain's flips.")
    parser.add_argument("--table", required=True, help="interpolator_phase.csv of the interpolator bench")
    parser.add_argument("--tank-ghz", required=True, type=float, help="tank frequency of the chain deck")
    parser.add_argument("--flip-a", required=True, type=float, help="captured flip code of stream A")
    parser.add_argument("--flip-b", required=True, type=float, help="captured flip code of stream B")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_S * 1e12, help="rms tank jitter")
    parser.add_argument("--run", required=True, help="the run that gave the table and the flips")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "model/timing.py", "--table", args.table, "--tank-ghz", str(args.tank_ghz),
                          "--flip-a", str(args.flip_a), "--flip-b", str(args.flip_b),
                          "--jitter-ps", str(args.jitter_ps), "--run", args.run, "--out", args.out])
    table = PhaseTable.from_file(args.table, args.tank_ghz * 1e9)
    write_case(args.out, table, args.flip_a, args.flip_b, args.run, command, args.jitter_ps * 1e-12)

    # EXPECTED LOCKS FROM THE RESET CODE
    jitter = args.jitter_ps * 1e-12
    lock_a = lock_code(table, args.flip_a, codes.reset_code_a(), jitter)
    lock_b = lock_code(table, args.flip_b, round(lock_a) + HALF_TANK_PERIOD_CODES, jitter)
    for stream, flip, lock in (("A", args.flip_a, lock_a), ("B", args.flip_b, lock_b)):
        error = lock_error(lock, flip)
        print(f"stream {stream}: flip {flip:.3f}, expected lock {lock:.3f}, lock - flip {error:+.3f} codes")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
