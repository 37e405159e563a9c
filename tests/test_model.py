import math
import re
from collections import Counter
from pathlib import Path

import pytest

from rosterbias import model
from rosterbias.model import FitError, Model

RTRIM = dict(sheet=260.0, sheet_tc1=1.7e-4, sheet_tc2=4e-7, head=35.0, head_tc1=-9.5e-4, head_tc2=1e-7,
             ron=1.7, ron_tc=3.5e-3, ron_vc=-0.18, rtc=20.0, rtc_tc=3.5e-3)
GM = dict(gm_ref=7.7, gm_heat=-0.9, gm_heat2=0.3, gm_current=-0.2)


def reference(parameters):
    return Model(**{**parameters, "r_ref": 1.0}).resistance(16, 27)


TRUE = Model(**RTRIM, i_ref=5.0e-6, r_ref=0.0, alpha0=1.57, alpha1=-1.5e-4, beta=0.75, beta2=0.5,
             mirror_ratio=2.0, supply_coefficient=1e-3, **GM, noise_white=2e-23, noise_flicker=2.5e-19)
TRUE = Model(**{**TRUE.parameters(), "r_ref": reference(TRUE.parameters())})

# Hand values: contacts, switches and temperature terms off, alpha 1.5, m = 2, i_ref = 5 uA at R(16).
PLAIN = Model(sheet=260.0, sheet_tc1=0.0, sheet_tc2=0.0, head=0.0, head_tc1=0.0, head_tc2=0.0,
              ron=0.0, ron_tc=0.0, ron_vc=0.0, rtc=0.0, rtc_tc=0.0, i_ref=5e-6, r_ref=0.0,
              alpha0=1.5, alpha1=0.0, beta=0.0, beta2=0.0, mirror_ratio=2.0, supply_coefficient=0.0)
PLAIN = Model(**{**PLAIN.parameters(), "r_ref": reference(PLAIN.parameters())})


def rtrim_points(truth=TRUE):
    return [(code, tc, temp, vdd, truth.resistance(code, temp, vdd, tc))
            for code in (3, 13, 19, 29) for tc in (1, 3, 6) for temp in (-40, 27, 125) for vdd in (2.7, 3.3, 3.6)]


def core_points(truth=TRUE):
    points = []
    for code in (4, 12, 20, 28):
        for temp in (-40, 27, 125):
            branch = truth.branch_current(truth.resistance(code, temp), temp)
            points.append((code, temp, branch, truth.mirror_ratio * branch))
    return points


def supply_points(truth=TRUE):
    return [(20, temp, vdd, truth.output_current(20, temp, vdd))
            for temp in (-40, 27, 125) for vdd in (2.7, 3.3, 3.6)]


def gm_points(truth=TRUE):
    return [(temp, truth.output_current(code, temp), truth.gm(code, temp))
            for code in (4, 12, 20, 28) for temp in (-40, 27, 125)]


def noise_points(truth=TRUE):
    return [(frequency, truth.noise_density(frequency)) for frequency in (1, 10, 100, 1e3, 1e4, 1e5)]


def squares(code, tc):
    # by hand from the strips: shorts 0.52/0.5, longs 24.745/2, composites 0.5/0.63 + 2.925/2,
    # fixed 0.5/0.85 + 0.5/2, each width 6 nm wider in the body
    composites = (31 - code) / 2 + (1 / 7 if code < 16 else 0)
    return (8 * tc * 0.52 / 0.506 + (7 - tc) * 24.745 / 2.006 + composites * (0.5 / 0.636 + 2.925 / 2.006)
            + 0.5 / 0.856 + 0.5 / 2.006)


def heads(code, tc):
    composites = (31 - code) / 2 + (1 / 7 if code < 16 else 0)
    return 8 * tc * 2 / 0.5 + (7 - tc) * 2 / 2 + composites * (2 / 0.63 + 2 / 2) + 2 / 0.85 + 2 / 2


# EQUATIONS BY HAND

@pytest.mark.parametrize("code, tc", [(0, 0), (15, 4), (16, 4), (31, 7), (16, 0)])
def test_squares_and_heads(code, tc):
    assert model.squares_and_heads(code, tc) == pytest.approx((squares(code, tc), heads(code, tc)), rel=1e-12)


@pytest.mark.parametrize("code, tc", [(-1, 4), (32, 4), (2.5, 4), (True, 4), (16, -1), (16, 8), (16, 1.5)])
def test_codes_outside_refused(code, tc):
    with pytest.raises(ValueError):
        model.strip_counts(code, tc)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_output_current_by_hand(code):
    # contacts off: R is 260 ohm a square, I = 5 uA (R / R(16)) ** -1.5, doubled by the mirror
    ratio = squares(code, 4) / squares(16, 4)
    assert PLAIN.output_current(code, 27) == pytest.approx(10e-6 * ratio**-1.5, rel=1e-12)


def test_switch_terms_by_hand():
    # 31 value switches of 2 ohm and 20 ohm of TC switches, each 10% less at 3.6 V
    switched = Model(**{**PLAIN.parameters(), "ron": 2.0, "rtc": 20.0, "ron_vc": -0.1})
    expected = 260 * squares(31, 4) + (31 * 2 + 20) * 0.97
    assert switched.resistance(31, 27, 3.6) == pytest.approx(expected, rel=1e-12)


def test_contact_heads_by_hand():
    # 35 ohm um a head at 27 C, -950 ppm/K: at 125 C each head has 9.31% less
    headed = Model(**{**PLAIN.parameters(), "head": 35.0, "head_tc1": -9.5e-4})
    expected = 260 * squares(16, 4) + 35 * (1 - 0.0931) * heads(16, 4)
    assert headed.resistance(16, 125) == pytest.approx(expected, rel=1e-12)


def test_resistor_slope_by_hand():
    # body alone at +170 ppm/K: the slope is the body's at every code
    warm = Model(**{**PLAIN.parameters(), "sheet_tc1": 1.7e-4})
    assert warm.resistor_slope_ppmk(16, 0) == pytest.approx(170.0, rel=1e-9)
    assert warm.resistor_slope_ppmk(0, 7) == pytest.approx(170.0, rel=1e-9)


def test_tc_code_swaps_contacts_for_body():
    # a higher TC code puts more contact heads in the path, so R's slope falls
    slopes = [TRUE.resistor_slope_ppmk(16, tc) for tc in range(8)]
    assert all(later < earlier for earlier, later in zip(slopes, slopes[1:]))
    assert model.tc_step_ppmk(TRUE) == pytest.approx((slopes[0] - slopes[7]) / 7, rel=1e-12)


def test_supply_term_by_hand():
    # 1% a volt: 0.3 V above 3.3 V raises the output by 0.3%
    supplied = Model(**{**PLAIN.parameters(), "supply_coefficient": 0.01})
    assert supplied.output_current(16, 27, 3.6) == pytest.approx(10.03e-6, rel=1e-12)


def test_temperature_law_by_hand():
    # at 125 C the current carries (398.15 / 300.15) ** (0.75 + 0.5 ln(398.15 / 300.15))
    heated = Model(**{**PLAIN.parameters(), "beta": 0.75, "beta2": 0.5})
    heat = 398.15 / 300.15
    expected = heat ** (0.75 + 0.5 * math.log(heat))
    assert heated.branch_current(heated.r_ref, 125) / 5e-6 == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.2864, abs=1e-4)


def test_gm_law_by_hand():
    # gm / I = 7.7 / V at 10 uA and 27 C; at 125 C times (T / T_ref) ** (-0.9 + 0.3 h)
    replica = Model(**{**PLAIN.parameters(), **GM})
    assert replica.gm(16, 27) == pytest.approx(7.7 * 10e-6, rel=1e-12)
    heat = math.log(398.15 / 300.15)
    current = replica.output_current(16, 125)
    assert replica.gm(16, 125) == pytest.approx(7.7 * math.exp((-0.9 + 0.3 * heat) * heat) * current, rel=1e-12)


def test_noise_density_by_hand():
    # 2e-23 + 2.5e-19 / 1000 = 2.7e-22 A^2/Hz, 16.43 pA/rtHz
    assert TRUE.noise_density(1e3) == pytest.approx(16.432e-12, rel=1e-4)


def test_trim_fractions_by_hand():
    lsb, excess = PLAIN.trim_fractions()
    composite = 0.5 / 0.636 + 2.925 / 2.006
    assert lsb == pytest.approx(composite / 2 / squares(16, 4), rel=1e-12)
    assert excess == pytest.approx(composite / 7 / squares(16, 4), rel=1e-12)


def test_sheet_scaled_moves_the_body_only():
    scaled = TRUE.sheet_scaled(1.1)
    assert scaled.sheet == pytest.approx(1.1 * TRUE.sheet)
    assert scaled.head == TRUE.head


# FITS RECOVER A KNOWN MODEL

def test_fit_recovers_every_parameter():
    fitted = model.fit(rtrim_points(), core_points(), supply_points(), gm_points(), noise_points())
    for name, value in TRUE.parameters().items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6, abs=1e-15), name


def test_fit_tells_a_doubled_exponent():
    doubled = Model(**{**TRUE.parameters(), "alpha0": 3.0})
    fitted = model.fit(rtrim_points(), core_points(doubled), supply_points(), gm_points(), noise_points())
    assert fitted.alpha0 == pytest.approx(3.0, rel=1e-6)


def test_fit_tells_a_flat_gm():
    flat = Model(**{**TRUE.parameters(), "gm_heat": 0.0, "gm_heat2": 0.0, "gm_current": 0.0})
    assert model.fit_gm(gm_points(flat))["gm_heat"] == pytest.approx(0.0, abs=1e-9)


def test_fit_tells_a_halved_mirror():
    halved = Model(**{**TRUE.parameters(), "mirror_ratio": 1.0})
    rtrim = model.fit_rtrim(rtrim_points())
    assert model.fit_core(rtrim, core_points(halved))["mirror_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_fit_tells_the_sign_of_the_supply_term():
    falling = Model(**{**TRUE.parameters(), "supply_coefficient": -1e-3})
    assert model.fit_supply(TRUE, supply_points(falling))["supply_coefficient"] == pytest.approx(-1e-3, rel=1e-6)


# REFUSALS

def test_fit_needs_room_temperature():
    points = [point for point in rtrim_points() if point[2] != 27]
    with pytest.raises(FitError):
        model.fit_rtrim(points)


@pytest.mark.parametrize("garbled", [
    [],
    [(3, 4, 27, 3.3)],
    [(3, 4, 27, 3.3, float("nan"))],
    [(3, 4, 27, 3.3, float("inf"))],
])
def test_fit_refuses_garbled_rtrim_points(garbled):
    with pytest.raises(FitError):
        model.fit_rtrim(garbled)


def test_fit_refuses_too_few_core_points():
    rtrim = model.fit_rtrim(rtrim_points())
    with pytest.raises(FitError):
        model.fit_core(rtrim, core_points()[:3])


def test_fit_refuses_one_supply():
    points = [point for point in supply_points() if point[2] == 3.3]
    with pytest.raises(FitError):
        model.fit_supply(TRUE, points)


def test_fit_refuses_too_few_gm_points():
    with pytest.raises(FitError):
        model.fit_gm(gm_points()[:3])


def test_fit_refuses_zero_frequency():
    with pytest.raises(FitError):
        model.fit_noise([(0.0, 1e-11), (10.0, 1e-11), (100.0, 1e-11)])


# PRINTED PARAMETERS

def printed(truth=TRUE):
    return "\n".join(f"model_{name} = {value:.12g}" for name, value in truth.parameters().items())


def test_from_printed_reads_the_bench_lines():
    text = "trim_code = 17\n" + printed() + "\nmodel_lsb_fraction = 0.0134\n"
    assert model.from_printed(text).parameters() == pytest.approx(TRUE.parameters(), rel=1e-11)


def test_from_printed_refuses_a_missing_parameter():
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("model_beta2"))
    with pytest.raises(FitError, match="beta2"):
        model.from_printed(text)


@pytest.mark.parametrize("value", ["1.2.3", "nan", ""])
def test_from_printed_refuses_a_garbled_value(value):
    text = printed().replace("model_alpha0 = 1.57", f"model_alpha0 = {value}")
    with pytest.raises(FitError):
        model.from_printed(text)


# GEOMETRY AGAINST THE NETLIST

def test_strips_match_the_netlist():
    # every rppd of spice/rtrim.sp is one of the model's strips, in the model's counts
    netlist = (Path(__file__).resolve().parent.parent / "spice" / "rtrim.sp").read_text()
    drawn = Counter((float(w), float(l)) for w, l in re.findall(r"rppd w=([\d.]+)u l=([\d.]+)u", netlist))
    sizes = {size: kind for kind, size in model.STRIPS.items()}
    assert set(drawn) == set(sizes)
    expected = {"short": 8 * 7, "long": 7, "composite_short": 24, "composite_long": 24}
    expected.update(model.FIXED)
    assert {sizes[size]: count for size, count in drawn.items()} == expected
