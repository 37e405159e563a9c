import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure, model

FIXTURES = Path(__file__).resolve().parent

# SWEEPS
# The fits use codes and temperatures of their own, so the comparison grid judges the
# model between them (0 and 85 C) and at codes that no fit saw.
RTRIM_CODES = [3, 13, 19, 29]
RTRIM_TEMPS = [-40, 27, 125]
RTRIM_SUPPLIES = [2.7, 3.3, 3.6]
TEST_CURRENT = 5e-6
CORE_CODES = [4, 12, 20, 28]
CORE_TEMPS = [-40, 27, 125]
SUPPLY_CODE = 20
SUPPLY_STEPS = [2.7, 3.6]
GRID_CODES = [0, 8, 16, 24, 31]
GRID_TEMPS = [-40, 0, 85, 125]
GRID_SUPPLIES = [2.7, 3.6]

# WINDOWS
# The core starts in the first window. A step of eight codes or of the supply settles with a
# time constant of about 2 us, so the average over the last 3 us of a window reads within
# 0.05% of what 40 us windows read.
FIRST_WINDOW = 25e-6
WINDOW = 12e-6
AVERAGE = 3e-6

# NOISE
NOISE_DECADES = 5
NOISE_PER_DECADE = 2


def label(number):
    return f"{number:g}".replace("-", "m").replace(".", "p")


def schedule_sources(windows):
    """PWL supply and trim bits for a list of (code, vdd) windows; returns (sources, ends)."""
    ends = [FIRST_WINDOW + WINDOW * index for index in range(len(windows))]
    supply = [(0.0, 0.0), (1e-6, windows[0][1])]
    bits = [[(0.0, (windows[0][0] >> bit) & 1)] for bit in range(5)]
    for (before, after), start in zip(zip(windows, windows[1:]), ends):
        if after[1] != before[1]:
            supply += [(start, before[1]), (start + 1e-6, after[1])]
        for bit in range(5):
            old, new = (before[0] >> bit) & 1, (after[0] >> bit) & 1
            if new != old:
                bits[bit] += [(start, old), (start + 1e-9, new)]

    def pwl(points):
        return " ".join(f"{time:.6g} {value:g}" for time, value in points)

    lines = [f"VSUP sup 0 pwl({pwl(supply)})", "RSUP sup vdd 1", "CSUP vdd 0 1n"]
    for bit in range(5):
        # a 1 follows the supply through 1 kohm, as at the product's pins
        lines += [f"VB{bit} b{bit} 0 pwl({pwl(bits[bit])})",
                  f"BT{bit} t{bit}s 0 v = v(sup) * v(b{bit})",
                  f"RT{bit} t{bit}s t{bit} 1k"]
    return "\n".join(lines), ends


def windowed_run(env, stem, title, wiring, windows, temps, probes):
    """One transient a temperature over the windows; returns {(temp, window): [probe currents]}."""
    sources, ends = schedule_sources(windows)
    body = "\n".join([".param vdd=3.3 code=16", sources, wiring,
                      f".include {FIXTURES / 'next_stages.inc'}"])

    control = ["save " + " ".join(f"i({probe})" for probe in probes)]
    for temp in temps:
        control += [f"option temp={temp}", f"tran 20n {ends[-1]:.6g} 0 200n"]
        for index, end in enumerate(ends):
            for probe in probes:
                name = f"{probe}_t{label(temp)}_w{index}"
                control += [f"meas tran {name} avg i({probe}) from={end - AVERAGE:.6g} to={end:.6g}",
                            f'echo "{name} = $&{name}"']
    log = bench.run_ngspice(bench.deck(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], body,
                                       "\n".join(control)), env["SIGNOFF_DIR"], stem)

    currents = {}
    for temp in temps:
        for index in range(len(ends)):
            names = [f"{probe}_t{label(temp)}_w{index}" for probe in probes]
            currents[temp, index] = bench.figures(log, names)
    return currents


def rtrim_sweep(env):
    body = "\n".join([
        ".param vdd=3.3 code=16",
        "VSUP sup 0 {vdd}",
        f".include {FIXTURES / 'trim_pins.inc'}",
        "XTRIM sup 0 rtop t4 t3 t2 t1 t0 rtrim",
        f"ITEST 0 rtop {TEST_CURRENT:g}",
    ])
    control, keys = ["save v(rtop)"], []
    for temp in RTRIM_TEMPS:
        for vdd in RTRIM_SUPPLIES:
            for code in RTRIM_CODES:
                name = f"r_c{code}_t{label(temp)}_v{label(vdd)}"
                control += [f"alterparam vdd={vdd}", f"alterparam code={code}", "reset",
                            f"option temp={temp}", "op", f"let {name} = v(rtop) / {TEST_CURRENT:g}",
                            f'echo "{name} = $&{name}"']
                keys.append((code, temp, vdd, name))
    log = bench.run_ngspice(bench.deck("rtrim sweep", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       body, "\n".join(control)), env["SIGNOFF_DIR"], "model_rtrim")
    values = bench.figures(log, [key[3] for key in keys])
    return [(code, temp, vdd, value) for (code, temp, vdd, _), value in zip(keys, values)]


def core_sweep(env):
    # The blocks wired as in the top, with an ammeter between the core and rtrim.
    wiring = "\n".join([
        "XCORE vdd 0 pg pc kick rtop core",
        "VRT rtop rtop_trim 0",
        "XTRIM vdd 0 rtop_trim t4 t3 t2 t1 t0 rtrim",
        "XSTART vdd 0 pg pc kick startup",
        "XMIRROR vdd pg pc o0 o1 o2 o3 mirror",
        "XROUTES 0 pg pc kick rtop routes",
    ])
    # small steps only: up the codes, then the supply steps at code 20, then the top code
    windows = [(code, 3.3) for code in CORE_CODES if code <= SUPPLY_CODE]
    windows += [(SUPPLY_CODE, vdd) for vdd in SUPPLY_STEPS]
    windows += [(code, 3.3) for code in CORE_CODES if code > SUPPLY_CODE]
    currents = windowed_run(env, "model_core", "core sweep", wiring, windows, CORE_TEMPS, ["vrt", "vm0"])

    core, supply = [], []
    for temp in CORE_TEMPS:
        for index, (code, vdd) in enumerate(windows):
            branch, output = currents[temp, index]
            if vdd == 3.3:
                core.append((code, temp, branch, output))
            if code == SUPPLY_CODE:
                supply.append((code, temp, vdd, output))
    return core, supply


def noise_sweep(env):
    body = "\n".join([
        f".param vdd={env['SIGNOFF_VDD']} code=16",
        "VSUP sup 0 dc {vdd} ac 1", "RSUP sup vdd 1", "CSUP vdd 0 1n",
        f".include {FIXTURES / 'trim_pins.inc'}",
        "XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 rosterbias",
        f".include {FIXTURES / 'next_stages.inc'}",
        # one volt per ampere of IOUT0
        "HSENSE nout 0 VM0 1", "RSENSE nout 0 1G",
        f".include {FIXTURES / 'running_state.inc'}",
    ])
    points = NOISE_DECADES * NOISE_PER_DECADE + 1
    control = ["op", "let i_out = i(vm0)", 'echo "noise_iout0 = $&i_out"',
               f"noise v(nout) vsup dec {NOISE_PER_DECADE} 1 {10**NOISE_DECADES}", "setplot noise1"]
    for index in range(points):
        control += [f"let f{index} = frequency[{index}]", f"let n{index} = onoise_spectrum[{index}]",
                    f'echo "noise_f{index} = $&f{index}"', f'echo "noise_n{index} = $&n{index}"']
    log = bench.run_ngspice(bench.deck("noise sweep", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       body, "\n".join(control)), env["SIGNOFF_DIR"], "model_noise")
    (running,) = bench.figures(log, ["noise_iout0"])
    frequencies = bench.figures(log, [f"noise_f{index}" for index in range(points)])
    densities = bench.figures(log, [f"noise_n{index}" for index in range(points)])
    return running, list(zip(frequencies, densities))


def grid_run(env):
    wiring = "XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 rosterbias"
    # up the codes at the low supply and down them at the high one, so that no window
    # follows a large step
    low, high = GRID_SUPPLIES
    windows = [(code, low) for code in GRID_CODES] + [(code, high) for code in reversed(GRID_CODES)]
    currents = windowed_run(env, "model_grid", "comparison grid", wiring, windows, GRID_TEMPS,
                            ["vm0", "vm1", "vm2", "vm3"])
    return [(code, temp, vdd, currents[temp, index])
            for temp in GRID_TEMPS for index, (code, vdd) in enumerate(windows)]


def main():
    env = bench.environment()

    # BLOCK SWEEPS AND FIT
    rtrim_points = rtrim_sweep(env)
    core_points, supply_points = core_sweep(env)
    noise_running, noise_points = noise_sweep(env)
    fitted = model.fit(rtrim_points, core_points, supply_points, noise_points)
    for name, value in fitted.parameters().items():
        print(f"model_{name} = {value:.6g}")
    lsb, excess = fitted.trim_fractions()
    print(f"model_lsb_fraction = {lsb:.6g}")
    print(f"model_excess_fraction = {excess:.6g}")
    print(f"model_in_1k_pa = {fitted.noise_density(1e3) * 1e12:.6g}")

    # MODEL AGAINST THE TOP
    worst, running = 0.0, noise_running > bench.OUTPUT_FLOOR
    for code, temp, vdd, outputs in grid_run(env):
        predicted = fitted.output_current(code, temp, vdd)
        # against the model's own figure
        error = measure.worst_error_pct(outputs, predicted)
        print(f"grid_c{code}_t{label(temp)}_v{label(vdd)}_ua = {outputs[0] * 1e6:.6g}")
        print(f"grid_c{code}_t{label(temp)}_v{label(vdd)}_model_ua = {predicted * 1e6:.6g}")
        running = running and min(outputs) > bench.OUTPUT_FLOOR
        worst = max(worst, error)
    running = running and min(point[3] for point in core_points) > bench.OUTPUT_FLOOR

    # DEAD CORE FLOOR
    if not running:
        worst = 1000
    print(f"iout_error_pct = {worst:.6g}")


if __name__ == "__main__":
    main()
