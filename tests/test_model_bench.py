import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def pwl_of(sources, name):
    for line in sources.splitlines():
        if line.startswith(name + " "):
            return [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    raise AssertionError(f"no source {name}")


def test_window_ends():
    _, ends = model_bench.schedule_sources([(0, 2.7), (8, 2.7), (8, 3.6)])
    assert ends == pytest.approx([25e-6, 37e-6, 49e-6])


def test_bits_follow_the_codes():
    # code 5 (bits 0 and 2), then code 8 (bit 3) from 25 us
    sources, _ = model_bench.schedule_sources([(5, 3.3), (8, 3.3)])
    assert pwl_of(sources, "VB0") == pytest.approx([0, 1, 25e-6, 1, 25.001e-6, 0])
    assert pwl_of(sources, "VB2") == pytest.approx([0, 1, 25e-6, 1, 25.001e-6, 0])
    assert pwl_of(sources, "VB3") == pytest.approx([0, 0, 25e-6, 0, 25.001e-6, 1])
    assert pwl_of(sources, "VB1") == pytest.approx([0, 0])
    assert pwl_of(sources, "VB4") == pytest.approx([0, 0])


def test_supply_steps_between_windows():
    sources, _ = model_bench.schedule_sources([(16, 2.7), (16, 3.6)])
    assert pwl_of(sources, "VSUP") == pytest.approx([0, 0, 1e-6, 2.7, 25e-6, 2.7, 26e-6, 3.6])


def test_bit_one_follows_the_supply():
    sources, _ = model_bench.schedule_sources([(1, 3.3)])
    assert "BT0 t0s 0 v = v(sup) * v(b0)" in sources
    assert "RT0 t0s t0 1k" in sources


@pytest.mark.parametrize("number, text", [(-40, "m40"), (0, "0"), (125, "125"), (2.7, "2p7"), (3.6, "3p6")])
def test_labels(number, text):
    assert model_bench.label(number) == text
