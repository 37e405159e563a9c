import math
from dataclasses import dataclass, fields

import numpy as np

KELVIN = 273.15
T_REF = 27.0            # C
VDD_REF = 3.3           # V
TARGET = 10e-6          # A

# RTRIM IN UNITS
# R(code) counts equal rppd strips: a base of 29.5, half a unit a code below code 31, and a
# seventh of a unit more below the mid code (bit 4 is 8 units and a seventh).
N_BASE = 29.5
N_LSB = 0.5
N_EXCESS = 1 / 7
MID_CODE = 16
HIGHEST_CODE = 31


class FitError(ValueError):
    pass


# PARAMETERS
# name: (unit, source)
SOURCES = {
    "r_unit": ("ohm", "rtrim sweep: one strip, contacts included, at 27 C"),
    "r_tc1": ("1/K", "rtrim sweep: linear term of the strip over -40, 27 and 125 C"),
    "r_tc2": ("1/K^2", "rtrim sweep: square term of the strip over -40, 27 and 125 C"),
    "ron": ("ohm", "rtrim sweep: bit 0 switch on-resistance at 27 C and 3.3 V"),
    "ron_tc": ("1/K", "rtrim sweep: switch on-resistance against temperature"),
    "ron_vc": ("1/V", "rtrim sweep: switch on-resistance against supply"),
    "i_ref": ("A", "core sweep: branch current at r_ref and 27 C"),
    "r_ref": ("ohm", "R(16) of the fitted rtrim at 27 C and 3.3 V"),
    "alpha0": ("1", "core sweep: current exponent against R at 27 C"),
    "alpha1": ("1/K", "core sweep: change of the exponent with temperature"),
    "beta": ("1", "core sweep: current exponent against absolute temperature at 27 C"),
    "beta2": ("1", "core sweep: change of that exponent with the log of absolute temperature"),
    "mirror_ratio": ("1", "core sweep: IOUT0 over the branch current through rtrim at 3.3 V"),
    "supply_coefficient": ("1/V", "supply sweep: relative change of IOUT0 against VDD"),
    "noise_white": ("A^2/Hz", "noise sweep: white floor of IOUT0"),
    "noise_flicker": ("A^2", "noise sweep: flicker coefficient of IOUT0, density times frequency"),
}


@dataclass(frozen=True)
class Model:
    r_unit: float
    r_tc1: float
    r_tc2: float
    ron: float
    ron_tc: float
    ron_vc: float
    i_ref: float
    r_ref: float
    alpha0: float
    alpha1: float
    beta: float
    beta2: float
    mirror_ratio: float
    supply_coefficient: float
    noise_white: float = 0.0
    noise_flicker: float = 0.0

    # RTRIM
    def strip(self, temp):
        delta = temp - T_REF
        return self.r_unit * (1 + self.r_tc1 * delta + self.r_tc2 * delta**2)

    def switch(self, temp, vdd):
        return self.ron * (1 + self.ron_tc * (temp - T_REF)) * (1 + self.ron_vc * (vdd - VDD_REF))

    def resistance(self, code, temp, vdd=VDD_REF):
        return self.strip(temp) * strip_count(code) + code * self.switch(temp, vdd)

    # CORE
    def alpha(self, temp):
        return self.alpha0 + self.alpha1 * (temp - T_REF)

    def beta_at(self, temp):
        return self.beta + self.beta2 * math.log((temp + KELVIN) / (T_REF + KELVIN))

    def branch_current(self, resistance, temp):
        ratio = resistance / self.r_ref
        heat = (temp + KELVIN) / (T_REF + KELVIN)
        return self.i_ref * ratio ** (-self.alpha(temp)) * heat ** self.beta_at(temp)

    # OUTPUT
    def output_current(self, code, temp, vdd=VDD_REF):
        branch = self.branch_current(self.resistance(code, temp, vdd), temp)
        return self.mirror_ratio * branch * (1 + self.supply_coefficient * (vdd - VDD_REF))

    def output_error_pct(self, code, temp, vdd=VDD_REF):
        return (self.output_current(code, temp, vdd) / TARGET - 1) * 100

    # NOISE
    def noise_density(self, frequency):
        """Output current noise in A/rtHz."""
        return math.sqrt(self.noise_white + self.noise_flicker / frequency)

    # TRIM
    def trim_fractions(self, temp=T_REF, vdd=VDD_REF):
        """R_lsb and the excess below the mid code, each over R(16)."""
        mid = self.resistance(MID_CODE, temp, vdd)
        lsb = self.resistance(MID_CODE, temp, vdd) - self.resistance(MID_CODE + 1, temp, vdd)
        excess = self.strip(temp) * N_EXCESS
        return lsb / mid, excess / mid

    def parameters(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def strip_count(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= HIGHEST_CODE:
        raise ValueError(f"trim code {code!r} is outside 0..{HIGHEST_CODE}")
    count = N_BASE + (HIGHEST_CODE - code) * N_LSB
    if code < MID_CODE:
        count += N_EXCESS
    return count


# FITS
# Each takes the simulated points of one block sweep and returns the parameters that it sets.

def fit_rtrim(points):
    """points: (code, temp, vdd, resistance). Needs three temperatures and two supplies."""
    points = checked(points, 4, "rtrim")
    temps = sorted({point[1] for point in points})
    if len(temps) < 3 or T_REF not in temps:
        raise FitError(f"rtrim sweep needs 27 C and two more temperatures, got {temps}")

    # strip and switch at each temperature: R = strip N(code) + code (a + b (vdd - 3.3))
    strips, switches, slopes = [], [], []
    for temp in temps:
        rows = [point for point in points if point[1] == temp]
        design = [[strip_count(code), code, code * (vdd - VDD_REF)] for code, _, vdd, _ in rows]
        solution = solve(design, [row[3] for row in rows], f"rtrim at {temp} C")
        strips.append(solution[0])
        switches.append(solution[1])
        slopes.append(solution[2] / solution[1])

    # temperature laws
    delta = np.array(temps) - T_REF
    at_ref = temps.index(T_REF)
    r_unit = strips[at_ref]
    r_tc1, r_tc2 = solve(np.column_stack([delta, delta**2]), np.array(strips) / r_unit - 1, "strip law")
    ron = switches[at_ref]
    (ron_tc,) = solve(delta[:, None], np.array(switches) / ron - 1, "switch law")
    return dict(r_unit=r_unit, r_tc1=r_tc1, r_tc2=r_tc2, ron=ron, ron_tc=ron_tc,
                ron_vc=float(np.mean(slopes)))


def fit_core(rtrim, points):
    """points: (code, temp, branch current, output current), all at 3.3 V."""
    points = checked(points, 4, "core")
    partial = Model(**rtrim, i_ref=1.0, r_ref=1.0, alpha0=0.0, alpha1=0.0, beta=0.0, beta2=0.0,
                    mirror_ratio=1.0, supply_coefficient=0.0)
    r_ref = partial.resistance(MID_CODE, T_REF)

    # log I = log i_ref - (alpha0 + alpha1 dT) log(R / r_ref) + (beta + beta2 h) h, h = log(T / T_ref)
    design, logs = [], []
    for code, temp, branch, _ in points:
        spread = math.log(partial.resistance(code, temp) / r_ref)
        heat = math.log((temp + KELVIN) / (T_REF + KELVIN))
        design.append([1.0, -spread, -spread * (temp - T_REF), heat, heat**2])
        logs.append(math.log(branch))
    log_ref, alpha0, alpha1, beta, beta2 = solve(design, logs, "core")

    ratios = [output / branch for _, _, branch, output in points]
    return dict(i_ref=math.exp(log_ref), r_ref=r_ref, alpha0=alpha0, alpha1=alpha1, beta=beta,
                beta2=beta2, mirror_ratio=float(np.mean(ratios)))


def fit_supply(partial, points):
    """points: (code, temp, vdd, output current). The switches' own supply term is in partial."""
    points = checked(points, 4, "supply")
    partial = Model(**{**partial.parameters(), "supply_coefficient": 0.0})
    coefficients = []
    for temp in sorted({point[1] for point in points}):
        rows = [point for point in points if point[1] == temp]
        if len({row[2] for row in rows}) < 2:
            raise FitError(f"supply sweep at {temp} C has one supply")

        # output over what the mirror and the core give, against the supply
        ratios = [output / partial.output_current(code, temp, vdd) for code, temp, vdd, output in rows]
        slope, level = np.polyfit([row[2] - VDD_REF for row in rows], ratios, 1)
        coefficients.append(slope / level)
    return dict(supply_coefficient=float(np.mean(coefficients)))


def fit_noise(points):
    """points: (frequency, density in A/rtHz). S = white + flicker / f, fitted in relative terms."""
    points = checked(points, 2, "noise")
    frequencies = np.array([point[0] for point in points])
    power = np.array([point[1] for point in points]) ** 2
    if np.any(frequencies <= 0):
        raise FitError("noise sweep has a frequency at or below zero")

    # each point weighted by its own power, so that the floor and the low end count alike
    design = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) / power[:, None]
    white, flicker = solve(design, np.ones_like(power), "noise")
    return dict(noise_white=white, noise_flicker=flicker)


def fit(rtrim_points, core_points, supply_points, noise_points):
    rtrim = fit_rtrim(rtrim_points)
    partial = Model(**rtrim, **fit_core(rtrim, core_points), supply_coefficient=0.0)
    return Model(**{**partial.parameters(), **fit_supply(partial, supply_points), **fit_noise(noise_points)})


def checked(points, width, what):
    points = [tuple(point) for point in points]
    if not points:
        raise FitError(f"no {what} points")
    for point in points:
        if len(point) != width or not all(np.isfinite(value) for value in point):
            raise FitError(f"{what} point {point!r} is not {width} finite numbers")
    return points


def solve(design, values, what):
    design = np.asarray(design, dtype=float)
    values = np.asarray(values, dtype=float)
    if design.shape[0] < design.shape[1]:
        raise FitError(f"{what}: {design.shape[0]} points for {design.shape[1]} parameters")
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise FitError(f"{what}: the points do not fix every parameter")
    return [float(value) for value in solution]


# PRINTED PARAMETERS
# The model bench prints each parameter as "model_NAME = value".

def from_printed(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("model_"):
            continue
        try:
            found[name[len("model_"):]] = float(value)
        except ValueError:
            raise FitError(f"unreadable parameter line: {line.strip()}") from None

    names = [field.name for field in fields(Model)]
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"parameters missing from the model run: {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"parameters not finite: {', '.join(bad)}")
    return Model(**values)
