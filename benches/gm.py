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
    # option temp takes effect at the next analysis, while a reset would restore the header's .temp
    control = [f"alterparam vdd={env['SIGNOFF_VDD']}", "reset"]
    for index, temperature in enumerate(TEMPERATURES):
        control += [
            f"option temp={temperature}",
            "tran 20n 60u 0 200n",
            f"meas tran iout{index} avg i(vm0) from=50u to=60u",
            # the device's gm at the last time point
            f"let gm{index} = @n.xr0a.nsg13_hv_nmos[gm] + @n.xr0b.nsg13_hv_nmos[gm]",
            f'echo "gm{index} = $&gm{index}"',
            f'echo "iout{index} = $&iout{index}"',
        ]
    control.insert(0, "save i(vm0)")
    deck = bench.top_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"],
                          "\n".join(control), code=codes.value_code, tc=codes.tc_code)
    log = bench.run_ngspice(deck, env["SIGNOFF_DIR"], "gm_sweep")
    gms = bench.figures(log, [f"gm{index}" for index in range(len(TEMPERATURES))])
    currents = bench.figures(log, [f"iout{index}" for index in range(len(TEMPERATURES))])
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
