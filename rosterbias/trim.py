import math
import numbers
from dataclasses import dataclass

from rosterbias import trim_design


class ReadingError(ValueError):
    pass


class TrimRangeError(ValueError):
    pass


@dataclass(frozen=True)
class TrimParameters:
    alpha: float
    lsb_fraction: float
    excess_fraction: float = 0.0     # R added below the mid code, over R(16)
    mid_code: int = 16
    lowest_code: int = 0
    highest_code: int = 31
    target: float = 10e-6

    @property
    def base_fraction(self):
        # R_base / R(16)
        return 1.0 - (self.highest_code - self.mid_code) * self.lsb_fraction


def trim_parameters(alpha, lsb_fraction, excess_fraction=0.0):
    if not alpha > 0:
        raise ValueError(f"alpha must be positive, got {alpha!r}")
    if not lsb_fraction > 0:
        raise ValueError(f"lsb_fraction must be positive, got {lsb_fraction!r}")
    if not 0 <= excess_fraction < lsb_fraction:
        raise ValueError(f"excess_fraction must lie in [0, lsb_fraction), got {excess_fraction!r}")

    parameters = TrimParameters(alpha=float(alpha), lsb_fraction=float(lsb_fraction),
                                excess_fraction=float(excess_fraction))
    if not parameters.base_fraction > 0:
        raise ValueError(f"lsb_fraction {lsb_fraction!r} leaves no base resistance at code 31")
    return parameters


# DESIGN VALUES
# From the model fit at tt, written by tools/trim_design.py.
DESIGN = trim_parameters(alpha=trim_design.ALPHA, lsb_fraction=trim_design.LSB_FRACTION,
                         excess_fraction=trim_design.EXCESS_FRACTION)


def check_reading(reading):
    if reading is None:
        raise ReadingError("no reading of IOUT0 at code 16")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise ReadingError(f"reading {reading!r} is not a number; use parse_reading for a bench line")
    if not math.isfinite(reading) or reading <= 0:
        raise ReadingError(f"reading {reading!r} A is not a positive finite current")
    return float(reading)


def check_code(code, parameters):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code {code!r} is not an integer")
    if not parameters.lowest_code <= code <= parameters.highest_code:
        raise ValueError(
            f"trim code {code} is outside {parameters.lowest_code}..{parameters.highest_code}"
        )
    return int(code)


def resistance_ratio(code, parameters=DESIGN):
    code = check_code(code, parameters)

    # R(code) / R(16)
    ratio = parameters.base_fraction + (parameters.highest_code - code) * parameters.lsb_fraction
    if code < parameters.mid_code:
        ratio += parameters.excess_fraction
    return ratio


def predicted_current(reading_at_mid, code, parameters=DESIGN):
    reading_at_mid = check_reading(reading_at_mid)

    return reading_at_mid * resistance_ratio(code, parameters) ** (-parameters.alpha)


def exact_code(reading_at_mid, parameters=DESIGN):
    reading_at_mid = check_reading(reading_at_mid)

    # resistance that brings the output to target
    needed_ratio = (reading_at_mid / parameters.target) ** (1.0 / parameters.alpha)

    # code of that resistance, on the upper codes' line
    code = parameters.highest_code - (needed_ratio - parameters.base_fraction) / parameters.lsb_fraction
    if code >= parameters.mid_code:
        return code

    # below the mid code the line sits higher by the excess, and the gap between
    # codes 15 and 16 is bridged linearly
    lower = code + parameters.excess_fraction / parameters.lsb_fraction
    if lower <= parameters.mid_code - 1:
        return lower
    return parameters.mid_code - (parameters.mid_code - code) / (1 + parameters.excess_fraction / parameters.lsb_fraction)


def pick_code(reading_at_mid, parameters=DESIGN):
    code = exact_code(reading_at_mid, parameters)

    # refuse beyond half a step past the ends
    if code < parameters.lowest_code - 0.5:
        raise TrimRangeError(
            f"reading {reading_at_mid!r} A needs code {code:.2f}, "
            f"more than half a step below code {parameters.lowest_code}"
        )
    if code > parameters.highest_code + 0.5:
        raise TrimRangeError(
            f"reading {reading_at_mid!r} A needs code {code:.2f}, "
            f"more than half a step above code {parameters.highest_code}"
        )

    # Python's round() sends a tie to the even code; floor(code + 0.5) rounds half up.
    nearest = math.floor(code + 0.5)

    # clamp
    return min(max(nearest, parameters.lowest_code), parameters.highest_code)


def parse_reading(text, name="iout0_code16"):
    if not isinstance(text, str):
        raise ReadingError(f"bench line {text!r} is not text")

    # name = number
    left, equals, right = text.partition("=")
    if not equals:
        raise ReadingError(f"bench line {text!r} has no '='")
    if left.strip() != name:
        raise ReadingError(f"bench line {text!r} is not a reading of {name}")

    try:
        reading = float(right)
    except ValueError:
        raise ReadingError(f"bench line {text!r} has no number after '='") from None

    return check_reading(reading)
