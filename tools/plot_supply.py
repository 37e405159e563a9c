import re
from pathlib import Path

import numpy

import plot_runs

CORNERS = ["tt", "ss_cold", "ff_hot"]
SETTING = re.compile(r"code(\d+)_tc(\d+)_ac\.txt$")


def main():
    arguments = plot_runs.arguments("supply rejection and step curves from the supply bench's run folders",
                                    "the supply bench's folder of a signoff run, one folder a corner",
                                    "build/signoff/rosterbias/spec/supply", "doc/supply.png")
    runs = Path(arguments.runs)
    pyplot = plot_runs.pyplot()

    figure, (rejection, step) = pyplot.subplots(1, 2, figsize=(9.6, 3.6))
    for corner in CORNERS:
        folder = runs / corner
        settings = sorted(folder.glob("code*_ac.txt"))
        if not settings:
            raise SystemExit(f"no supply bench run in {folder}")
        currents = dict(re.findall(r"^iout0_(code\d+_tc\d+)_ua = (\S+)$", (folder / "command.log").read_text(), re.M))
        colour = None
        for path in settings:
            name = path.name.removesuffix("_ac.txt")
            code, tc = SETTING.search(path.name).groups()
            mid = (code, tc) == ("16", "4")
            current = float(currents[name]) * 1e-6
            frequency, magnitude = numpy.loadtxt(path, unpack=True)
            line = rejection.loglog(frequency, magnitude / current * 100, "--" if mid else "-", color=colour,
                                    label=f"{corner}, code {code}, TC {tc}")[0]
            colour = line.get_color()
            if not mid:
                time, iout = numpy.loadtxt(folder / f"{name}_step.txt", unpack=True)
                before = iout[(time > 8e-6) & (time < 10e-6)].mean()
                step.plot(time * 1e6, (iout / before - 1) * 100, color=colour, label=f"{corner}, code {code}")
    rejection.axhline(0.5, color="grey", linewidth=0.8)
    rejection.axhline(3, color="grey", linewidth=0.8)
    rejection.set_xlabel("frequency (Hz)")
    rejection.set_ylabel("|dIOUT0 / dVDD| (%/V)")
    rejection.grid(alpha=0.3, which="both")
    rejection.legend(fontsize=6)
    step.set_xlabel("time (us)")
    step.set_ylabel("IOUT0 against before the step (%)")
    step.grid(alpha=0.3)
    step.legend(fontsize=6)
    figure.suptitle("Supply rejection (mid code dashed) and 100 mV supply step at the picked codes", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
