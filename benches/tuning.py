from typing import NamedTuple

import numpy as np

TOLERANCE = 0.005
PRECISION = 1e-4
STEPS = 5


class TuningError(ValueError):
    pass


class Tuning(NamedTuple):
    vtune: float            # V
    frequency_hz: float     # measured at vtune
    error: float            # frequency over target, less one


def check(frequency_hz, target_hz, tolerance=TOLERANCE, what="tank"):
    """Raises TuningError unless frequency_hz lies within tolerance (a fraction) of target_hz."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise TuningError(f"{what} frequency {frequency_hz} Hz is not a running clock")
    error = frequency_hz / target_hz - 1
    if abs(error) > tolerance:
        raise TuningError(f"{what} at {frequency_hz / 1e9:.4f} GHz is {100 * error:+.2f} % off "
                          f"{target_hz / 1e9:.4f} GHz, more than {100 * tolerance:g} %")
    return error


def tune(frequency_at, target_hz, vtune_range, steps=STEPS, precision=PRECISION, tolerance=TOLERANCE):
    """vtune inside vtune_range at which frequency_at(vtune), in Hz, meets target_hz.

    Both ends are measured first, then at most steps points inside the bracket, which holds on
    a curved tuning law of either slope. The search stops
    early once a point lies within precision of the target. The result is the measured point
    nearest the target, never an untried one, and it raises when that point lies more than
    tolerance off or the target lies outside the frequencies of the two ends."""
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} Hz must be a positive frequency")
    if int(steps) != steps or steps < 1:
        raise ValueError("steps must be a positive integer")
    low_v, high_v = (float(value) for value in vtune_range)
    if not low_v < high_v:
        raise ValueError(f"vtune range {low_v} to {high_v} V is empty")

    tried = []

    def error_at(vtune):
        frequency = float(frequency_at(vtune))
        if not (np.isfinite(frequency) and frequency > 0):
            raise TuningError(f"no tank frequency at vtune {vtune:.6f} V ({frequency})")
        tried.append(Tuning(vtune, frequency, frequency / target_hz - 1))
        return tried[-1].error

    # ENDS OF THE RANGE
    ends = [(low_v, error_at(low_v)), (high_v, error_at(high_v))]
    (below_v, below), (above_v, above) = sorted(ends, key=lambda point: point[1])
    if not below <= 0 <= above:
        raise TuningError(f"{target_hz / 1e9:.4f} GHz lies outside the tank's range "
                          f"{tried[0].frequency_hz / 1e9:.4f} GHz at {low_v:g} V to "
                          f"{tried[1].frequency_hz / 1e9:.4f} GHz at {high_v:g} V")

    # STEPS
    # Inverse quadratic interpolation through the three points nearest the target converges
    # fast on a smooth law. Where it leaves the bracket the Illinois step is taken instead.
    last_side = 0
    for _ in range(int(steps)):
        if min(abs(point.error) for point in tried) <= precision:
            break
        vtune = (below_v * above - above_v * below) / (above - below)
        nearest = sorted(tried, key=lambda point: abs(point.error))[:3]
        errors = [point.error for point in nearest]
        if len(set(errors)) == 3:
            guess = sum(point.vtune * np.prod([-other / (point.error - other) for other in errors
                                                if other != point.error]) for point in nearest)
            if min(below_v, above_v) < guess < max(below_v, above_v):
                vtune = guess
        # Rounded to the microvolt, so that the vtune returned is the one a deck was given.
        vtune = round(float(vtune), 6)
        error = error_at(vtune)
        if error < 0:
            below_v, below = vtune, error
            if last_side < 0:
                above /= 2
            last_side = -1
        else:
            above_v, above = vtune, error
            if last_side > 0:
                below /= 2
            last_side = 1

    best = min(tried, key=lambda point: abs(point.error))
    if abs(best.error) > tolerance:
        record = ", ".join(f"{point.vtune:.4f} V {point.frequency_hz / 1e9:.4f} GHz" for point in tried)
        raise TuningError(f"no vtune within {100 * tolerance:g} % of {target_hz / 1e9:.4f} GHz "
                          f"after {len(tried)} runs ({record})")
    return best
