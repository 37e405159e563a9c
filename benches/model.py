import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure, model

FIXTURES = Path(__file__).resolve().parent

# SWEEPS
# The fits use codes and temperatures of their own, so the comparison grid judges the
# model between them (0 and 85 C) and at codes that no fit saw.
RTRIM_CODES = [3, 13, 19, 29]
RTRIM_TCS = [1, 3, 6]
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
GRID_TC_CODES = [0, 16, 31]    # at TC codes 0 and 7
GRID_TC_TEMPS = [-40, 125]

# the replica of IOUT0, XR0A and XR0B of next_stages.inc
REPLICA_GM = ("gm_replica", "@n.xr0a.nsg13_hv_nmos[gm] + @n.xr0b.nsg13_hv_nmos[gm]")

# NOISE
NOISE_DECADES = 5
NOISE_PER_DECADE = 2


def rtrim_sweep(env):
    body = "\n".join([
        ".param vdd=3.3 code=16 tc=4",
        "VSUP sup 0 {vdd}",
        f".include {FIXTURES / 'trim_pins.inc'}",
        f".include {FIXTURES / 'tc_pins.inc'}",
        "XTRIM sup 0 rtop t4 t3 t2 t1 t0 c2 c1 c0 rtrim",
        f"ITEST 0 rtop {TEST_CURRENT:g}",
        # as in benches/tc.sp: the extracted rtrim's operating point needs a shunt on every node
        ".option rshunt=1e12",
        # and starting values for RTOP and the TC switch gates
        ".nodeset v(rtop)=0.14",
        f".include {FIXTURES / 'tc_gates.inc'}",
    ])
    control, keys = ["save v(rtop)"], []
    for temp in RTRIM_TEMPS:
        for vdd in RTRIM_SUPPLIES:
            for code in RTRIM_CODES:
                for tc in RTRIM_TCS:
                    name = f"r_c{code}_tc{tc}_t{bench.label(temp)}_v{bench.label(vdd)}"
                    control += [f"alterparam vdd={vdd}", f"alterparam code={code}", f"alterparam tc={tc}",
                                "reset", f"option temp={temp}", "op",
                                f"let {name} = v(rtop) / {TEST_CURRENT:g}", f'echo "{name} = $&{name}"']
                    keys.append((code, tc, temp, vdd, name))
    log = bench.run_ngspice(bench.deck("rtrim sweep", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       body, "\n".join(control)), env["SIGNOFF_DIR"], "model_rtrim")
    values = bench.figures(log, [key[4] for key in keys])
    return [(code, tc, temp, vdd, value) for (code, tc, temp, vdd, _), value in zip(keys, values)]


def core_sweep(env):
    # The blocks wired as in the top, with an ammeter between the core and rtrim.
    wiring = "\n".join([
        "XCORE vdd 0 pg pc kick rsense en core",
        "VRT rsense rtop_trim 0",
        "XTRIM vdd 0 rtop_trim t4 t3 t2 t1 t0 c2 c1 c0 rtrim",
        "XSTART vdd 0 pg pc kick en startup",
        "XMIRROR vdd 0 pg pc o0 o1 o2 o3 mirror",
        "XROUTES vdd 0 pg pc kick rsense routes",
    ])
    points = [(temp, code, 4, 3.3) for temp in CORE_TEMPS for code in CORE_CODES]
    points += [(temp, SUPPLY_CODE, 4, vdd) for temp in CORE_TEMPS for vdd in SUPPLY_STEPS]
    reads = [("branch", "i(vrt)"), ("iout0", "i(vm0)"), REPLICA_GM]
    values = bench.settled_run(env, "model_core", "core sweep", points, reads, wiring=wiring, prefix="")

    # The replica's gm comes from the same points, at codes that the grid never uses.
    core, supply, gm = [], [], []
    for (temp, code, _, vdd), (branch, output, transconductance) in zip(points, values):
        if vdd == 3.3:
            core.append((code, temp, branch, output))
            gm.append((temp, output, transconductance))
        if code == SUPPLY_CODE:
            supply.append((code, temp, vdd, output))
    return core, supply, gm


def noise_sweep(env):
    body = "\n".join([
        f".param vdd={env['SIGNOFF_VDD']} code=16 tc=4",
        "VSUP sup 0 dc {vdd} ac 1", "RSUP sup vdd 1", "CSUP vdd 0 1n",
        f".include {FIXTURES / 'trim_pins.inc'}",
        f".include {FIXTURES / 'tc_pins.inc'}",
        f".include {FIXTURES / 'en_pin.inc'}",
        "XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias",
        f".include {FIXTURES / 'next_stages.inc'}",
        # one volt per ampere of IOUT0
        "HSENSE nout 0 VM0 1", "RNOUT nout 0 1G",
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
    # The TC ends run at the ends of the temperature range only.
    points = [(temp, code, 4, vdd) for temp in GRID_TEMPS for vdd in GRID_SUPPLIES for code in GRID_CODES]
    points += [(temp, code, tc, vdd) for temp in GRID_TC_TEMPS for tc in (0, 7) for vdd in GRID_SUPPLIES
               for code in GRID_TC_CODES]
    values = bench.settled_run(env, "model_grid", "comparison grid", points, bench.OUTPUTS + [REPLICA_GM])
    return [(code, tc, temp, vdd, readings[:4], readings[4]) for (temp, code, tc, vdd), readings in zip(points, values)]


def main():
    env = bench.environment()

    # BLOCK SWEEPS AND FIT
    rtrim_points = rtrim_sweep(env)
    core_points, supply_points, gm_points = core_sweep(env)
    noise_running, noise_points = noise_sweep(env)
    fitted = model.fit(rtrim_points, core_points, supply_points, gm_points, noise_points)
    for name, value in fitted.parameters().items():
        print(f"model_{name} = {value:.6g}")
    lsb, excess = fitted.trim_fractions()
    print(f"model_lsb_fraction = {lsb:.6g}")
    print(f"model_excess_fraction = {excess:.6g}")
    print(f"model_in_1k_pa = {fitted.noise_density(1e3) * 1e12:.6g}")
    print(f"model_tc_step_ppmk = {model.tc_step_ppmk(fitted):.6g}")
    print(f"model_centre_ppmk = {model.centre_ppmk(fitted):.6g}")

    # MODEL AGAINST THE TOP
    worst, worst_gm, running = 0.0, 0.0, noise_running > bench.OUTPUT_FLOOR
    for code, tc, temp, vdd, outputs, transconductance in grid_run(env):
        predicted = fitted.output_current(code, temp, vdd, tc)
        predicted_gm = fitted.gm(code, temp, vdd, tc)
        # against the model's own figure
        error = measure.worst_error_pct(outputs, predicted)
        where = f"c{code}_tc{tc}_t{bench.label(temp)}_v{bench.label(vdd)}"
        print(f"grid_{where}_ua = {outputs[0] * 1e6:.6g}")
        print(f"grid_{where}_model_ua = {predicted * 1e6:.6g}")
        print(f"grid_{where}_gm_us = {transconductance * 1e6:.6g}")
        print(f"grid_{where}_model_gm_us = {predicted_gm * 1e6:.6g}")
        running = running and min(outputs) > bench.OUTPUT_FLOOR
        worst = max(worst, error)
        worst_gm = max(worst_gm, abs(transconductance / predicted_gm - 1) * 100)
    running = running and min(point[3] for point in core_points + supply_points) > bench.OUTPUT_FLOOR

    # DEAD CORE FLOOR
    if not running:
        worst = worst_gm = 1000
    print(f"gm_error_pct = {worst_gm:.6g}")
    print(f"iout_error_pct = {worst:.6g}")


if __name__ == "__main__":
    main()
