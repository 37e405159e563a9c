import math
import numbers


class MeasurementError(ValueError):
    pass


def finite_value(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{what} {value!r} is not finite")
    return float(value)


def finite_values(values, what):
    # A string is a sequence of characters, not of numbers.
    if values is None or isinstance(values, str):
        raise MeasurementError(f"{what}s {values!r} are not a sequence of numbers")
    try:
        values = list(values)
    except TypeError:
        raise MeasurementError(f"{what}s {values!r} are not a sequence of numbers") from None

    if not values:
        raise MeasurementError(f"no {what}s")
    return [finite_value(value, what) for value in values]


def worst_error_pct(currents, target):
    currents = finite_values(currents, "current")
    target = finite_value(target, "target")
    if target <= 0:
        raise MeasurementError(f"target {target!r} is not a positive current")

    return max(abs(current - target) / target * 100.0 for current in currents)


def drift_pct(values, reference):
    values = finite_values(values, "value")
    reference = finite_value(reference, "reference")
    if reference == 0:
        raise MeasurementError("reference is zero")

    return max(abs(value - reference) / abs(reference) * 100.0 for value in values)


def paired_values(xs, ys, x_what, y_what):
    xs, ys = finite_values(xs, x_what), finite_values(ys, y_what)
    if len(xs) != len(ys):
        raise MeasurementError(f"{len(xs)} {x_what}s against {len(ys)} {y_what}s")
    return xs, ys


# SUPPLY REJECTION
def rejection_pct_per_v(frequencies, magnitudes, current, frequency):
    """|dI/dVDD| at one frequency of the sweep, in percent of the running current per volt."""
    frequencies, magnitudes = paired_values(frequencies, magnitudes, "frequency", "magnitude")
    current = finite_value(current, "current")
    frequency = finite_value(frequency, "frequency")
    if current <= 0:
        raise MeasurementError(f"current {current!r} is not a positive current")

    for point, magnitude in zip(frequencies, magnitudes):
        if abs(point - frequency) <= 1e-6 * frequency:
            return abs(magnitude) / current * 100.0
    raise MeasurementError(f"{frequency:g} Hz is not a point of the sweep")


# SUPPLY STEP
def _mean(times, values, start, stop):
    # time-weighted, as the solver's steps are not even
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start:g} to {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def step_response(times, currents, edges, hold, band_pct=0.1, average=2e-6):
    """Peak deviation from the current before the first edge, in percent of it, and the longest
    time from an edge's start until the current stays within band_pct of the value that it settles
    to by the end of its hold. A current still outside the band at the end reads as the hold."""
    times, currents = paired_values(times, currents, "time", "current")
    edges = finite_values(edges, "edge")
    hold = finite_value(hold, "hold")
    if any(t1 <= t0 for t0, t1 in zip(times, times[1:])):
        raise MeasurementError("times do not rise")
    if edges[0] - average < times[0] or edges[-1] + hold > times[-1]:
        raise MeasurementError("the run does not cover the reference and every hold")

    reference = _mean(times, currents, edges[0] - average, edges[0])
    if reference <= 0:
        raise MeasurementError(f"current {reference!r} before the step is not positive")
    peak = max(abs(i - reference) for t, i in zip(times, currents) if t >= edges[0]) / reference * 100.0

    settle = 0.0
    for edge in edges:
        final = _mean(times, currents, edge + hold - average, edge + hold)
        band = band_pct / 100.0 * abs(final)
        window = [(t, i) for t, i in zip(times, currents) if edge <= t <= edge + hold]
        outside = [k for k, (_, i) in enumerate(window) if abs(i - final) > band]
        if not outside:
            continue
        last = outside[-1]
        if last == len(window) - 1:
            settle = max(settle, hold)
            continue

        # the crossing into the band, between the last point outside and the next
        (t0, i0), (t1, i1) = window[last], window[last + 1]
        e0, e1 = abs(i0 - final) - band, abs(i1 - final) - band
        settle = max(settle, t0 + (t1 - t0) * e0 / (e0 - e1) - edge)
    return peak, settle
