import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosterbias import model

CONFIG = "signoff/rosterbias.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUNS = ROOT / "build/signoff/rosterbias.sim.model/spec/model"
KEPT = ["command.log", "model_noise.log", "header.spice", "cells.spice"]
GRID_LINE = re.compile(r"^grid_c(\d+)_tc(\d)_t(m?\d+)_v(\d+)p(\d+)_ua = (\S+)$")
NOISE_LINE = re.compile(r"^noise_([fn])(\d+) = (\S+)$")

TEMPERATURES = range(-40, 130, 5)
SUPPLIES = [2.7, 3.3, 3.6]
FREQUENCIES = numpy.logspace(0, 6, 61)


def simulated_grid(log):
    points = []
    for line in log.splitlines():
        match = GRID_LINE.match(line.strip())
        if match:
            code, tc, temp, volts, tenths, current = match.groups()
            points.append((int(code), int(tc), int(temp.replace("m", "-")), float(f"{volts}.{tenths}"),
                           float(current)))
    if not points:
        raise SystemExit("no grid points in the model run")
    return points


def simulated_noise(log):
    found = {}
    for line in log.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match:
            found.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
    points = [(values["f"], values["n"]) for _, values in sorted(found.items()) if len(values) == 2]
    if not points:
        raise SystemExit("no .noise points in the model run")
    return points


def write(path, header, rows):
    with open(path, "w") as file:
        file.write(header + "\n")
        for row in rows:
            file.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description="model records at each corner, from the model bench's fit")
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--runs", help="read the model runs of a signoff run (for example build/signoff/"
                        "rosterbias/spec/model) instead of running the bench")
    arguments = parser.parse_args()

    for corner in arguments.corners:
        # FIT AT THE CORNER
        runs = Path(arguments.runs) if arguments.runs else RUNS
        if not arguments.runs:
            subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT, check=True)
        folder = Path(arguments.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for name in KEPT:
            shutil.copy(runs / corner / name, folder / name)
        log = (folder / "command.log").read_text()
        fitted = model.from_printed(log)

        # RECORDS FROM THE MODEL
        origin = f"# From the model fitted at {corner} by the model bench; model values, not simulated."
        write(folder / "codes.csv", origin + "\ncode,temp_c,vdd_v,iout_ua,error_pct",
              [(code, temp, vdd, fitted.output_current(code, temp, vdd) * 1e6,
                fitted.output_error_pct(code, temp, vdd))
               for code in range(32) for temp in TEMPERATURES for vdd in SUPPLIES])
        write(folder / "gm_tc.csv", origin + "\ntc,temp_c,gm_us,gm_change_pct",
              [(tc, temp, fitted.gm(model.MID_CODE, temp, tc=tc) * 1e6,
                (fitted.gm(model.MID_CODE, temp, tc=tc) / fitted.gm(model.MID_CODE, model.T_REF, tc=tc) - 1) * 100)
               for tc in range(model.HIGHEST_TC + 1) for temp in TEMPERATURES])
        write(folder / "noise.csv", origin + "\nfrequency_hz,density_pa_per_rthz",
              [(frequency, fitted.noise_density(frequency) * 1e12) for frequency in FREQUENCIES])

        # TRANSISTOR POINTS OF THE SAME RUN
        simulated = f"# Simulated by the model bench at {corner} on the drawn leaves and the schematic mirror."
        write(folder / "grid.csv", simulated + "\ncode,tc,temp_c,vdd_v,iout0_ua,model_ua",
              [(code, tc, temp, vdd, current, fitted.output_current(code, temp, vdd, tc) * 1e6)
               for code, tc, temp, vdd, current in simulated_grid(log)])
        write(folder / "noise_points.csv", simulated + "\nfrequency_hz,density_pa_per_rthz",
              [(frequency, density * 1e12)
               for frequency, density in simulated_noise((folder / "model_noise.log").read_text())])
        print(f"{corner}: records in {folder}")


if __name__ == "__main__":
    main()
