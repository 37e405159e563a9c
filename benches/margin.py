import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench

CONDITIONS = [(-40, 2.7), (-40, 3.6), (125, 2.7), (125, 3.6)]
INSTANCES = {"core": "xdut.xcore", "mirror": "xdut.xmirror"}


def main():
    env = bench.environment()

    # PRODUCTION TRIM
    codes, readings = bench.production_trim(env)
    bench.print_trim(codes, readings)

    # DEVICES IN USE
    devices = []
    for leaf, path in INSTANCES.items():
        for name, model, nets in bench.working_transistors(bench.leaf_text(env["SIGNOFF_NETLIST"], leaf)):
            devices.append((f"{path}.{name}", f"@n.{path}.{name}.n{model}", nets))

    # OPERATING POINTS AT THE END OF EACH RUN
    # A device parameter in control reads the last time point of the run.
    control = ["save i(vm0)"]
    for index, (temperature, supply) in enumerate(CONDITIONS):
        control += [f"alterparam vdd={supply}", "reset", f"option temp={temperature}",
                    "tran 20n 60u 0 200n",
                    f"meas tran iout{index} avg i(vm0) from=50u to=60u",
                    f'echo "iout{index} = $&iout{index}"']
        for number, (_, vector, _) in enumerate(devices):
            control += [f"let margin = abs({vector}[vds]) - {vector}[vdss]",
                        f'echo "margin{index}_{number} = $&margin"']
    deck = bench.top_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"],
                          "\n".join(control), code=codes.value_code, tc=codes.tc_code)
    log = bench.run_ngspice(deck, env["SIGNOFF_DIR"], "margin")

    # LEAST MARGIN A DEVICE
    least = None
    for number, (name, _, nets) in enumerate(devices):
        margins = bench.figures(log, [f"margin{index}_{number}" for index in range(len(CONDITIONS))])
        worst = min(margins)
        where = CONDITIONS[margins.index(worst)]
        print(f"sat_margin_{name.replace('.', '_')}_mv = {worst * 1e3:.4g}")
        if least is None or worst < least[0]:
            least = (worst, f"{name} (drain, gate, source: {nets})", where)
    if least is None:
        raise bench.BenchError("no working transistor found in core or mirror")
    worst, name, (temperature, supply) = least
    print(f"least saturation margin: {name} at {temperature} C and {supply} V")

    # DEAD CORE FLOOR
    currents = bench.figures(log, [f"iout{index}" for index in range(len(CONDITIONS))])
    if min(currents) < bench.OUTPUT_FLOOR:
        worst = -1
    print(f"sat_margin_mv = {worst * 1e3:.4g}")


if __name__ == "__main__":
    main()
