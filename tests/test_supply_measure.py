import math

import numpy
import pytest

from rosterbias.measure import MeasurementError, rejection_pct_per_v, step_response

FREQUENCIES = [1e3 * 10 ** (k / 10) for k in range(21)]   # 1 kHz to 100 kHz, ten a decade


def test_rejection_known_answer():
    # 50 nA/V on 10 uA is 0.5 %/V
    magnitudes = [50e-9 if abs(f - 1e4) < 1 else 1e-9 for f in FREQUENCIES]
    assert rejection_pct_per_v(FREQUENCIES, magnitudes, 10e-6, 1e4) == pytest.approx(0.5, rel=1e-9)


def test_rejection_reads_the_frequency_asked():
    # 1e-9 A/V at 1 kHz and 2e-7 A/V at 100 kHz on 10 uA
    magnitudes = list(numpy.linspace(1e-9, 2e-7, len(FREQUENCIES)))
    assert rejection_pct_per_v(FREQUENCIES, magnitudes, 10e-6, 1e3) == pytest.approx(0.01, rel=1e-9)
    assert rejection_pct_per_v(FREQUENCIES, magnitudes, 10e-6, 1e5) == pytest.approx(2.0, rel=1e-9)


def test_rejection_off_the_sweep_fails():
    with pytest.raises(MeasurementError, match="not a point"):
        rejection_pct_per_v(FREQUENCIES, [1e-9] * len(FREQUENCIES), 10e-6, 1.5e4)


@pytest.mark.parametrize("current", [0.0, -10e-6, math.nan, None, "10e-6"])
def test_rejection_refuses_a_bad_current(current):
    with pytest.raises(MeasurementError):
        rejection_pct_per_v(FREQUENCIES, [1e-9] * len(FREQUENCIES), current, 1e4)


@pytest.mark.parametrize("magnitudes", [None, [], [1e-9], [1e-9] * 20 + [math.nan], "1e-9"])
def test_rejection_refuses_missing_or_garbled_magnitudes(magnitudes):
    with pytest.raises(MeasurementError):
        rejection_pct_per_v(FREQUENCIES, magnitudes, 10e-6, 1e4)


def two_steps(first, second, tau_first=1e-6, tau_second=1e-6, current=10e-6):
    """A current that jumps by first (a fraction) at 10 us and decays back with tau_first,
    then by second at 50 us with tau_second, sampled unevenly."""
    times = numpy.unique(numpy.concatenate([numpy.linspace(0, 90e-6, 4001), numpy.linspace(10e-6, 20e-6, 3001)]))
    values = numpy.full_like(times, current)
    for edge, size, tau in ((10e-6, first, tau_first), (50e-6, second, tau_second)):
        after = times > edge
        values[after] += current * size * numpy.exp(-(times[after] - edge) / tau)
    return list(times), list(values)


def test_step_known_answer():
    # 1% decaying with 1 us: peak 1%, inside 0.1% after ln(10) us
    times, currents = two_steps(0.01, 0.0)
    peak, settle = step_response(times, currents, [10e-6, 50e-6], 40e-6)
    assert peak == pytest.approx(1.0, rel=1e-2)
    assert settle == pytest.approx(math.log(10) * 1e-6, rel=1e-2)


@pytest.mark.parametrize("first, second, tau_first, tau_second", [
    (0.004, -0.008, 1e-6, 3e-6),
    (-0.008, 0.004, 3e-6, 1e-6),
])
def test_step_takes_the_worst_edge_in_either_order(first, second, tau_first, tau_second):
    # the 0.8% edge with 3 us is worst both ways: peak 0.8%, settle 3 ln(8) us
    times, currents = two_steps(first, second, tau_first, tau_second)
    peak, settle = step_response(times, currents, [10e-6, 50e-6], 40e-6)
    assert peak == pytest.approx(0.8, rel=1e-2)
    assert settle == pytest.approx(3 * math.log(8) * 1e-6, rel=1e-2)


def test_step_never_settling_reads_the_hold():
    times, currents = two_steps(0.01, 0.0, tau_first=30e-6)
    # a ramp that never ends in the hold
    currents = [i + (t - 10e-6) * 2e-2 if 10e-6 <= t <= 50e-6 else i for t, i in zip(times, currents)]
    _, settle = step_response(times, currents, [10e-6, 50e-6], 40e-6)
    assert settle == pytest.approx(40e-6)


def test_step_of_a_flat_current_is_zero():
    times, currents = two_steps(0.0, 0.0)
    assert step_response(times, currents, [10e-6, 50e-6], 40e-6) == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("case", ["short", "unsorted", "nan", "empty", "dead", "uncovered"])
def test_step_refuses_missing_or_garbled_input(case):
    times, currents = two_steps(0.01, 0.0)
    if case == "short":
        currents = currents[:-1]
    elif case == "unsorted":
        times[5], times[6] = times[6], times[5]
    elif case == "nan":
        currents[100] = math.nan
    elif case == "empty":
        times, currents = [], []
    elif case == "dead":
        currents = [0.0] * len(times)
    elif case == "uncovered":
        times, currents = times[:3000], currents[:3000]
    with pytest.raises(MeasurementError):
        step_response(times, currents, [10e-6, 50e-6], 40e-6)
