import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench, measure

TEMPERATURES = [-40, 0, 27, 85, 125]


def main():
    env = bench.environment()

    # PRODUCTION TRIM
    codes, readings = bench.production_trim(env)
    bench.print_trim(codes, readings)

    # REPLICA GM OVER TEMPERATURE
    # The replica of IOUT0 is two core units, XR0A and XR0B of next_stages.inc.
    vdd = float(env["SIGNOFF_VDD"])
    points = [(temperature, codes.value_code, codes.tc_code, vdd) for temperature in TEMPERATURES]
    reads = [("iout0", "i(vm0)"), ("gm", "@n.xr0a.nsg13_hv_nmos[gm] + @n.xr0b.nsg13_hv_nmos[gm]")]
    values = bench.settled_run(env, "gm_sweep", "replica gm over temperature", points, reads)
    currents = [current for current, _ in values]
    gms = [gm for _, gm in values]
    for temperature, gm, current in zip(TEMPERATURES, gms, currents):
        label = f"m{-temperature}" if temperature < 0 else str(temperature)
        print(f"gm_{label}c_us = {gm * 1e6:.6g}")
        print(f"iout0_{label}c_ua = {current * 1e6:.6g}")

    drift = measure.drift_pct(gms, gms[TEMPERATURES.index(27)])
    if min(currents) < bench.OUTPUT_FLOOR:
        drift = 1000
    print(f"gm_drift_pct = {drift:.6g}")


if __name__ == "__main__":
    main()
