import math
from pathlib import Path

import pytest

from rosterbias.trim import (
    DESIGN,
    ReadingError,
    TrimRangeError,
    exact_code,
    parse_reading,
    pick_code,
    predicted_current,
    resistance_ratio,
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
    # half a unit of R(16) = 37 units, less the switch, and a seventh of a unit below code 16
    assert DESIGN.lsb_fraction == pytest.approx(0.5 / 37, rel=0.03)
    assert DESIGN.excess_fraction == pytest.approx((1 / 7) / 37, rel=0.03)
    assert 1.3 < DESIGN.alpha < 1.7
