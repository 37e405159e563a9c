import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import nwell_junctions  # noqa: E402


def test_include_matches_drawn_leaves():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "nwell_junctions.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ring_over_buried_layer_is_left_out():
    ring = gdstk.rectangle((0, 0), (44.2, 15.4))
    buried = [gdstk.rectangle((0.4, 0.4), (43.8, 15.0))]
    assert nwell_junctions.isolation_ring(ring, buried)


def test_well_with_tie_strip_is_kept():
    well = gdstk.rectangle((0, 0), (100, 25))
    strip = [gdstk.rectangle((1, 20), (99, 21.48))]
    assert not nwell_junctions.isolation_ring(well, strip)
