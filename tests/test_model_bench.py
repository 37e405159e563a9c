import pytest

from rosterbias import bench


def pwl_of(sources, name):
    for line in sources.splitlines():
        if line.startswith(name + " "):
            return [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    raise AssertionError(f"no source {name}")


def test_window_ends():
    _, ends = bench.schedule_sources([(0, 4, 2.7), (8, 4, 2.7), (8, 4, 3.6)])
    assert ends == pytest.approx([25e-6, 37e-6, 49e-6])


def test_bits_follow_the_codes():
    # code 5 (bits 0 and 2), then code 8 (bit 3) from 25 us
    sources, _ = bench.schedule_sources([(5, 4, 3.3), (8, 4, 3.3)])
    assert pwl_of(sources, "VBt0") == pytest.approx([0, 1, 25e-6, 1, 25.001e-6, 0])
    assert pwl_of(sources, "VBt2") == pytest.approx([0, 1, 25e-6, 1, 25.001e-6, 0])
    assert pwl_of(sources, "VBt3") == pytest.approx([0, 0, 25e-6, 0, 25.001e-6, 1])
    assert pwl_of(sources, "VBt1") == pytest.approx([0, 0])
    assert pwl_of(sources, "VBt4") == pytest.approx([0, 0])


def test_tc_bits_follow_the_tc_codes():
    # TC code 4 (bit 2), then 3 (bits 0 and 1) from 25 us
    sources, _ = bench.schedule_sources([(16, 4, 3.3), (16, 3, 3.3)])
    assert pwl_of(sources, "VBc2") == pytest.approx([0, 1, 25e-6, 1, 25.001e-6, 0])
    assert pwl_of(sources, "VBc1") == pytest.approx([0, 0, 25e-6, 0, 25.001e-6, 1])
    assert pwl_of(sources, "VBc0") == pytest.approx([0, 0, 25e-6, 0, 25.001e-6, 1])


def test_supply_steps_between_windows():
    sources, _ = bench.schedule_sources([(16, 4, 2.7), (16, 4, 3.6)])
    assert pwl_of(sources, "VSUP") == pytest.approx([0, 0, 1e-6, 2.7, 25e-6, 2.7, 26e-6, 3.6])


def test_bit_one_follows_the_supply():
    sources, _ = bench.schedule_sources([(1, 1, 3.3)])
    assert "BTt0 t0s 0 v = v(sup) * v(bt0)" in sources
    assert "Rt0 t0s t0 1k" in sources
    assert "BTc0 c0s 0 v = v(sup) * v(bc0)" in sources


@pytest.mark.parametrize("number, text", [(-40, "m40"), (0, "0"), (125, "125"), (2.7, "2p7"), (3.6, "3p6")])
def test_labels(number, text):
    assert bench.label(number) == text
