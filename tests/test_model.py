import math

import pytest

from rosterbias import model
from rosterbias.model import FitError, Model

TRUE = Model(r_unit=449.0, r_tc1=9e-5, r_tc2=4e-7, ron=1.7, ron_tc=3.5e-3, ron_vc=-0.18,
             i_ref=5.0e-6, r_ref=37 * 449.0 + 16 * 1.7, alpha0=1.5, alpha1=-1.5e-4, beta=0.75, beta2=0.5,
             mirror_ratio=2.0, supply_coefficient=1e-3, noise_white=2e-23, noise_flicker=2.5e-19)

# Hand values: no temperature or switch terms, alpha 1.5, m = 2 and i_ref = 5 uA at R(16).
PLAIN = Model(r_unit=449.0, r_tc1=0.0, r_tc2=0.0, ron=0.0, ron_tc=0.0, ron_vc=0.0,
              i_ref=5e-6, r_ref=37 * 449.0, alpha0=1.5, alpha1=0.0, beta=0.0, beta2=0.0,
              mirror_ratio=2.0, supply_coefficient=0.0)


def rtrim_points(truth=TRUE):
    return [(code, temp, vdd, truth.resistance(code, temp, vdd))
            for code in (3, 13, 19, 29) for temp in (-40, 27, 125) for vdd in (2.7, 3.3, 3.6)]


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


def noise_points(truth=TRUE):
    return [(frequency, truth.noise_density(frequency)) for frequency in (1, 10, 100, 1e3, 1e4, 1e5)]


# EQUATIONS BY HAND

@pytest.mark.parametrize("code, units", [(0, 45 + 1 / 7), (15, 37.5 + 1 / 7), (16, 37.0), (31, 29.5)])
def test_strip_count(code, units):
    # 29.5 + (31 - code) / 2, and a seventh more below code 16
    assert model.strip_count(code) == pytest.approx(units, abs=1e-12)


@pytest.mark.parametrize("code", [-1, 32, 2.5, True])
def test_strip_count_refuses_bad_code(code):
    with pytest.raises(ValueError):
        model.strip_count(code)


@pytest.mark.parametrize("code, current", [
    (16, 10e-6),
    # (37 / 29.5) ** 1.5 = 1.40467
    (31, 14.0467e-6),
    # (37 / 45.142857) ** 1.5 = 0.74203
    (0, 7.4203e-6),
])
def test_output_current_by_hand(code, current):
    assert PLAIN.output_current(code, 27) == pytest.approx(current, rel=1e-4)


def test_switch_term_by_hand():
    # 31 switches of 2 ohm, 10% less at 3.6 V: R(31) = 29.5 * 449 + 31 * 2 * 0.97
    switched = Model(**{**PLAIN.parameters(), "ron": 2.0, "ron_vc": -0.1})
    assert switched.resistance(31, 27, 3.6) == pytest.approx(29.5 * 449 + 31 * 2 * 0.97, abs=1e-9)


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


def test_noise_density_by_hand():
    # 2e-23 + 2.5e-19 / 1000 = 2.7e-22 A^2/Hz, 16.43 pA/rtHz
    assert TRUE.noise_density(1e3) == pytest.approx(16.432e-12, rel=1e-4)


def test_trim_fractions_by_hand():
    lsb, excess = PLAIN.trim_fractions()
    assert lsb == pytest.approx(0.5 / 37, rel=1e-12)
    assert excess == pytest.approx((1 / 7) / 37, rel=1e-12)


# FITS RECOVER A KNOWN MODEL

def test_fit_recovers_every_parameter():
    fitted = model.fit(rtrim_points(), core_points(), supply_points(), noise_points())
    for name, value in TRUE.parameters().items():
        if name == "r_ref":
            assert fitted.r_ref == pytest.approx(TRUE.resistance(16, 27), rel=1e-9)
        else:
            assert getattr(fitted, name) == pytest.approx(value, rel=1e-6, abs=1e-15), name


def test_fit_tells_a_doubled_exponent():
    doubled = Model(**{**TRUE.parameters(), "alpha0": 3.0})
    fitted = model.fit(rtrim_points(), core_points(doubled), supply_points(), noise_points())
    assert fitted.alpha0 == pytest.approx(3.0, rel=1e-6)


def test_fit_tells_a_halved_mirror():
    halved = Model(**{**TRUE.parameters(), "mirror_ratio": 1.0})
    rtrim = model.fit_rtrim(rtrim_points())
    assert model.fit_core(rtrim, core_points(halved))["mirror_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_fit_tells_the_sign_of_the_supply_term():
    falling = Model(**{**TRUE.parameters(), "supply_coefficient": -1e-3})
    assert model.fit_supply(TRUE, supply_points(falling))["supply_coefficient"] == pytest.approx(-1e-3, rel=1e-6)


# REFUSALS

def test_fit_needs_room_temperature():
    points = [point for point in rtrim_points() if point[1] != 27]
    with pytest.raises(FitError):
        model.fit_rtrim(points)


@pytest.mark.parametrize("garbled", [
    [],
    [(3, 27, 3.3)],
    [(3, 27, 3.3, float("nan"))],
    [(3, 27, 3.3, float("inf"))],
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
    text = printed().replace("model_alpha0 = 1.5", f"model_alpha0 = {value}")
    with pytest.raises(FitError):
        model.from_printed(text)
