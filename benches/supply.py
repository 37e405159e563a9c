import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure

# SUPPLY REJECTION
SWEEP = "dec 10 10 1meg"
REJECTION_AT = {"1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6}

# SUPPLY STEP
# 100 mV with 1 us edges, down from the corner's supply and back. Where that would leave the
# specified range (2.7 V corners) the step goes up and back instead.
STEP_V = 0.1
EDGE = 1e-6
FIRST_EDGE = 10e-6
HOLD = 40e-6
LOWEST_VDD = 2.7


def step_wave(vdd):
    step = -STEP_V if vdd - STEP_V >= LOWEST_VDD - 1e-9 else STEP_V
    second = FIRST_EDGE + HOLD
    points = [(0, vdd), (FIRST_EDGE, vdd), (FIRST_EDGE + EDGE, vdd + step), (second, vdd + step),
              (second + EDGE, vdd), (second + HOLD, vdd)]
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")", [FIRST_EDGE, second]


def read_columns(path, columns):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows):
        raise bench.BenchError(f"{path}: not {columns} columns a line")
    try:
        return [[float(row[k]) for row in rows] for k in range(columns)]
    except ValueError:
        raise bench.BenchError(f"{path}: unreadable number") from None


def rejection(env, name, code, tc, vdd):
    """IOUT0 at the operating point and |dIOUT0/dVSUP| over the sweep."""
    folder = Path(env["SIGNOFF_DIR"])
    data = f"{name}_ac.txt"
    control = "\n".join(["op", "let iout0 = i(vm0)", 'echo "iout0 = $&iout0"',
                         f"ac {SWEEP}", "let iac = mag(i(vm0))", f"wrdata {data} iac"])
    body = bench.running_body(supply="dc {vdd} ac 1", parameters=f"vdd={vdd:g} code={code} tc={tc}")
    log = bench.run_ngspice(bench.deck(f"supply rejection at code {code}, TC code {tc}", env["SIGNOFF_HEADER"],
                                       env["SIGNOFF_NETLIST"], body, control), folder, f"{name}_ac")
    (current,) = bench.figures(log, ["iout0"])
    frequencies, magnitudes = read_columns(folder / data, 2)
    return current, frequencies, magnitudes


def step(env, name, code, tc, vdd):
    """IOUT0 over the supply step, from the running state."""
    folder = Path(env["SIGNOFF_DIR"])
    data = f"{name}_step.txt"
    wave, edges = step_wave(vdd)
    stop = edges[-1] + HOLD
    control = "\n".join(["save i(vm0)", f"tran 20n {stop:g} 0 200n", f"wrdata {data} i(vm0)"])
    body = bench.running_body(supply=wave, parameters=f"vdd={vdd:g} code={code} tc={tc}")
    bench.run_ngspice(bench.deck(f"supply step at code {code}, TC code {tc}", env["SIGNOFF_HEADER"],
                                 env["SIGNOFF_NETLIST"], body, control), folder, f"{name}_step")
    times, currents = read_columns(folder / data, 2)
    return times, currents, edges


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])

    # PRODUCTION TRIM
    codes, readings = bench.production_trim(env)
    bench.print_trim(codes, readings)

    # PICKED AND MID CODES
    worst = {key: 0.0 for key in REJECTION_AT}
    worst_step, worst_settle = 0.0, 0.0
    running = True
    for code, tc in sorted({(codes.value_code, codes.tc_code), (16, 4)}):
        name = f"code{code}_tc{tc}"
        current, frequencies, magnitudes = rejection(env, name, code, tc, vdd)
        times, currents, edges = step(env, name, code, tc, vdd)
        print(f"iout0_{name}_ua = {current * 1e6:.6g}")
        if min([current] + currents) < bench.OUTPUT_FLOOR:
            running = False
            continue

        for key, frequency in REJECTION_AT.items():
            value = measure.rejection_pct_per_v(frequencies, magnitudes, current, frequency)
            print(f"supply_rejection_{key}_{name}_pct_v = {value:.4g}")
            worst[key] = max(worst[key], value)
        peak, settle = measure.step_response(times, currents, edges, HOLD)
        print(f"supply_step_{name}_pct = {peak:.4g}")
        print(f"supply_step_settle_{name}_us = {settle * 1e6:.4g}")
        worst_step, worst_settle = max(worst_step, peak), max(worst_settle, settle)

    # DEAD CORE FLOOR
    if not running:
        worst = {key: 1000.0 for key in worst}
        worst_step, worst_settle = 1000.0, HOLD
    for key, value in worst.items():
        print(f"supply_rejection_{key}_pct_v = {value:.4g}")
    print(f"supply_step_pct = {worst_step:.4g}")
    print(f"supply_step_settle_us = {worst_settle * 1e6:.4g}")


if __name__ == "__main__":
    main()
