import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosterbias import model

CORNERS = {"tt": 3.3, "ss_cold": 2.7, "ff_hot": 3.6}
GRID_TEMPS = [-40, 0, 85, 125]
GM_TEMPS = [-40, 0, 27, 85, 125]
COLOURS = {-40: "tab:blue", 0: "tab:green", 85: "tab:orange", 125: "tab:red"}


def table(path):
    # one comment line that says where the record comes from, then the column names
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return numpy.genfromtxt(lines, delimiter=",", names=True)


def printed(path, name):
    match = re.search(rf"^{name} = (\S+)$", Path(path).read_text(), re.M)
    if not match:
        raise SystemExit(f"{name} is missing from {path}")
    return float(match.group(1))


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def current_against_code(records, pyplot):
    figure, axes = pyplot.subplots(1, 3, figsize=(9.6, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        codes = table(records / "model" / corner / "codes.csv")
        grid = table(records / "model" / corner / "grid.csv")
        for temp in GRID_TEMPS:
            line = codes[(codes["temp_c"] == temp) & (codes["vdd_v"] == 3.6)]
            axis.plot(line["code"], line["iout_ua"], color=COLOURS[temp], label=f"{temp} C")
            points = grid[(grid["temp_c"] == temp) & (grid["vdd_v"] == 3.6) & (grid["tc"] == model.MID_TC)]
            axis.plot(points["code"], points["iout0_ua"], "o", color=COLOURS[temp], markersize=4)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("IOUT0 (uA) at 3.6 V")
    axes[0].legend(fontsize=7)
    figure.suptitle("Output current against code: model lines, transistor points", fontsize=9)
    figure.tight_layout()
    return figure


def against_temperature(records, pyplot):
    figure, (currents, gms) = pyplot.subplots(1, 2, figsize=(9.6, 3.4))
    temps = numpy.arange(-40, 130, 5)
    for corner, vdd in CORNERS.items():
        log = records / "gm" / corner / "command.log"
        code, tc = int(printed(log, "trim_code")), int(printed(log, "tc_code"))
        fitted = model.from_printed((records / "model" / corner / "command.log").read_text())
        line = currents.plot(temps, [fitted.output_current(code, temp, vdd, tc) * 1e6 for temp in temps],
                             label=f"{corner}, codes {code} and {tc}")[0]
        iout = [printed(log, f"iout0_{label(temp)}c_ua") for temp in GM_TEMPS]
        currents.plot(GM_TEMPS, iout, "o", color=line.get_color(), markersize=4)
        gm = numpy.array([printed(log, f"gm_{label(temp)}c_us") for temp in GM_TEMPS])
        gms.plot(GM_TEMPS, (gm / gm[GM_TEMPS.index(27)] - 1) * 100, "o-", color=line.get_color(), label=corner)
    currents.set_ylabel("trimmed IOUT0 (uA)")
    gms.set_ylabel("replica gm against 27 C (%)")
    for axis in (currents, gms):
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Trimmed by the two-insertion procedure: model lines, transistor points (gm bench)",
                    fontsize=9)
    figure.tight_layout()
    return figure


def gm_over_tc(records, pyplot):
    figure, axes = pyplot.subplots(1, 3, figsize=(9.6, 3.4), sharey=True)
    temps = numpy.arange(-40, 130, 5)
    for axis, corner in zip(axes, CORNERS):
        fitted = model.from_printed((records / "model" / corner / "command.log").read_text())
        for tc in (0, model.MID_TC, model.HIGHEST_TC):
            room = fitted.gm(model.MID_CODE, model.T_REF, tc=tc)
            axis.plot(temps, [(fitted.gm(model.MID_CODE, temp, tc=tc) / room - 1) * 100 for temp in temps],
                      label=f"TC {tc}, code 16")
        log = records / "gm" / corner / "command.log"
        code, tc = int(printed(log, "trim_code")), int(printed(log, "tc_code"))
        gm = numpy.array([printed(log, f"gm_{label(temp)}c_us") for temp in GM_TEMPS])
        axis.plot(GM_TEMPS, (gm / gm[GM_TEMPS.index(27)] - 1) * 100, "ko-", markersize=4,
                  label=f"picked: codes {code} and {tc}")
        axis.axhspan(-1.5, 1.5, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("replica gm against 27 C (%)")
    figure.suptitle("gm over temperature: TC codes 0, 4 and 7 from the model, picked codes on transistors",
                    fontsize=9)
    figure.tight_layout()
    return figure


def noise(records, pyplot):
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        line = table(records / "model" / corner / "noise.csv")
        points = table(records / "model" / corner / "noise_points.csv")
        drawn = axis.loglog(line["frequency_hz"], line["density_pa_per_rthz"], label=corner)[0]
        axis.loglog(points["frequency_hz"], points["density_pa_per_rthz"], "o", color=drawn.get_color(),
                    markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("IOUT0 noise (pA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.suptitle("Output current noise at code 16: model lines, .noise points", fontsize=9)
    figure.tight_layout()
    return figure


def main():
    parser = argparse.ArgumentParser(description="the datasheet's curves from the model records and the gm runs")
    parser.add_argument("--records", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    records, out = Path(arguments.records), Path(arguments.out)
    for name, plot in [("iout_code", current_against_code), ("temperature", against_temperature),
                       ("gm_tc", gm_over_tc), ("noise", noise)]:
        figure = plot(records, pyplot)
        figure.savefig(out / f"{name}.png", dpi=80)
        pyplot.close(figure)


if __name__ == "__main__":
    main()
