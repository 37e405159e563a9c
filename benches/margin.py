import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench

CONDITIONS = [(-40, 2.7), (-40, 3.6), (125, 2.7), (125, 3.6)]
INSTANCES = {"core": "xdut.xcore", "mirror": "xdut.xmirror"}
# The power-down switches and the EN buffer sit at a rail while the macro runs, so only the
# devices on the core's and the mirror's gate lines are held to saturation.
ANALOG_GATES = {"pg", "pc", "kick", "gn", "gate"}


def main():
    env = bench.environment()

    # PRODUCTION TRIM
    codes, readings = bench.production_trim(env)
    bench.print_trim(codes, readings)

    # DEVICES IN USE
    devices = []
    for leaf, path in INSTANCES.items():
        for name, model, nets in bench.working_transistors(bench.leaf_text(env["SIGNOFF_NETLIST"], leaf)):
            if nets.split()[1] not in ANALOG_GATES:
                continue
            devices.append((f"{path}.{name}", f"@n.{path}.{name}.n{model}", nets))

    # OPERATING POINTS
    points = [(temperature, codes.value_code, codes.tc_code, supply) for temperature, supply in CONDITIONS]
    reads = [("iout0", "i(vm0)")]
    reads += [(f"margin{number}", f"abs({vector}[vds]) - {vector}[vdss]")
              for number, (_, vector, _) in enumerate(devices)]
    values = bench.settled_run(env, "margin", "saturation margins", points, reads)

    # LEAST MARGIN A DEVICE
    least = None
    for number, (name, _, nets) in enumerate(devices):
        margins = [point[1 + number] for point in values]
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
    currents = [point[0] for point in values]
    if min(currents) < bench.OUTPUT_FLOOR:
        worst = -1
    print(f"sat_margin_mv = {worst * 1e3:.4g}")


if __name__ == "__main__":
    main()
