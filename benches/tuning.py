from typing import NamedTuple

import numpy as np

TOLERANCE = 0.005
PRECISION = 1e-4
STEPS = 5

# BANDS
# The tank's band field, as a deck parameter: the switched capacitance on each tank node in
# steps of 65 fF, so band 0 runs fastest.
BANDS = (0, 1, 2, 3)


class TuningError(ValueError):
    pass


class Tuning(NamedTuple):
    vtune: float            # V
    frequency_hz: float     # measured at vtune
    error: float            # frequency over target, less one
    points: tuple = ()      # every (vtune, frequency) known to the search, in order
    band: int = 0           # band in which vtune was found


def check(frequency_hz, target_hz, tolerance=TOLERANCE, what="tank"):
    """Raises TuningError unless frequency_hz lies within tolerance (a fraction) of target_hz."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise TuningError(f"{what} frequency {frequency_hz} Hz is not a running clock")
    error = frequency_hz / target_hz - 1
    if abs(error) > tolerance:
        raise TuningError(f"{what} at {frequency_hz / 1e9:.4f} GHz is {100 * error:+.2f} % off "
                          f"{target_hz / 1e9:.4f} GHz, more than {100 * tolerance:g} %")
    return error


def _measure(frequency_at, vtune, target_hz):
    frequency = float(frequency_at(vtune))
    if not (np.isfinite(frequency) and frequency > 0):
        raise TuningError(f"no tank frequency at vtune {vtune:.6f} V ({frequency})")
    return Tuning(vtune, frequency, frequency / target_hz - 1)


def _best(tried, target_hz, tolerance, points):
    best = min(tried, key=lambda point: abs(point.error))
    if abs(best.error) > tolerance:
        record = ", ".join(f"{point.vtune:.4f} V {point.frequency_hz / 1e9:.4f} GHz" for point in tried)
        raise TuningError(f"no vtune within {100 * tolerance:g} % of {target_hz / 1e9:.4f} GHz "
                          f"after {len(tried)} runs ({record})")
    return best._replace(points=tuple(points))


def tune(frequency_at, target_hz, vtune_range, steps=STEPS, precision=PRECISION, tolerance=TOLERANCE, known=(),
         ends_together=None):
    """vtune inside vtune_range at which frequency_at(vtune), in Hz, meets target_hz.

    Both ends are measured first, then at most steps points inside the bracket, which holds on
    a curved tuning law of either slope. known holds (vtune, frequency) points measured before,
    which are not run again and narrow the first bracket. The search stops early once a point
    lies within precision of the target. The result is the measured point nearest the target,
    never an untried one, and it raises when that point lies more than tolerance off or the
    target lies outside the frequencies of the two ends."""
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} Hz must be a positive frequency")
    if int(steps) != steps or steps < 1:
        raise ValueError("steps must be a positive integer")
    low_v, high_v = (float(value) for value in vtune_range)
    if not low_v < high_v:
        raise ValueError(f"vtune range {low_v} to {high_v} V is empty")

    tried = [Tuning(float(vtune), float(frequency), float(frequency) / target_hz - 1)
             for vtune, frequency in known]

    def point_at(vtune):
        for point in tried:
            if point.vtune == vtune:
                return point
        tried.append(_measure(frequency_at, vtune, target_hz))
        return tried[-1]

    # ENDS OF THE RANGE
    if ends_together is not None:
        unknown = [vtune for vtune in (low_v, high_v) if all(point.vtune != vtune for point in tried)]
        measured = ends_together([lambda vtune=vtune: _measure(frequency_at, vtune, target_hz) for vtune in unknown])
        tried.extend(measured)
    low_end, high_end = point_at(low_v).error, point_at(high_v).error
    if not min(low_end, high_end) <= 0 <= max(low_end, high_end):
        frequencies = [point.frequency_hz for point in tried if point.vtune in (low_v, high_v)]
        raise TuningError(f"{target_hz / 1e9:.4f} GHz lies outside the tank's range "
                          f"{min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz "
                          f"over vtune {low_v:g} to {high_v:g} V")
    inside = [point for point in tried if low_v <= point.vtune <= high_v]
    lower = [point for point in inside if point.error < 0]
    upper = [point for point in inside if point.error >= 0]
    if not lower:
        return _best(upper, target_hz, tolerance, [(point.vtune, point.frequency_hz) for point in tried])
    below_v, below = max(((point.vtune, point.error) for point in lower), key=lambda pair: pair[1])
    above_v, above = min(((point.vtune, point.error) for point in upper), key=lambda pair: pair[1])

    # STEPS
    # Inverse quadratic interpolation through the three points nearest the target converges
    # fast on a smooth law. Where it leaves the bracket the Illinois step is taken instead.
    last_side = 0
    for _ in range(int(steps)):
        if min(abs(point.error) for point in inside) <= precision:
            break
        vtune = (below_v * above - above_v * below) / (above - below)
        nearest = sorted(inside, key=lambda point: abs(point.error))[:3]
        errors = [point.error for point in nearest]
        if len(set(errors)) == 3:
            guess = sum(point.vtune * np.prod([-other / (point.error - other) for other in errors
                                                if other != point.error]) for point in nearest)
            if min(below_v, above_v) < guess < max(below_v, above_v):
                vtune = guess
        # Rounded to the microvolt, so that the vtune returned is the one a deck was given.
        vtune = round(float(vtune), 6)
        point = point_at(vtune)
        error = point.error
        inside.append(point)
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

    return _best(inside, target_hz, tolerance, [(point.vtune, point.frequency_hz) for point in tried])


def follow(frequency_at, target_hz, cheap_at, vtune_range, steps=2, precision=1e-3, tolerance=TOLERANCE,
           cheap_steps=STEPS, cheap_known=()):
    """vtune at which a costly bench's tank meets target_hz, tuned through a cheaper run of the same tank.

    cheap_at(vtune) is the frequency of a short run with fewer loads, whose law the bench's tank
    follows up to an offset. Each step tunes the cheap run onto the target less the offset last
    measured on the bench, reusing every cheap point (cheap_known holds those measured before),
    and runs the bench there once. It raises as tune does, on the bench's own frequencies."""
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} Hz must be a positive frequency")
    tried = []
    cheap_points = tuple(cheap_known)
    offset = 0.0
    for _ in range(int(steps)):
        rough = tune(cheap_at, target_hz - offset, vtune_range, steps=cheap_steps, known=cheap_points)
        cheap_points = rough.points
        tried.append(_measure(frequency_at, rough.vtune, target_hz))
        if abs(tried[-1].error) <= precision:
            break
        offset = tried[-1].frequency_hz - rough.frequency_hz
    return _best(tried, target_hz, tolerance, [(point.vtune, point.frequency_hz) for point in tried])


# BAND CHOICE

def band_margin(lowest_hz, highest_hz, target_hz):
    """Smaller distance from target_hz to an end of a band's range, as a fraction of target_hz;
    negative when the target lies outside the range."""
    if not (np.isfinite(lowest_hz) and np.isfinite(highest_hz) and 0 < lowest_hz < highest_hz):
        raise ValueError(f"tuning range {lowest_hz} to {highest_hz} Hz is not a range")
    return min(target_hz - lowest_hz, highest_hz - target_hz) / target_hz


def widest_band(ranges, target_hz):
    """(band, margin) of the band in ranges, {band: (frequency at one end of vtune, at the other)},
    that holds target_hz farthest from its ends (band_margin), the lower band on a tie. The margin
    is negative when no band holds the target."""
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} Hz must be a positive frequency")
    if not ranges:
        raise TuningError("no band was run")
    margins = {}
    for band, ends in sorted(ranges.items()):
        if not all(np.isfinite(end) and end > 0 for end in ends):
            raise TuningError(f"band {band} frequencies {ends} Hz are not a running clock")
        margins[band] = band_margin(min(ends), max(ends), target_hz)
    band = max(margins, key=lambda band: (margins[band], -band))
    return band, margins[band]


def choose_band(ranges, target_hz):
    """Band by the power-up rule, the widest_band of ranges. Raises when no band holds target_hz."""
    band, margin = widest_band(ranges, target_hz)
    if margin < 0:
        record = ", ".join(f"band {band} {min(ends) / 1e9:.4f} to {max(ends) / 1e9:.4f} GHz"
                           for band, ends in sorted(ranges.items()))
        raise TuningError(f"no band holds {target_hz / 1e9:.4f} GHz ({record})")
    return band


def band_ends(frequency_at, target_hz, vtune_range, ends_together=None, bands=BANDS):
    """{band: (Tuning at the low end of vtune, at the high end)} for every band, side by side with ends_together."""
    ends = [float(value) for value in vtune_range]
    calls = [lambda band=band, vtune=vtune: _measure(lambda v: frequency_at(band, v), vtune, target_hz)
             for band in bands for vtune in ends]
    points = list(ends_together(calls)) if ends_together is not None else [call() for call in calls]
    return {band: (points[2 * index], points[2 * index + 1]) for index, band in enumerate(bands)}


def _chosen_band(frequency_at, target_hz, vtune_range, ends_together):
    """The band that choose_band picks from every band's ends, and the two (vtune, frequency) ends of that band."""
    ends = band_ends(frequency_at, target_hz, vtune_range, ends_together)
    band = choose_band({band: (low.frequency_hz, high.frequency_hz) for band, (low, high) in ends.items()}, target_hz)
    return band, [(point.vtune, point.frequency_hz) for point in ends[band]]


def tune_banded(frequency_at, target_hz, vtune_range, ends_together=None, **options):
    """Band and vtune at which frequency_at(band, vtune), in Hz, meets target_hz.

    Every band runs at both ends of vtune (side by side with ends_together), choose_band picks
    the band, and vtune is then tuned inside it as tune does, from those two ends. The Tuning
    returned carries its band."""
    band, known = _chosen_band(frequency_at, target_hz, vtune_range, ends_together)
    try:
        tuned = tune(lambda vtune: frequency_at(band, vtune), target_hz, vtune_range, known=known, **options)
    except TuningError as error:
        raise TuningError(f"band {band}: {error}") from None
    return tuned._replace(band=band)


def follow_banded(frequency_at, target_hz, cheap_at, vtune_range, cheap_steps=STEPS, ends_together=None, **options):
    """Band and vtune at which a costly bench's tank meets target_hz, as follow does, the band
    chosen on the cheap run by the rule of tune_banded. Both functions take (band, vtune)."""
    band, known = _chosen_band(cheap_at, target_hz, vtune_range, ends_together)
    try:
        tuned = follow(lambda vtune: frequency_at(band, vtune), target_hz, lambda vtune: cheap_at(band, vtune),
                       vtune_range, cheap_steps=cheap_steps, cheap_known=known, **options)
    except TuningError as error:
        raise TuningError(f"band {band}: {error}") from None
    return tuned._replace(band=band)
