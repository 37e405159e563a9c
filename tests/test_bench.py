import pytest

from rosterbias.bench import BenchError, figures

LOG = """Circuit: * rosterbias command bench
i0                  =  9.919350e-06 from=  5.000000e-05 to=  6.000000e-05
code16_iout0 = 9.91935e-06
code17_iout0 = 1.015e-05
"""


def test_reads_figures_in_the_order_asked():
    assert figures(LOG, ["code17_iout0", "code16_iout0"]) == [1.015e-05, 9.91935e-06]


def test_skips_measure_lines_with_trailing_ranges():
    # ngspice's own 'meas' line carries from= and to= after the value, so it is not a figure
    with pytest.raises(BenchError, match="i0"):
        figures(LOG, ["i0"])


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="code15_iout0"):
        figures(LOG, ["code15_iout0", "code16_iout0"])


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="unreadable"):
        figures("code16_iout0 = 9.9e-06uA\n", ["code16_iout0"])


def test_empty_value_fails():
    # a failed measure in ngspice echoes an empty value
    with pytest.raises(BenchError):
        figures("code16_iout0 = \n", ["code16_iout0"])
