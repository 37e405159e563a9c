import math
from dataclasses import replace
from pathlib import Path

import pytest

from rosterbias import trim
from rosterbias.trim import (
    DESIGN,
    DESIGN_TC,
    ReadingError,
    TrimCodes,
    TrimConvergenceError,
    TrimRangeError,
    exact_code,
    exact_tc_code,
    measured_slope,
    parse_reading,
    parse_sense,
    pick_code,
    pick_codes,
    pick_tc_code,
    predicted_current,
    predicted_slope,
    resistance_ratio,
    tc_parameters,
    tc_step,
    trim_parameters,
)

TARGET = 10e-6
HAND = trim_parameters(alpha=1.40, lsb_fraction=0.015)

# Hand values use alpha = 1.4 and lsb_fraction = 0.015, so R_base / R(16) = 1 - 15 * 0.015 = 0.775,
# ratio = (reading / target) ** (1 / 1.4) and code = 31 - (ratio - 0.775) / 0.015.
KNOWN_CODES = [
    # ratio 1 gives 31 - 0.225 / 0.015 = 16.00
    (1.000, 16.00, 16),
    # ratio 0.82585 gives 31 - 0.05085 / 0.015 = 27.61
    (0.765, 27.61, 28),
    # ratio 1.23382 gives 31 - 0.45882 / 0.015 = 0.41
    (1.342, 0.41, 0),
    # ratio 1.20611 gives 31 - 0.43111 / 0.015 = 2.26
    (1.300, 2.26, 2),
    # ratio 0.80648 gives 31 - 0.03148 / 0.015 = 28.90
    (0.740, 28.90, 29),
    # ratio 0.92750 gives 31 - 0.15250 / 0.015 = 20.83
    (0.900, 20.83, 21),
    # ratio 1.07045 gives 31 - 0.29545 / 0.015 = 11.30
    (1.100, 11.30, 11),
]


def half_step(reading, code):
    here = predicted_current(reading, code, HAND)
    neighbours = [neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour <= 31]
    return max(abs(predicted_current(reading, neighbour, HAND) - here) for neighbour in neighbours) / 2


def test_hand_parameters():
    assert HAND.mid_code == 16
    assert (HAND.lowest_code, HAND.highest_code) == (0, 31)
    assert HAND.target == TARGET
    assert HAND.base_fraction == pytest.approx(0.775, abs=1e-12)


def test_parameters_are_frozen():
    with pytest.raises(AttributeError):
        HAND.alpha = 1.3


@pytest.mark.parametrize(
    "alpha, lsb_fraction",
    [(0.0, 0.015), (-1.4, 0.015), (math.nan, 0.015), (1.4, 0.0), (1.4, -0.015), (1.4, 1 / 15)],
)
def test_bad_parameters_raise(alpha, lsb_fraction):
    with pytest.raises(ValueError):
        trim_parameters(alpha=alpha, lsb_fraction=lsb_fraction)


@pytest.mark.parametrize("excess_fraction", [-0.001, 0.015, 0.02, math.nan])
def test_bad_excess_raises(excess_fraction):
    # the excess must be at least zero and below one step
    with pytest.raises(ValueError):
        trim_parameters(alpha=1.4, lsb_fraction=0.015, excess_fraction=excess_fraction)


@pytest.mark.parametrize(
    "code, ratio",
    [
        # 0.775 + 31 * 0.015
        (0, 1.240),
        # 0.775 + 15 * 0.015
        (16, 1.000),
        # R_base alone
        (31, 0.775),
    ],
)
def test_resistance_ratio(code, ratio):
    assert resistance_ratio(code, HAND) == pytest.approx(ratio, abs=1e-12)


@pytest.mark.parametrize(
    "reading, code, current",
    [
        # 1.24 ** -1.4 = 0.73996
        (10e-6, 0, 7.3996e-6),
        # ratio 1 at the mid code
        (9.87e-6, 16, 9.87e-6),
        # 0.775 ** -1.4 = 1.42882
        (10e-6, 31, 14.2882e-6),
        # 0.765 * 0.82 ** -1.4 = 0.765 * 1.32026
        (7.65e-6, 28, 10.1000e-6),
        # 1.342 * 1.24 ** -1.4 = 1.342 * 0.73996
        (13.42e-6, 0, 9.9303e-6),
    ],
)
def test_predicted_current(reading, code, current):
    assert predicted_current(reading, code, HAND) == pytest.approx(current, rel=2e-5)


@pytest.mark.parametrize("code", [-1, 32, 15.5, "16", None, True])
def test_predicted_current_refuses_bad_code(code):
    with pytest.raises(ValueError):
        predicted_current(10e-6, code, HAND)


@pytest.mark.parametrize("fraction, code_exact, code", KNOWN_CODES)
def test_exact_code(fraction, code_exact, code):
    assert exact_code(fraction * TARGET, HAND) == pytest.approx(code_exact, abs=0.005)


@pytest.mark.parametrize("fraction, code_exact, code", KNOWN_CODES)
def test_pick_code(fraction, code_exact, code):
    picked = pick_code(fraction * TARGET, HAND)

    assert picked == code
    assert type(picked) is int


@pytest.mark.parametrize("fraction, code_exact, code", KNOWN_CODES)
def test_picked_code_lands_within_half_a_step(fraction, code_exact, code):
    reading = fraction * TARGET
    picked = pick_code(reading, HAND)

    assert abs(predicted_current(reading, picked, HAND) - TARGET) <= half_step(reading, picked)


def test_ends_of_design_review():
    # 0.765 * 0.82 ** -1.4 = 1.0100
    assert pick_code(7.65e-6, HAND) == 28
    assert predicted_current(7.65e-6, 28, HAND) / TARGET - 1 == pytest.approx(0.0100, abs=1e-4)

    # 1.342 * 1.24 ** -1.4 = 0.99303
    assert pick_code(13.42e-6, HAND) == 0
    assert predicted_current(13.42e-6, 0, HAND) / TARGET - 1 == pytest.approx(-0.0070, abs=1e-4)


# Code -0.5 needs ratio 0.775 + 31.5 * 0.015 = 1.2475, a reading of 1.2475 ** 1.4 = 1.36288 of target.
# Code 31.5 needs ratio 0.775 - 0.5 * 0.015 = 0.7675, a reading of 0.7675 ** 1.4 = 0.69041 of target.
@pytest.mark.parametrize(
    "fraction, code",
    [
        # code -0.46
        (1.362, 0),
        # code 31.47
        (0.691, 31),
    ],
)
def test_reading_just_inside_an_end(fraction, code):
    assert pick_code(fraction * TARGET, HAND) == code


@pytest.mark.parametrize(
    "fraction",
    [
        # code -0.55
        1.364,
        # code 31.52
        0.690,
        # far beyond either end
        2.0,
        0.5,
    ],
)
def test_reading_beyond_an_end_raises(fraction):
    with pytest.raises(TrimRangeError):
        pick_code(fraction * TARGET, HAND)


def test_range_error_is_a_value_error():
    assert issubclass(TrimRangeError, ValueError)
    assert issubclass(ReadingError, ValueError)


@pytest.mark.parametrize(
    "reading",
    [None, math.nan, math.inf, -math.inf, 0.0, 0, -10e-6, "abc", "9.87e-06", "", [10e-6], True],
)
def test_garbled_or_missing_reading_raises(reading):
    with pytest.raises(ReadingError):
        pick_code(reading, HAND)
    with pytest.raises(ReadingError):
        exact_code(reading, HAND)


@pytest.mark.parametrize(
    "line, reading",
    [
        ("iout0_code16 = 9.87e-06", 9.87e-06),
        ("iout0_code16=1.0e-05\n", 1.0e-05),
        ("  iout0_code16 =   1.342E-05  ", 1.342e-05),
    ],
)
def test_parse_reading(line, reading):
    assert parse_reading(line) == reading


@pytest.mark.parametrize(
    "line",
    [
        None,
        9.87e-06,
        "",
        "9.87e-06",
        "iout0_code16 =",
        "iout0_code16 = ",
        "= 9.87e-06",
        "iout1_code16 = 9.87e-06",
        "iout0_code16 = 9.87 uA",
        "iout0_code16 = 9.87e-06 = 1",
        "iout0_code16 = nan",
        "iout0_code16 = inf",
        "iout0_code16 = 0",
        "iout0_code16 = -9.87e-06",
        "iout0_code16 = ERROR",
    ],
)
def test_parse_reading_refuses_garbled_line(line):
    with pytest.raises(ReadingError):
        parse_reading(line)


def test_bench_line_to_code():
    assert pick_code(parse_reading("iout0_code16 = 7.65e-06"), HAND) == 28


# TYPED DESIGN PARAMETERS
# alpha = 1.48, lsb_fraction = 1/74 and excess_fraction = 1/259, so R_base / R(16) = 59/74 = 0.79730
# and the excess is 0.2857 of a step. ratio = (reading / target) ** (1 / 1.48); on the upper line
# code = 31 - (ratio - 0.79730) / 0.0135135, which below code 15 moves up by 0.2857.
TYPED = trim_parameters(alpha=1.48, lsb_fraction=1 / 74, excess_fraction=1 / 259)

TYPED_CODES = [
    # ratio 0.83443 gives 31 - 0.03713 / 0.0135135 = 28.25
    (0.765, 28.25, 28),
    # ratio 1.21989 gives -0.27 on the upper line, 0.01 below code 15
    (1.342, 0.01, 0),
    # ratio 1.18900 gives 2.01 on the upper line, 2.30 below code 15
    (1.292, 2.30, 2),
    # ratio 0.82568 gives 31 - 0.02838 / 0.0135135 = 28.90
    (0.753, 28.90, 29),
    # ratio 1.00676 gives 15.50 on the upper line, in the gap: 16 - 0.5 / 1.2857 = 15.61
    (1.01002, 15.61, 16),
    (1.000, 16.00, 16),
]


@pytest.mark.parametrize("fraction, code, picked", TYPED_CODES)
def test_design_codes(fraction, code, picked):
    reading = fraction * TARGET
    assert exact_code(reading, TYPED) == pytest.approx(code, abs=0.02)
    assert pick_code(reading, TYPED) == picked


@pytest.mark.parametrize("fraction, code, picked", TYPED_CODES)
def test_design_lands_within_half_a_step(fraction, code, picked):
    reading = fraction * TARGET
    landed = predicted_current(reading, picked, TYPED)

    # one step is at most 2.6% of current at the top of the range
    assert abs(landed - TARGET) / TARGET < 0.013


def test_design_excess_below_the_mid_code():
    # codes 15 and 16 are one step and the excess apart: 1/74 + 1/259 = 0.017375
    assert resistance_ratio(15, TYPED) - resistance_ratio(16, TYPED) == pytest.approx(0.017375, abs=1e-6)
    assert resistance_ratio(16, TYPED) - resistance_ratio(17, TYPED) == pytest.approx(1 / 74, abs=1e-12)


@pytest.mark.parametrize("fraction, picked", [(1.352, 0), (0.707, 31)])
def test_design_ends_inside(fraction, picked):
    # code -0.5 needs 1.35332 of target and code 31.5 needs 0.70620
    assert pick_code(fraction * TARGET, TYPED) == picked


@pytest.mark.parametrize("fraction", [1.355, 0.705])
def test_design_ends_outside(fraction):
    with pytest.raises(TrimRangeError):
        pick_code(fraction * TARGET, TYPED)


# GENERATED DESIGN PARAMETERS

def test_design_comes_from_the_generated_file():
    from rosterbias import trim_design

    assert DESIGN == trim_parameters(alpha=trim_design.ALPHA, lsb_fraction=trim_design.LSB_FRACTION,
                                     excess_fraction=trim_design.EXCESS_FRACTION)
    text = (Path(trim_design.__file__)).read_text()
    assert text.startswith("# Generated by tools/trim_design.py")


def test_functions_default_to_the_design():
    for fraction in (0.8, 1.0, 1.25):
        reading = fraction * TARGET
        assert pick_code(reading) == pick_code(reading, DESIGN)
        assert exact_code(reading) == exact_code(reading, DESIGN)
    assert resistance_ratio(3) == resistance_ratio(3, DESIGN)


def test_design_is_near_the_drawn_string():
    # half a 726.6 ohm value unit of R(16) = 28.465 kohm, less the switch, and a seventh of a
    # unit below code 16
    assert DESIGN.lsb_fraction == pytest.approx(726.6 / 2 / 28465, rel=0.03)
    assert DESIGN.excess_fraction == pytest.approx(726.6 / 7 / 28465, rel=0.03)
    assert 1.3 < DESIGN.alpha < 1.7


# TYPED TC PARAMETERS
# step 40 ppm/K, falling 30 ppm/K per unit of sheet ratio, centre -45 ppm/K, 15 kohm sense and
# 0.5 ppm/K for each value code, with the hand value trim above. The room insertion reads
# 9.10 uA at TC code 4 over 15.3 kohm, so the sheet ratio is 1.02 and the step 40 - 0.6 = 39.4.
# The TC code is 4 + (slope + 0.5 (code - 16) + 45) / 39.4 and the hot insertion is 98 K up.
TYPED_TC = tc_parameters(step=40.0, step_per_sheet=-30.0, centre=-45.0, sense_ohms=15000.0, value_slope=0.5)

ROOM_FRACTIONS = [0.950, 0.940, 0.930, 0.920, 0.910, 0.900, 0.890, 0.880]
ROOM_CURRENTS = [fraction * TARGET for fraction in ROOM_FRACTIONS]
ROOM_SENSE = 0.13923
HOT_CURRENT = 10.0e-6

# value codes of the room readings, TC code 0 to 7
# 18.40, 18.88, 19.37, 19.85, 20.34, 20.83, 21.32, 21.82
ROOM_CODES = [18, 19, 19, 20, 20, 21, 21, 22]

TC_CASES = [
    # 15319.3 / 15300 gives 12.872 ppm/K; 5.469 at code 16, so TC 5 and code 21;
    # 5.532 at code 21, so TC 6, where the code stays 21
    (0.153193, 12.872, 21, 6),
    # 15229.5 / 15300 gives -47.019 ppm/K; 3.949 at code 16 and 4.000 at code 20
    (0.152295, -47.019, 20, 4),
    # 15120.1 / 15300 gives -119.981 ppm/K; 2.097 at code 16 and 2.135 at code 19
    (0.151201, -119.981, 19, 2),
    # 15427.4 / 15300 gives 84.967 ppm/K; 7.299 at code 16 and 7.375 at code 22
    (0.154274, 84.967, 22, 7),
    # 14970.1 / 15300 gives -220.021 ppm/K; -0.442 at code 16 and -0.417 at code 18
    (0.149701, -220.021, 18, 0),
]


def typed_pick(hot_sense, **options):
    return pick_codes(ROOM_CURRENTS, ROOM_SENSE, HOT_CURRENT, hot_sense,
                      parameters=HAND, tc_parameters=TYPED_TC, **options)


def hot_sense_at(slope, temperature, current=HOT_CURRENT):
    # the sense reading of a resistor with this slope from 27 C
    return current * (ROOM_SENSE / ROOM_CURRENTS[4]) * (1 + slope * 1e-6 * (temperature - 27.0))


def test_typed_room_codes():
    assert [pick_code(current, HAND) for current in ROOM_CURRENTS] == ROOM_CODES


def test_tc_step_at_the_sheet_ratio():
    # 40 - 30 * 0.02
    assert tc_step(15300 / 15000, TYPED_TC) == pytest.approx(39.4, abs=1e-9)
    assert tc_step(1.0, TYPED_TC) == 40.0


def test_measured_slope():
    # 15319.3 / 15300 - 1 = 1.2614e-3 over 98 K
    assert measured_slope(15300.0, 15319.3, 27.0, 125.0) == pytest.approx(12.8718, abs=1e-4)
    # the same change over 100 K
    assert measured_slope(15300.0, 15319.3, 25.0, 125.0) == pytest.approx(12.6144, abs=1e-4)


def test_predicted_slope():
    # 12.872 + 5 * 0.5 - 2 * 39.4
    assert predicted_slope(12.872, 39.4, 21, 6, TYPED_TC, HAND) == pytest.approx(-63.428, abs=1e-9)
    assert exact_tc_code(12.872, 39.4, 21, TYPED_TC, HAND) == pytest.approx(5.5323, abs=1e-4)
    assert predicted_slope(-45.0, 39.4, 16, 4, TYPED_TC, HAND) == TYPED_TC.centre


@pytest.mark.parametrize("hot_sense, slope, value_code, tc_code", TC_CASES)
def test_tc_codes(hot_sense, slope, value_code, tc_code):
    codes = typed_pick(hot_sense)

    assert (codes.value_code, codes.tc_code) == (value_code, tc_code)
    assert codes.slope == pytest.approx(slope, abs=1e-3)
    assert codes.notes == ()
    assert type(codes.value_code) is int and type(codes.tc_code) is int


def test_two_insertion_pick_by_hand():
    codes = typed_pick(0.153193)

    assert codes == TrimCodes(value_code=21, tc_code=6, slope=codes.slope, notes=())
    assert codes.value_code == pick_code(ROOM_CURRENTS[6], HAND)
    # 12.872 + 2.5 - 2 * 39.4 lands within half a step of the centre
    assert abs(predicted_slope(codes.slope, 39.4, 21, 6, TYPED_TC, HAND) - TYPED_TC.centre) < 39.4 / 2


def test_codes_are_frozen():
    codes = typed_pick(0.153193)
    with pytest.raises(AttributeError):
        codes.tc_code = 4


def doubled_step(tc_step):
    return lambda sheet_ratio, parameters=DESIGN_TC: 2 * tc_step(sheet_ratio, parameters)


def inverted_sign(exact_tc_code):
    def inverted(slope, step, value_code, tc_parameters=DESIGN_TC, parameters=DESIGN):
        code = exact_tc_code(slope, step, value_code, tc_parameters, parameters)
        return 2 * tc_parameters.mid_code - code
    return inverted


@pytest.mark.parametrize(
    "fault, faulty",
    [
        # TC 4.734 and then 4.766 at code 21, so TC 5
        ("tc_step", doubled_step),
        # TC 2.531, code 20 at TC 3, then 2.480 at code 20, so TC 2 and code 19
        ("exact_tc_code", inverted_sign),
    ],
)
def test_tc_cases_catch_a_doubled_step_and_an_inverted_sign(monkeypatch, fault, faulty):
    monkeypatch.setattr(trim, fault, faulty(getattr(trim, fault)))

    answers = []
    for hot_sense, slope, value_code, tc_code in TC_CASES:
        try:
            codes = typed_pick(hot_sense)
            answers.append((codes.value_code, codes.tc_code))
        except ValueError as error:
            answers.append(type(error))

    # the first case alone tells both faults
    assert answers[0] != (21, 6)
    assert answers != [(value_code, tc_code) for _, _, value_code, tc_code in TC_CASES]


@pytest.mark.parametrize(
    "hot_sense, slope",
    [
        # 7.93 at code 16
        (0.154649, 110.0),
        # -1.20 at code 16
        (0.149252, -250.0),
    ],
)
def test_slope_beyond_the_tc_range_raises(hot_sense, slope):
    assert measured_slope(15300.0, hot_sense / HOT_CURRENT, 27.0, 125.0) == pytest.approx(slope, abs=0.05)
    with pytest.raises(TrimRangeError):
        typed_pick(hot_sense)


@pytest.mark.parametrize(
    "slope, value_code, tc_code",
    [
        # 4 + (89.5 + 45 + 3) / 39.4 = 7.4898
        (89.5, 22, 7),
        # 4 + (-219.6 + 45 + 1) / 39.4 = -0.4061
        (-219.6, 18, 0),
    ],
)
def test_tc_code_just_inside_an_end(slope, value_code, tc_code):
    assert pick_tc_code(slope, 39.4, value_code, TYPED_TC, HAND) == tc_code


@pytest.mark.parametrize(
    "slope, value_code",
    [
        # 4 + (90.0 + 45 + 3) / 39.4 = 7.5025
        (90.0, 22),
        # 4 + (-223.7 + 45 + 1) / 39.4 = -0.5102
        (-223.7, 18),
    ],
)
def test_tc_code_just_beyond_an_end_raises(slope, value_code):
    with pytest.raises(TrimRangeError):
        pick_tc_code(slope, 39.4, value_code, TYPED_TC, HAND)


@pytest.mark.parametrize("true_hot", [123.0, 127.0])
@pytest.mark.parametrize("slope", range(-210, 81, 10))
def test_insertion_error_moves_the_tc_code_by_one_at_most(slope, true_hot):
    stated = typed_pick(hot_sense_at(slope, 125.0))
    off = typed_pick(hot_sense_at(slope, true_hot), hot_temperature=125.0)

    # the slope scales by the true rise over the stated 98 K
    assert off.slope == pytest.approx(slope * (true_hot - 27.0) / 98.0, rel=1e-9, abs=1e-9)
    assert abs(off.tc_code - stated.tc_code) <= 1


@pytest.mark.parametrize("factor", [0.8, 0.95, 1.05, 1.25])
@pytest.mark.parametrize("hot_sense, slope, value_code, tc_code", TC_CASES)
def test_device_slope_leaves_the_tc_code(hot_sense, slope, value_code, tc_code, factor):
    # faster or slower devices scale IOUT0 and V(RSENSE) alike
    codes = pick_codes(ROOM_CURRENTS, ROOM_SENSE, factor * HOT_CURRENT, factor * hot_sense,
                       parameters=HAND, tc_parameters=TYPED_TC)

    assert (codes.value_code, codes.tc_code) == (value_code, tc_code)
    assert codes.slope == pytest.approx(slope, abs=1e-3)


def test_temperatures_are_inputs():
    # 15319.3 / 15300 over 100 K is 12.614 ppm/K; 5.463 at code 16, 5.526 at code 21
    codes = typed_pick(0.153193, room_temperature=25.0)

    assert codes.slope == pytest.approx(12.614, abs=1e-3)
    assert (codes.value_code, codes.tc_code) == (21, 6)


def test_no_hot_reading_keeps_the_mid_tc_code():
    codes = pick_codes(ROOM_CURRENTS, ROOM_SENSE, parameters=HAND, tc_parameters=TYPED_TC)

    # code 20 from the reading at TC code 4
    assert (codes.value_code, codes.tc_code, codes.slope) == (20, 4, None)
    assert len(codes.notes) == 1
    assert "no hot reading" in codes.notes[0]


def test_no_hot_reading_takes_the_reading_at_tc_code_4():
    currents = list(ROOM_CURRENTS)
    # 0.765 of target is code 27.61
    currents[4] = 0.765 * TARGET
    codes = pick_codes(currents, ROOM_SENSE, parameters=HAND, tc_parameters=TYPED_TC)

    assert (codes.value_code, codes.tc_code) == (28, 4)


def test_value_refusals_hold_at_the_picked_tc_code():
    currents = list(ROOM_CURRENTS)
    # code 31.52 at TC code 6
    currents[6] = 0.690 * TARGET
    with pytest.raises(TrimRangeError):
        pick_codes(currents, ROOM_SENSE, HOT_CURRENT, 0.153193, parameters=HAND, tc_parameters=TYPED_TC)


# A value slope of 3 ppm/K a code sends 35 ppm/K round a loop:
# TC 4 + (35 + 45) / 39.4 = 6.03 at code 16, code 28 at TC 6,
# 4 + (80 + 36) / 39.4 = 6.94 at code 28, code 4 at TC 7,
# 4 + (80 - 36) / 39.4 = 5.12 at code 4, code 28 at TC 5, and TC 7 again.
LOOPING_TC = replace(TYPED_TC, value_slope=3.0)
LOOPING_FRACTIONS = [0.910, 0.910, 0.910, 0.910, 0.910, 0.765, 0.765, 1.26]


@pytest.mark.parametrize("rounds", [8, 50])
def test_codes_that_never_settle_raise(rounds):
    hot_sense = hot_sense_at(35.0, 125.0)
    with pytest.raises(TrimConvergenceError):
        pick_codes([fraction * TARGET for fraction in LOOPING_FRACTIONS], ROOM_SENSE, HOT_CURRENT, hot_sense,
                   parameters=HAND, tc_parameters=LOOPING_TC, rounds=rounds)


def test_too_few_rounds_raise():
    # the first case needs a third round to see that neither code moves
    assert typed_pick(0.153193, rounds=3).tc_code == 6
    with pytest.raises(TrimConvergenceError):
        typed_pick(0.153193, rounds=2)


def test_sheet_ratio_without_a_tc_step_raises():
    # sheet ratio 2.4 leaves 40 - 30 * 1.4 = -2 ppm/K
    room_sense = 2.4 * 15000 * ROOM_CURRENTS[4]
    with pytest.raises(TrimRangeError):
        pick_codes(ROOM_CURRENTS, room_sense, HOT_CURRENT, room_sense * HOT_CURRENT / ROOM_CURRENTS[4],
                   parameters=HAND, tc_parameters=TYPED_TC)


@pytest.mark.parametrize(
    "currents",
    [
        None,
        ROOM_CURRENTS[:7],
        ROOM_CURRENTS + [9.0e-6],
        [],
        "0.95 0.94",
        9.1e-6,
        ROOM_CURRENTS[:3] + [math.nan] + ROOM_CURRENTS[4:],
        ROOM_CURRENTS[:3] + [None] + ROOM_CURRENTS[4:],
        ROOM_CURRENTS[:3] + [-9.2e-6] + ROOM_CURRENTS[4:],
        ROOM_CURRENTS[:3] + ["9.2e-06"] + ROOM_CURRENTS[4:],
    ],
)
def test_bad_room_currents_raise(currents):
    with pytest.raises(ReadingError):
        pick_codes(currents, ROOM_SENSE, HOT_CURRENT, 0.153193, parameters=HAND, tc_parameters=TYPED_TC)
    with pytest.raises(ReadingError):
        pick_codes(currents, ROOM_SENSE, parameters=HAND, tc_parameters=TYPED_TC)


@pytest.mark.parametrize("sense", [None, math.nan, math.inf, 0.0, -0.13923, "0.13923", True])
def test_bad_room_sense_raises(sense):
    with pytest.raises(ReadingError):
        pick_codes(ROOM_CURRENTS, sense, HOT_CURRENT, 0.153193, parameters=HAND, tc_parameters=TYPED_TC)
    with pytest.raises(ReadingError):
        pick_codes(ROOM_CURRENTS, sense, parameters=HAND, tc_parameters=TYPED_TC)


@pytest.mark.parametrize(
    "hot_current, hot_sense",
    [
        # one of the pair missing
        (HOT_CURRENT, None),
        (None, 0.153193),
        (math.nan, 0.153193),
        (0.0, 0.153193),
        (-HOT_CURRENT, 0.153193),
        (HOT_CURRENT, math.inf),
        (HOT_CURRENT, -0.153193),
        (HOT_CURRENT, "0.153193"),
    ],
)
def test_bad_hot_readings_raise(hot_current, hot_sense):
    with pytest.raises(ReadingError):
        pick_codes(ROOM_CURRENTS, ROOM_SENSE, hot_current, hot_sense, parameters=HAND, tc_parameters=TYPED_TC)


@pytest.mark.parametrize(
    "room_temperature, hot_temperature",
    [(27.0, 27.0), (27.0, 26.0), (125.0, 27.0), (math.nan, 125.0), (27.0, math.inf), (27.0, None), ("27", 125.0)],
)
def test_hot_temperature_not_above_room_raises(room_temperature, hot_temperature):
    with pytest.raises(ReadingError):
        typed_pick(0.153193, room_temperature=room_temperature, hot_temperature=hot_temperature)


@pytest.mark.parametrize(
    "step, sense_ohms",
    [(0.0, 15000.0), (-40.0, 15000.0), (math.nan, 15000.0), (40.0, 0.0), (40.0, -15000.0), (40.0, math.inf)],
)
def test_bad_tc_parameters_raise(step, sense_ohms):
    with pytest.raises(ValueError):
        tc_parameters(step=step, step_per_sheet=-30.0, centre=-45.0, sense_ohms=sense_ohms)


@pytest.mark.parametrize(
    "line, reading",
    [
        ("vrsense_code16_tc4 = 0.13923", 0.13923),
        ("  vrsense_code16_tc4=1.5319E-01\n", 0.15319),
    ],
)
def test_parse_sense(line, reading):
    assert parse_sense(line) == reading


@pytest.mark.parametrize(
    "line",
    [None, 0.13923, "", "vrsense_code16_tc4 =", "iout0_code16 = 0.13923", "vrsense_code16_tc4 = 139 mV",
     "vrsense_code16_tc4 = nan", "vrsense_code16_tc4 = 0", "vrsense_code16_tc4 = -0.13923"],
)
def test_parse_sense_refuses_garbled_line(line):
    with pytest.raises(ReadingError):
        parse_sense(line)


def test_bench_lines_to_codes():
    currents = [parse_reading(f"iout0_code16_tc{tc_code} = {current!r}", f"iout0_code16_tc{tc_code}")
                for tc_code, current in enumerate(ROOM_CURRENTS)]
    codes = pick_codes(currents, parse_sense("vrsense_code16_tc4 = 0.13923"),
                       parse_reading("iout0_code16_tc4_hot = 1.0e-05", "iout0_code16_tc4_hot"),
                       parse_sense("vrsense_code16_tc4_hot = 0.153193", "vrsense_code16_tc4_hot"),
                       parameters=HAND, tc_parameters=TYPED_TC)

    assert (codes.value_code, codes.tc_code) == (21, 6)


# GENERATED TC DESIGN

def design_pick(slope, sheet_ratio=1.0):
    from rosterbias import trim_design

    currents = [TARGET] * 8
    room_sense = sheet_ratio * trim_design.SENSE_OHMS * TARGET
    hot_current = 1.2 * TARGET
    hot_sense = hot_current * sheet_ratio * trim_design.SENSE_OHMS * (1 + slope * 1e-6 * 98.0)
    return pick_codes(currents, room_sense, hot_current, hot_sense)


def test_tc_design_comes_from_the_generated_file():
    from rosterbias import trim_design

    assert DESIGN_TC == tc_parameters(step=trim_design.TC_STEP_PPMK, step_per_sheet=trim_design.TC_STEP_SHEET_PPMK,
                                      centre=trim_design.CENTRE_PPMK, sense_ohms=trim_design.SENSE_OHMS,
                                      value_slope=trim_design.VALUE_SLOPE_PPMK)
    assert (DESIGN_TC.lowest_code, DESIGN_TC.mid_code, DESIGN_TC.highest_code) == (0, 4, 7)


def test_tc_design_centre_part_keeps_the_mid_codes():
    codes = design_pick(DESIGN_TC.centre)

    assert (codes.value_code, codes.tc_code) == (16, 4)
    assert codes.slope == pytest.approx(DESIGN_TC.centre, abs=1e-6)


@pytest.mark.parametrize("steps", range(-4, 4))
def test_tc_design_steps(steps):
    # at the target the value code stays 16, so each step of slope is one TC code
    codes = design_pick(DESIGN_TC.centre + steps * DESIGN_TC.step)

    assert (codes.value_code, codes.tc_code) == (16, 4 + steps)


def test_tc_design_step_follows_the_sheet():
    step = DESIGN_TC.step + 0.1 * DESIGN_TC.step_per_sheet
    codes = design_pick(DESIGN_TC.centre + 2 * step, sheet_ratio=1.1)

    assert codes.tc_code == 6


@pytest.mark.parametrize("steps", [-4.6, 3.6])
def test_tc_design_ends_outside(steps):
    with pytest.raises(TrimRangeError):
        design_pick(DESIGN_TC.centre + steps * DESIGN_TC.step)


def test_tc_functions_default_to_the_design():
    assert design_pick(DESIGN_TC.centre + DESIGN_TC.step) == pick_codes(
        [TARGET] * 8, DESIGN_TC.sense_ohms * TARGET, 1.2 * TARGET,
        1.2 * TARGET * DESIGN_TC.sense_ohms * (1 + (DESIGN_TC.centre + DESIGN_TC.step) * 98e-6),
        parameters=DESIGN, tc_parameters=DESIGN_TC,
    )
    assert tc_step(1.0) == DESIGN_TC.step
