import math

import pytest

from rosterbias.measure import MeasurementError, drift_pct, worst_error_pct


def test_worst_error_known_answer():
    # 9.8 uA is 0.2 uA from 10 uA, 2.0%
    assert worst_error_pct([10.1e-6, 9.8e-6, 10.05e-6], 10e-6) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize(
    "currents, worst",
    [
        # low side is worst: 0.4 / 10
        ([10.3e-6, 9.6e-6], 4.0),
        ([9.6e-6, 10.3e-6], 4.0),
        # high side is worst: 0.5 / 10
        ([9.8e-6, 10.5e-6], 5.0),
        ([10.5e-6, 9.8e-6], 5.0),
    ],
)
def test_worst_error_picks_worst_in_either_order(currents, worst):
    assert worst_error_pct(currents, 10e-6) == pytest.approx(worst, rel=1e-9)


def test_worst_error_accepts_a_tuple_and_a_generator():
    assert worst_error_pct((10.2e-6,), 10e-6) == pytest.approx(2.0, rel=1e-9)
    assert worst_error_pct((current for current in [9.9e-6]), 10e-6) == pytest.approx(1.0, rel=1e-9)


def test_drift_known_answer():
    # 0.015 / 1.2 = 1.25%
    assert drift_pct([1.21, 1.185, 1.2], 1.2) == pytest.approx(1.25, rel=1e-9)


@pytest.mark.parametrize(
    "values, worst",
    [
        # low side is worst: 0.03 / 1.0
        ([1.01, 0.97], 3.0),
        ([0.97, 1.01], 3.0),
        # high side is worst: 0.04 / 1.0
        ([0.99, 1.04], 4.0),
        ([1.04, 0.99], 4.0),
    ],
)
def test_drift_picks_worst_in_either_order(values, worst):
    assert drift_pct(values, 1.0) == pytest.approx(worst, rel=1e-9)


def test_drift_against_a_negative_reference():
    # 0.03 / |-1.0|
    assert drift_pct([-0.99, -1.03], -1.0) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize(
    "currents",
    [None, [], (), "10e-6", [10e-6, None], [10e-6, math.nan], [math.inf], [10e-6, "9.9e-6"], [True], 10e-6],
)
def test_worst_error_refuses_missing_or_garbled_currents(currents):
    with pytest.raises(MeasurementError):
        worst_error_pct(currents, 10e-6)


@pytest.mark.parametrize("target", [None, math.nan, math.inf, 0.0, -10e-6, "10e-6"])
def test_worst_error_refuses_bad_target(target):
    with pytest.raises(MeasurementError):
        worst_error_pct([10e-6], target)


@pytest.mark.parametrize(
    "values",
    [None, [], "1.0", [1.0, None], [1.0, math.nan], [-math.inf], [1.0, "x"], 1.0],
)
def test_drift_refuses_missing_or_garbled_values(values):
    with pytest.raises(MeasurementError):
        drift_pct(values, 1.0)


@pytest.mark.parametrize("reference", [None, math.nan, 0.0, "1.0"])
def test_drift_refuses_bad_reference(reference):
    with pytest.raises(MeasurementError):
        drift_pct([1.0], reference)


def test_measurement_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)
