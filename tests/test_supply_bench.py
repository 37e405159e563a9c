import importlib.util
import re
from pathlib import Path

import pytest

from rosterbias import bench

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "supply.py"
specification = importlib.util.spec_from_file_location("supply", SCRIPT)
supply = importlib.util.module_from_spec(specification)
specification.loader.exec_module(supply)


def levels(wave):
    values = [float(v) for v in re.match(r"pwl\((.*)\)", wave).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("vdd, low", [(3.3, 3.2), (3.6, 3.5), (2.8, 2.7)])
def test_step_goes_down_and_back(vdd, low):
    points = levels(supply.step_wave(vdd)[0])
    assert [v for _, v in points] == pytest.approx([vdd, vdd, low, low, vdd, vdd])


def test_step_stays_in_range_at_2p7_volts():
    points = levels(supply.step_wave(2.7)[0])
    assert [v for _, v in points] == pytest.approx([2.7, 2.7, 2.8, 2.8, 2.7, 2.7])


def test_step_edges_take_1_us():
    wave, edges = supply.step_wave(3.3)
    points = levels(wave)
    assert edges == pytest.approx([10e-6, 50e-6])
    assert points[2][0] - points[1][0] == pytest.approx(1e-6)
    assert points[4][0] - points[3][0] == pytest.approx(1e-6)


def test_columns_of_a_garbled_file_fail(tmp_path):
    (tmp_path / "good.txt").write_text(" 1.0e+01  5.0e-04 \n 1.26e+01  4.9e-04 \n")
    assert supply.read_columns(tmp_path / "good.txt", 2) == [[10.0, 12.6], [5e-4, 4.9e-4]]
    (tmp_path / "short.txt").write_text(" 1.0e+01  5.0e-04 \n 1.26e+01\n")
    (tmp_path / "text.txt").write_text(" 1.0e+01  nan-ish \n")
    (tmp_path / "empty.txt").write_text("")
    for name in ("short.txt", "text.txt", "empty.txt"):
        with pytest.raises(bench.BenchError):
            supply.read_columns(tmp_path / name, 2)
