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
