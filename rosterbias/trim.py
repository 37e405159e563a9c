import math
import numbers
from collections.abc import Sequence
from dataclasses import dataclass

from rosterbias import trim_design


class ReadingError(ValueError):
    pass


class TrimRangeError(ValueError):
    pass


class TrimConvergenceError(ValueError):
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


def check_reading(reading, name="IOUT0 at code 16", unit="A"):
    if reading is None:
        raise ReadingError(f"no reading of {name}")
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
        raise ReadingError(f"reading {reading!r} of {name} is not a number; parse a bench line first")
    if not math.isfinite(reading) or reading <= 0:
        raise ReadingError(f"reading {reading!r} {unit} of {name} is not positive and finite")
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


def nearest_code(code, lowest, highest, what):
    # refuse beyond half a step past the ends
    if code < lowest - 0.5:
        raise TrimRangeError(f"{what} needs code {code:.2f}, more than half a step below code {lowest}")
    if code > highest + 0.5:
        raise TrimRangeError(f"{what} needs code {code:.2f}, more than half a step above code {highest}")

    # Python's round() sends a tie to the even code; floor(code + 0.5) rounds half up.
    nearest = math.floor(code + 0.5)

    # clamp
    return min(max(nearest, lowest), highest)


def pick_code(reading_at_mid, parameters=DESIGN):
    code = exact_code(reading_at_mid, parameters)
    return nearest_code(code, parameters.lowest_code, parameters.highest_code, f"reading {reading_at_mid!r} A")


def parse_line(text, name, unit):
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

    return check_reading(reading, name, unit)


def parse_reading(text, name="iout0_code16"):
    return parse_line(text, name, "A")


def parse_sense(text, name="vrsense_code16_tc4"):
    return parse_line(text, name, "V")


# TEMPERATURE-COEFFICIENT TRIM
# Slopes are R's, in ppm/K. A higher TC code gives R a more negative slope.

@dataclass(frozen=True)
class TcParameters:
    step: float                # fall of the slope for each TC code up, at sheet ratio 1
    step_per_sheet: float      # change of that step per unit of sheet ratio
    centre: float              # slope at which gm holds over temperature
    sense_ohms: float          # V(RSENSE) / IOUT0 at 27 C, value code 16, TC code 4, tt
    value_slope: float = 0.0   # change of the slope for each value code up from 16
    mid_code: int = 4
    lowest_code: int = 0
    highest_code: int = 7


def tc_parameters(step, step_per_sheet, centre, sense_ohms, value_slope=0.0):
    values = dict(step=step, step_per_sheet=step_per_sheet, centre=centre,
                  sense_ohms=sense_ohms, value_slope=value_slope)
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step!r}")
    if not sense_ohms > 0:
        raise ValueError(f"sense_ohms must be positive, got {sense_ohms!r}")

    return TcParameters(**{name: float(value) for name, value in values.items()})


DESIGN_TC = tc_parameters(step=trim_design.TC_STEP_PPMK, step_per_sheet=trim_design.TC_STEP_SHEET_PPMK,
                          centre=trim_design.CENTRE_PPMK, sense_ohms=trim_design.SENSE_OHMS,
                          value_slope=trim_design.VALUE_SLOPE_PPMK)


@dataclass(frozen=True)
class TrimCodes:
    value_code: int
    tc_code: int
    slope: float | None        # measured between the insertions, ppm/K
    notes: tuple = ()


def check_temperature(temperature, name):
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise ReadingError(f"{name} temperature {temperature!r} is not a finite number")
    return float(temperature)


def check_tc_readings(readings, tc_parameters):
    count = tc_parameters.highest_code - tc_parameters.lowest_code + 1
    if readings is None:
        raise ReadingError("no readings of IOUT0 over the TC codes")
    if isinstance(readings, (str, bytes)) or not isinstance(readings, Sequence):
        raise ReadingError(f"readings {readings!r} are not a sequence, one for each TC code")
    if len(readings) != count:
        raise ReadingError(f"{len(readings)} readings of IOUT0, one for each of the {count} TC codes expected")
    return [check_reading(reading, f"IOUT0 at code 16 and TC code {tc_code}")
            for tc_code, reading in zip(range(tc_parameters.lowest_code, tc_parameters.highest_code + 1), readings)]


def measured_slope(room_ratio, hot_ratio, room_temperature, hot_temperature):
    return 1e6 * (hot_ratio / room_ratio - 1) / (hot_temperature - room_temperature)


def tc_step(sheet_ratio, tc_parameters=DESIGN_TC):
    return tc_parameters.step + tc_parameters.step_per_sheet * (sheet_ratio - 1)


def predicted_slope(slope, step, value_code, tc_code, tc_parameters=DESIGN_TC, parameters=DESIGN):
    return (slope + (value_code - parameters.mid_code) * tc_parameters.value_slope
            - (tc_code - tc_parameters.mid_code) * step)


def exact_tc_code(slope, step, value_code, tc_parameters=DESIGN_TC, parameters=DESIGN):
    value_code = check_code(value_code, parameters)

    # predicted slope at the mid TC code
    at_mid = predicted_slope(slope, step, value_code, tc_parameters.mid_code, tc_parameters, parameters)
    return tc_parameters.mid_code + (at_mid - tc_parameters.centre) / step


def pick_tc_code(slope, step, value_code, tc_parameters=DESIGN_TC, parameters=DESIGN):
    code = exact_tc_code(slope, step, value_code, tc_parameters, parameters)
    return nearest_code(code, tc_parameters.lowest_code, tc_parameters.highest_code,
                        f"slope {slope:.1f} ppm/K (TC code)")


def pick_codes(room_currents, room_sense, hot_current=None, hot_sense=None, room_temperature=27.0,
               hot_temperature=125.0, parameters=DESIGN, tc_parameters=DESIGN_TC, rounds=8):
    # ROOM INSERTION
    room_currents = check_tc_readings(room_currents, tc_parameters)
    room_sense = check_reading(room_sense, "V(RSENSE) at the room insertion", "V")
    room_temperature = check_temperature(room_temperature, "room")

    def room_current(tc_code):
        return room_currents[tc_code - tc_parameters.lowest_code]

    room_ratio = room_sense / room_current(tc_parameters.mid_code)

    # WITHOUT A HOT INSERTION
    if hot_current is None and hot_sense is None:
        note = f"no hot reading: TC code {tc_parameters.mid_code}, the mid code, untrimmed for temperature"
        return TrimCodes(value_code=pick_code(room_current(tc_parameters.mid_code), parameters),
                         tc_code=tc_parameters.mid_code, slope=None, notes=(note,))

    # HOT INSERTION
    hot_current = check_reading(hot_current, "IOUT0 at the hot insertion")
    hot_sense = check_reading(hot_sense, "V(RSENSE) at the hot insertion", "V")
    hot_temperature = check_temperature(hot_temperature, "hot")
    if not hot_temperature > room_temperature:
        raise ReadingError(f"hot temperature {hot_temperature} C is not above room temperature {room_temperature} C")
    hot_ratio = hot_sense / hot_current

    # slope of R alone, and the step at this part's sheet
    slope = measured_slope(room_ratio, hot_ratio, room_temperature, hot_temperature)
    sheet_ratio = room_ratio / tc_parameters.sense_ohms
    step = tc_step(sheet_ratio, tc_parameters)
    if not step > 0:
        raise TrimRangeError(f"sheet ratio {sheet_ratio:.3f} leaves a TC step of {step:.1f} ppm/K")

    # ROUNDS
    # Each TC code has its own room reading, so the value code follows the TC code, and the
    # value code moves the slope a little in turn.
    value_code, tc_code = parameters.mid_code, None
    visited = []
    for _ in range(rounds):
        next_tc_code = pick_tc_code(slope, step, value_code, tc_parameters, parameters)
        next_value_code = pick_code(room_current(next_tc_code), parameters)
        if (next_value_code, next_tc_code) == (value_code, tc_code):
            return TrimCodes(value_code=value_code, tc_code=tc_code, slope=slope)
        value_code, tc_code = next_value_code, next_tc_code
        visited.append((value_code, tc_code))

    raise TrimConvergenceError(
        f"value and TC codes still moving after {rounds} rounds: "
        + ", ".join(f"{value}/{tc}" for value, tc in visited)
    )
