from pathlib import Path

import numpy as np

UNIT_INTERVAL = 62.5e-12

# BENCH SOURCE
# Each aggressor pair launches 0.4 Vppd into the matched line with 15 ps linear edges, at a
# common mode of 0.35 V. The model and the lane bench take these three from here.
LEVEL_VPPD = 0.4
EDGE_S = 15e-12
COMMON_MODE_V = 0.35

# PRBS15 is x^15 + x^14 + 1 and PRBS23 is x^23 + x^18 + 1
TAPS = {15: (15, 14), 23: (23, 18)}
AGGRESSORS = {"a1": (15, 0x5A3C), "a2": (23, 0x2B6E01)}


def prbs(order, length, seed):
    """Bits of the Fibonacci PRBS of the given order, from a nonzero register seed."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} for an aggressor, use one of {sorted(TAPS)}")
    if int(length) != length or length < 1:
        raise ValueError("length must be a whole number of bits, at least 1")
    mask = (1 << order) - 1
    if int(seed) != seed or not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit register state")

    first, second = TAPS[order]
    register = int(seed)
    bits = np.empty(int(length), dtype=np.int8)
    for index in range(int(length)):
        feedback = ((register >> (first - 1)) ^ (register >> (second - 1))) & 1
        bits[index] = feedback
        register = ((register << 1) | feedback) & mask
    return bits


def differential_waveform(bits, start, unit_interval=UNIT_INTERVAL, edge_time=EDGE_S, amplitude=1.0):
    """Corner points (time, differential level) of an NRZ stream with linear edges.

    The pair rests at zero before start. Each ramp begins at its bit boundary and lasts edge_time."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not start >= 0:
        raise ValueError("start must be at least 0")
    if not 0 < edge_time < unit_interval:
        raise ValueError("edge_time must be positive and shorter than the unit interval")
    if not amplitude > 0:
        raise ValueError("amplitude must be positive")

    levels = np.where(bits == 1, amplitude, -amplitude)
    times, values = [0.0], [0.0]
    previous = 0.0
    for index, level in enumerate(levels):
        boundary = start + index * unit_interval
        if level != previous:
            if boundary > times[-1]:
                times.append(boundary)
                values.append(previous)
            times.append(boundary + edge_time)
            values.append(level)
            previous = level
    end = start + len(levels) * unit_interval
    if end > times[-1]:
        times.append(end)
        values.append(previous)
    return np.array(times), np.array(values)


def write_pwl(path, aggressor, length, start, seed=None, swing=LEVEL_VPPD, common_mode=COMMON_MODE_V,
              unit_interval=UNIT_INTERVAL, edge_time=EDGE_S, skip=0):
    """Writes time, p-leg and n-leg source voltages of one aggressor pair and returns its bits.

    The levels are open-circuit values for a 50 ohm source a leg, twice the swing launched into
    the matched line. The sequence starts skip bits after the seed, so that a second run can carry
    on where the first one stopped."""
    if aggressor not in AGGRESSORS:
        raise ValueError(f"unknown aggressor {aggressor!r}, use one of {sorted(AGGRESSORS)}")
    if not swing > 0:
        raise ValueError("swing must be positive")
    if int(skip) != skip or skip < 0:
        raise ValueError("skip must be a whole number of bits, at least 0")
    order, default_seed = AGGRESSORS[aggressor]
    bits = prbs(order, int(skip) + length, default_seed if seed is None else seed)[int(skip):]

    open_circuit = 2 * swing
    times, differential = differential_waveform(bits, start, unit_interval, edge_time, open_circuit / 2)
    positive = common_mode + differential / 2
    negative = common_mode - differential / 2

    lines = [f"{time:.6e} {p:.6e} {n:.6e}" for time, p, n in zip(times, positive, negative)]
    Path(path).write_text("\n".join(lines) + "\n")
    return bits


def filesource_card(name, path, node_p, node_n):
    """Instance and model lines that play a file from write_pwl on two nodes to ground."""
    return (f"A{name} [%v({node_p}) %v({node_n})] {name}_file\n"
            f'.model {name}_file filesource (file="{path}" amploffset=[0 0] amplscale=[1 1] '
            f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")


def write_aggressors(folder, length, start, **options):
    """Writes a1.pwl and a2.pwl into folder and returns their paths and bits by aggressor."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for aggressor in AGGRESSORS:
        path = folder / f"{aggressor}.pwl"
        written[aggressor] = (path, write_pwl(path, aggressor, length, start, **options))
    return written
