import math
from dataclasses import dataclass, fields

import numpy as np

KELVIN = 273.15
T_REF = 27.0            # C
T_HOT = 125.0           # C, the hot insertion
VDD_REF = 3.3           # V
TARGET = 10e-6          # A
MID_CODE = 16
HIGHEST_CODE = 31
MID_TC = 4
HIGHEST_TC = 7

# RTRIM GEOMETRY
# Strips as drawn, (width, length) in um. A strip is sheet * l / (w + bias) of body and two
# contact heads of head / w each. Every TC bit swaps 2^b pairs, one long strip against eight short
# ones; a value composite is one strip of each composite kind in series, R_lsb is half a
# composite, and bit 4 carries a seventh of a composite more below the mid code.
STRIPS = {
    "short": (0.5, 0.52),
    "long": (2.0, 24.745),
    "composite_short": (0.63, 0.5),
    "composite_long": (2.0, 2.925),
    "fixed_short": (0.85, 0.5),
    "fixed_long": (2.0, 0.5),
}
SHORTS_PER_LONG = 8
WIDTH_BIAS = 0.006      # um, the kit's rppd body is this much wider than drawn
FIXED = {"fixed_short": 1, "fixed_long": 1}     # strips in series outside both trims
EXCESS_COMPOSITES = 1 / 7


class FitError(ValueError):
    pass


def check_codes(code, tc):
    for value, highest, what in ((code, HIGHEST_CODE, "trim code"), (tc, HIGHEST_TC, "TC code")):
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= highest:
            raise ValueError(f"{what} {value!r} is outside 0..{highest}")
    return int(code), int(tc)


def strip_counts(code, tc):
    """Strips of each kind in the path from RTOP to VSS, a parallel pair counting a half."""
    code, tc = check_codes(code, tc)
    counts = {kind: 0.0 for kind in STRIPS}
    for kind, count in FIXED.items():
        counts[kind] += count

    # TC groups: bit b on puts 2^b x 8 shorts in the path, off 2^b longs
    swapped = tc
    counts["short"] += SHORTS_PER_LONG * swapped
    counts["long"] += HIGHEST_TC - swapped

    # value segment: (31 - code) half composites, and the excess below the mid code
    composites = (HIGHEST_CODE - code) / 2
    if code < MID_CODE:
        composites += EXCESS_COMPOSITES
    counts["composite_short"] += composites
    counts["composite_long"] += composites
    return counts


def squares_and_heads(code, tc):
    """Body squares and contact heads (1/um, to be multiplied by the head's ohm um) in the path."""
    counts = strip_counts(code, tc)
    squares = sum(count * STRIPS[kind][1] / (STRIPS[kind][0] + WIDTH_BIAS) for kind, count in counts.items())
    heads = sum(count * 2 / STRIPS[kind][0] for kind, count in counts.items())
    return squares, heads


# PARAMETERS
# name: (unit, source)
SOURCES = {
    "sheet": ("ohm/sq", "rtrim sweep: body sheet resistance at 27 C"),
    "sheet_tc1": ("1/K", "rtrim sweep: linear term of the body over -40, 27 and 125 C"),
    "sheet_tc2": ("1/K^2", "rtrim sweep: square term of the body"),
    "head": ("ohm um", "rtrim sweep: one contact head times strip width at 27 C"),
    "head_tc1": ("1/K", "rtrim sweep: linear term of the heads"),
    "head_tc2": ("1/K^2", "rtrim sweep: square term of the heads"),
    "ron": ("ohm", "rtrim sweep: value bit 0 switch on-resistance at 27 C and 3.3 V"),
    "ron_tc": ("1/K", "rtrim sweep: value switch on-resistance against temperature"),
    "ron_vc": ("1/V", "rtrim sweep: switch on-resistance against supply"),
    "rtc": ("ohm", "rtrim sweep: the three TC switches in the path at 27 C and 3.3 V"),
    "rtc_tc": ("1/K", "rtrim sweep: TC switch on-resistance against temperature"),
    "i_ref": ("A", "core sweep: branch current at r_ref and 27 C"),
    "r_ref": ("ohm", "R(16, TC 4) of the fitted rtrim at 27 C and 3.3 V"),
    "alpha0": ("1", "core sweep: current exponent against R at 27 C"),
    "alpha1": ("1/K", "core sweep: change of the exponent with temperature"),
    "beta": ("1", "core sweep: current exponent against absolute temperature at 27 C"),
    "beta2": ("1", "core sweep: change of that exponent with the log of absolute temperature"),
    "mirror_ratio": ("1", "core sweep: IOUT0 over the branch current through rtrim at 3.3 V"),
    "supply_coefficient": ("1/V", "supply sweep: relative change of IOUT0 against VDD"),
    "gm_ref": ("1/V", "gm sweep: the replica's gm over IOUT0 at 10 uA and 27 C"),
    "gm_heat": ("1", "gm sweep: exponent of gm / IOUT0 against absolute temperature"),
    "gm_heat2": ("1", "gm sweep: change of that exponent with the log of absolute temperature"),
    "gm_current": ("1", "gm sweep: exponent of gm / IOUT0 against IOUT0"),
    "noise_white": ("A^2/Hz", "noise sweep: white floor of IOUT0"),
    "noise_flicker": ("A^2", "noise sweep: flicker coefficient of IOUT0, density times frequency"),
}


@dataclass(frozen=True)
class Model:
    sheet: float
    sheet_tc1: float
    sheet_tc2: float
    head: float
    head_tc1: float
    head_tc2: float
    ron: float
    ron_tc: float
    ron_vc: float
    rtc: float
    rtc_tc: float
    i_ref: float
    r_ref: float
    alpha0: float
    alpha1: float
    beta: float
    beta2: float
    mirror_ratio: float
    supply_coefficient: float
    gm_ref: float = 0.0
    gm_heat: float = 0.0
    gm_heat2: float = 0.0
    gm_current: float = 0.0
    noise_white: float = 0.0
    noise_flicker: float = 0.0

    # RTRIM
    def body(self, temp):
        delta = temp - T_REF
        return self.sheet * (1 + self.sheet_tc1 * delta + self.sheet_tc2 * delta**2)

    def contact(self, temp):
        delta = temp - T_REF
        return self.head * (1 + self.head_tc1 * delta + self.head_tc2 * delta**2)

    def switch(self, temp, vdd):
        return self.ron * (1 + self.ron_tc * (temp - T_REF)) * (1 + self.ron_vc * (vdd - VDD_REF))

    def tc_switches(self, temp, vdd):
        return self.rtc * (1 + self.rtc_tc * (temp - T_REF)) * (1 + self.ron_vc * (vdd - VDD_REF))

    def resistance(self, code, temp, vdd=VDD_REF, tc=MID_TC):
        squares, heads = squares_and_heads(code, tc)
        return (self.body(temp) * squares + self.contact(temp) * heads
                + code * self.switch(temp, vdd) + self.tc_switches(temp, vdd))

    def resistor_slope_ppmk(self, code=MID_CODE, tc=MID_TC, cold=T_REF, hot=T_HOT):
        """R's slope from cold to hot over R at 27 C, in ppm/K."""
        rise = self.resistance(code, hot, tc=tc) - self.resistance(code, cold, tc=tc)
        return rise / self.resistance(code, T_REF, tc=tc) / (hot - cold) * 1e6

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
    def output_current(self, code, temp, vdd=VDD_REF, tc=MID_TC):
        branch = self.branch_current(self.resistance(code, temp, vdd, tc), temp)
        return self.mirror_ratio * branch * (1 + self.supply_coefficient * (vdd - VDD_REF))

    def output_error_pct(self, code, temp, vdd=VDD_REF, tc=MID_TC):
        return (self.output_current(code, temp, vdd, tc) / TARGET - 1) * 100

    # REPLICA GM
    def gm_per_ampere(self, current, temp):
        heat = math.log((temp + KELVIN) / (T_REF + KELVIN))
        return self.gm_ref * math.exp((self.gm_heat + self.gm_heat2 * heat) * heat) * (current / TARGET) ** self.gm_current

    def gm(self, code, temp, vdd=VDD_REF, tc=MID_TC):
        current = self.output_current(code, temp, vdd, tc)
        return self.gm_per_ampere(current, temp) * current

    # NOISE
    def noise_density(self, frequency):
        """Output current noise in A/rtHz."""
        return math.sqrt(self.noise_white + self.noise_flicker / frequency)

    # TRIM
    def trim_fractions(self, temp=T_REF, vdd=VDD_REF):
        """R_lsb and the excess below the mid code, each over R(16), at TC code 4."""
        mid = self.resistance(MID_CODE, temp, vdd)
        lsb = mid - self.resistance(MID_CODE + 1, temp, vdd)
        excess = self.resistance(MID_CODE - 1, temp, vdd) - mid - lsb
        return lsb / mid, excess / mid

    def sheet_scaled(self, ratio):
        """The same part with its body sheet resistance scaled, as the rppd corners move it."""
        return Model(**{**self.parameters(), "sheet": self.sheet * ratio})

    def parameters(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


# FITS
# Each takes the simulated points of one block sweep and returns the parameters that it sets.

def fit_rtrim(points):
    """points: (code, tc, temp, vdd, resistance). Needs three temperatures and two supplies."""
    points = checked(points, 5, "rtrim")
    temps = sorted({point[2] for point in points})
    if len(temps) < 3 or T_REF not in temps:
        raise FitError(f"rtrim sweep needs 27 C and two more temperatures, got {temps}")

    # at each temperature: R = body sq + contact h + code ron (1 + vc dV) + rtc (1 + vc dV)
    bodies, contacts, switches, tc_switches, coefficients = [], [], [], [], []
    for temp in temps:
        rows = [point for point in points if point[2] == temp]
        design = []
        for code, tc, _, vdd, _ in rows:
            squares, heads = squares_and_heads(code, tc)
            design.append([squares, heads, code, code * (vdd - VDD_REF), 1.0, vdd - VDD_REF])
        solution = solve(design, [row[4] for row in rows], f"rtrim at {temp} C")
        bodies.append(solution[0])
        contacts.append(solution[1])
        switches.append(solution[2])
        tc_switches.append(solution[4])
        coefficients.append(solution[3] / solution[2])

    # temperature laws
    delta = np.array(temps) - T_REF
    at_ref = temps.index(T_REF)
    square_law = np.column_stack([delta, delta**2])
    sheet, head, ron, rtc = bodies[at_ref], contacts[at_ref], switches[at_ref], tc_switches[at_ref]
    sheet_tc1, sheet_tc2 = solve(square_law, np.array(bodies) / sheet - 1, "body law")
    head_tc1, head_tc2 = solve(square_law, np.array(contacts) / head - 1, "contact law")
    (ron_tc,) = solve(delta[:, None], np.array(switches) / ron - 1, "switch law")
    (rtc_tc,) = solve(delta[:, None], np.array(tc_switches) / rtc - 1, "TC switch law")
    return dict(sheet=sheet, sheet_tc1=sheet_tc1, sheet_tc2=sheet_tc2, head=head, head_tc1=head_tc1,
                head_tc2=head_tc2, ron=ron, ron_tc=ron_tc, ron_vc=float(np.mean(coefficients)),
                rtc=rtc, rtc_tc=rtc_tc)


def fit_core(rtrim, points):
    """points: (code, temp, branch current, output current), all at 3.3 V and TC code 4."""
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


def fit_gm(points):
    """points: (temp, output current, replica gm).
    log(gm / I) = log gm_ref + (heat + heat2 h) h + current log(I / 10 uA), h = log(T / T_ref)."""
    points = checked(points, 3, "gm")
    design, logs = [], []
    for temp, current, gm in points:
        heat = math.log((temp + KELVIN) / (T_REF + KELVIN))
        design.append([1.0, heat, heat**2, math.log(current / TARGET)])
        logs.append(math.log(gm / current))
    log_ref, heat, heat2, current = solve(design, logs, "gm")
    return dict(gm_ref=math.exp(log_ref), gm_heat=heat, gm_heat2=heat2, gm_current=current)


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


def fit(rtrim_points, core_points, supply_points, gm_points, noise_points):
    rtrim = fit_rtrim(rtrim_points)
    partial = Model(**rtrim, **fit_core(rtrim, core_points), supply_coefficient=0.0)
    return Model(**{**partial.parameters(), **fit_supply(partial, supply_points), **fit_gm(gm_points),
                    **fit_noise(noise_points)})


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


# TC TRIM DESIGN FIGURES
# What the production procedure needs from the model, all at value code 16 unless named.

def tc_step_ppmk(fitted, sheet_ratio=1.0):
    """Mean fall of R's 27 to 125 C slope for each TC code up."""
    part = fitted.sheet_scaled(sheet_ratio)
    return (part.resistor_slope_ppmk(tc=0) - part.resistor_slope_ppmk(tc=HIGHEST_TC)) / HIGHEST_TC


def centre_ppmk(fitted, temps=tuple(range(-40, 126, 5)), code=MID_CODE):
    """R's 27 to 125 C slope at which the replica's gm spreads least over temps. The TC code is
    taken as continuous, R interpolated between neighbouring codes, on a grid of 0.01 code."""
    def resistance(tc, temp):
        lower = min(int(tc), HIGHEST_TC - 1)
        share = tc - lower
        return ((1 - share) * fitted.resistance(code, temp, tc=lower)
                + share * fitted.resistance(code, temp, tc=lower + 1))

    def gm(tc, temp):
        current = fitted.mirror_ratio * fitted.branch_current(resistance(tc, temp), temp)
        return fitted.gm_per_ampere(current, temp) * current

    def spread(tc):
        room = gm(tc, T_REF)
        return max(abs(gm(tc, temp) / room - 1) for temp in temps)

    best = min(np.linspace(0, HIGHEST_TC, 100 * HIGHEST_TC + 1), key=spread)
    return float((resistance(best, T_HOT) - resistance(best, T_REF)) / resistance(best, T_REF) / (T_HOT - T_REF) * 1e6)


def value_slope_ppmk(fitted):
    """Change of R's 27 to 125 C slope for each value code up, at TC code 4."""
    return (fitted.resistor_slope_ppmk(code=HIGHEST_CODE) - fitted.resistor_slope_ppmk(code=0)) / HIGHEST_CODE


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
