import pytest

from rosterbias import bench


def test_residual_reads_a_known_kick_current(tmp_path):
    # A 5 nA bench source at KICK must read 5 nA of residual, and nothing else moves.
    deck = bench.standalone("startup.sp", {"ikat": "5n"})
    log = bench.run_ngspice(deck, tmp_path, "startup_kat")
    residual, startup = bench.figures(log, ["residual_na", "startup_us"])

    assert residual == pytest.approx(5.0, abs=0.1)
    assert 0 < startup < 20
