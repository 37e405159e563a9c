import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
specification = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(specification)
specification.loader.exec_module(gmid)

VECTORS = ["@n.xm0.nsg13_hv_nmos[ids]", "@n.xm0.nsg13_hv_nmos[gm]"]
CLEAN_LOG = "Doing analysis at TEMP = 27.000000\nUsing SPARSE 1.3 as Direct Linear Solver\n"


def synthetic_curve():
    # gm/ID rises to a peak at 0.4 V, then falls by 5 per 100 mV
    return {
        "vgs": np.array([0.3, 0.4, 0.5, 0.6]),
        "gm_id": np.array([18.0, 20.0, 15.0, 10.0]),
        "id_per_w": np.array([1e-8, 1e-7, 1e-6, 1e-5]),
        "gm_gds": np.array([100.0, 90.0, 80.0, 60.0]),
    }


def wrdata_text(rows):
    header = " v-sweep " + " ".join(VECTORS)
    return "\n".join([header] + [" ".join(f"{value:.7e}" for value in row) for row in rows]) + "\n"


def test_interpolation_known_answer():
    point = gmid.interpolate_at_gm_id(synthetic_curve(), 12.0)

    assert point["vgs"] == pytest.approx(0.56, rel=1e-9)
    assert point["id_per_w"] == pytest.approx(10 ** -5.4, rel=1e-9)
    assert point["gm_gds"] == pytest.approx(68.0, rel=1e-9)


def test_interpolation_uses_strong_inversion_side_of_peak():
    point = gmid.interpolate_at_gm_id(synthetic_curve(), 19.0)

    assert point["vgs"] == pytest.approx(0.42, rel=1e-9)
    assert point["id_per_w"] == pytest.approx(10 ** -6.8, rel=1e-9)


def test_interpolation_out_of_range_is_none():
    assert gmid.interpolate_at_gm_id(synthetic_curve(), 21.0) is None
    assert gmid.interpolate_at_gm_id(synthetic_curve(), 9.0) is None


def test_parse_derive_interpolate_chain():
    rows = [[0.5, 1e-6, 2e-5], [0.6, 4e-6, 4e-5]]
    columns = gmid.parse_wrdata(wrdata_text(rows), VECTORS)
    ids, gm = columns[VECTORS[0]], columns[VECTORS[1]]
    curve = gmid.derive_curve(columns["v-sweep"], ids, gm, gds=gm / 100, vdsat=ids, vth=ids, cgg=ids)

    assert curve["gm_id"] == pytest.approx([20.0, 10.0])
    assert curve["id_per_w"] == pytest.approx([1e-6 / gmid.WIDTH_UM, 4e-6 / gmid.WIDTH_UM])
    assert curve["gm_gds"] == pytest.approx([100.0, 100.0])

    point = gmid.interpolate_at_gm_id(curve, 15.0)
    assert point["vgs"] == pytest.approx(0.55, rel=1e-9)
    assert point["id_per_w"] == pytest.approx(2e-6 / gmid.WIDTH_UM, rel=1e-9)


def test_derive_rejects_nonpositive_values():
    values = np.array([1e-6, 2e-6])
    with pytest.raises(gmid.SimulationError):
        gmid.derive_curve(values, values, values, np.array([1e-7, 0.0]), values, values, values)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep @n.xm0.nsg13_hv_nmos[ids]\n 0.5 1e-6\n",
    " v-sweep " + " ".join(VECTORS) + "\n",
    " v-sweep " + " ".join(VECTORS) + "\n 0.5 1e-6\n",
    " v-sweep " + " ".join(VECTORS) + "\n 0.5 1e-6 abc\n",
    " v-sweep " + " ".join(VECTORS) + "\n 0.5 1e-6 nan\n",
    "Error: no such vector @n.xm0.nsg13_hv_nmos[gm]\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(gmid.SimulationError):
        gmid.parse_wrdata(text, VECTORS)


def test_missing_output_raises(tmp_path):
    with pytest.raises(gmid.SimulationError, match="missing"):
        gmid.read_wrdata(tmp_path / "sweep.txt", VECTORS)


def test_log_check():
    gmid.check_log(CLEAN_LOG)

    with pytest.raises(gmid.SimulationError):
        gmid.check_log(CLEAN_LOG + "Error on line 267 or its substitute:\n")
    with pytest.raises(gmid.SimulationError):
        gmid.check_log(CLEAN_LOG + "Unknown model type psp103va - ignored\n")
    with pytest.raises(gmid.SimulationError):
        gmid.check_log("Doing analysis at TEMP = 27.000000\n")


def test_deck_has_single_thread_control_and_kit_instances():
    deck = gmid.deck_text("pmos", "ss", -40, (0.45, 10.0), Path("/kit/cornerMOShv.lib"))
    lines = deck.splitlines()

    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert ".lib /kit/cornerMOShv.lib mos_ss" in lines
    assert ".temp -40" in lines
    assert "XM1 d g vdd vdd sg13_hv_pmos w=10u l=10u ng=1" in lines
    assert "klu" not in deck.lower()
