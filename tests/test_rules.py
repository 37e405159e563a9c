import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rules.py"
specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def drawn(folder, shapes, name="block"):
    # shapes: (layer, x0, y0, x1, y1) in um
    cell = gdstk.Cell(name)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def figures(path):
    found, failures = rules.check(path)
    return found, failures


# LU.B

def test_latchup_known_answer(tmp_path):
    # the far edge of the N+ square lies 21 um from the tie
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(21, 0, 22, 1))
    found, failures = figures(path)

    assert found["lu_b_um"] == pytest.approx(21.0, abs=0.01)
    assert any(failure.startswith("LU.b") for failure in failures)


def test_latchup_clean_twin(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(15, 0, 16, 1))
    found, failures = figures(path)

    assert found["lu_b_um"] == pytest.approx(15.0, abs=0.01)
    assert failures == []


def test_latchup_diagonal_distance(tmp_path):
    # corner to corner: 12 and 16 um apart in x and y, 20 um in all, plus the square's own 1.41 um
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(13, 17, 14, 18))
    found, _ = figures(path)

    assert found["lu_b_um"] == pytest.approx((13 ** 2 + 17 ** 2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_picks_the_farthest_in_either_order(tmp_path, order):
    islands = [(ACTIV, 0, 10, 1, 11), (ACTIV, 0, 40, 1, 41)][::order]
    path = drawn(tmp_path, islands + tie(5, 0, 6, 50))
    found, _ = figures(path)

    assert found["lu_b_um"] == pytest.approx(5.0, abs=0.01)

    far = [(ACTIV, -22, 10, -21, 11), (ACTIV, -14, 40, -13, 41)][::order]
    path = drawn(tmp_path, far + tie(5, 0, 6, 50), name="far")
    found, _ = figures(path)

    assert found["lu_b_um"] == pytest.approx(27.0, abs=0.01)


def test_latchup_ignores_n_plus_in_a_well(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40, 0, 41, 1))
    found, failures = figures(path)

    assert found["lu_b_um"] == 0.0
    assert failures == []


def test_latchup_without_any_tie_fails(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)])
    _, failures = figures(path)

    assert any(failure.startswith("LU.b") for failure in failures)


# WIDE METAL

def pair(layer, width, space, run, second_width=0.2):
    # a wide line and a narrow neighbour above it, overlapping over the run
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + second_width)]


@pytest.mark.parametrize("layer, width, space, rule, run", [
    (METAL1, 0.5, 0.20, "M1.wide", 5),
    (METAL2, 0.5, 0.22, "M2.wide", 5),
    (METAL2, 12, 0.5, "M2.wide10", 12),
    (TOPMETAL2, 6, 4, "TM2.wide", 60),
])
def test_wide_space_violation_and_clean_twin(tmp_path, layer, width, space, rule, run):
    found, failures = figures(drawn(tmp_path, pair(layer, width, space, run)))

    assert found[f"{rule}_count"] == 1
    assert found[f"{rule}_least_um"] == pytest.approx(space, abs=1e-3)
    assert any(failure.startswith(rule) for failure in failures)

    limit = dict((name, least) for name, _, _, _, least in rules.WIDE_RULES)[rule]
    found, failures = figures(drawn(tmp_path, pair(layer, width, limit + 0.01, run), name="twin"))

    assert found[f"{rule}_count"] == 0
    assert failures == []


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    found, failures = figures(drawn(tmp_path, pair(METAL1, 0.3, 0.2, 5)))

    assert found["M1.wide_count"] == 0
    assert failures == []


def test_short_run_is_not_judged(tmp_path):
    found, _ = figures(drawn(tmp_path, pair(METAL1, 0.5, 0.2, 5) [:1] + [(METAL1, 2, 0.7, 2.9, 0.9)]))

    assert found["M1.wide_count"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_picks_the_least_in_either_order(tmp_path, order):
    neighbours = [(METAL1, 0, 0.65, 5, 0.85), (METAL1, 0, -0.35, 5, -0.15)][::order]
    found, _ = figures(drawn(tmp_path, [(METAL1, 0, 0, 5, 0.5)] + neighbours))

    assert found["M1.wide_count"] == 2
    assert found["M1.wide_least_um"] == pytest.approx(0.15, abs=1e-3)


# INPUTS

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")

    assert rules.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_clean_block_passes(tmp_path, capsys):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(3, 0, 4, 1) + pair(METAL1, 0.5, 0.3, 5))

    assert rules.main([str(path)]) == 0
    assert "PASS" in capsys.readouterr().out
