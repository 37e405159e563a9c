from pathlib import Path

import numpy

import plot_runs

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = ["-40", "125"]
ENTRY_US = 30.0
WAKE_US = 130.0


def main():
    arguments = plot_runs.arguments("IOUT0 at the entry and the wake from the power bench's run folders",
                                    "the power bench's folder of a signoff run, one folder a corner and temperature",
                                    "build/signoff/rosterbias/spec/power", "doc/power.png")
    runs = Path(arguments.runs)
    pyplot = plot_runs.pyplot()

    figure, (entry, wake) = pyplot.subplots(1, 2, figsize=(9.6, 3.6))
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            path = runs / f"{corner}_temp_{temperature}" / "power_wave.txt"
            if not path.is_file():
                raise SystemExit(f"no power bench run in {path.parent}")
            data = numpy.loadtxt(path)
            time, iout = data[:, 0] * 1e6, data[:, 1]
            running = iout[(time > ENTRY_US - 5) & (time < ENTRY_US)].mean()
            settled = iout[time > time[-1] - 10].mean()
            label = f"{corner}, {temperature} C"
            near_entry = (time > ENTRY_US - 1) & (time < ENTRY_US + 4)
            line = entry.plot(time[near_entry] - ENTRY_US, iout[near_entry] / running * 100, label=label)[0]
            near_wake = (time > WAKE_US - 1) & (time < WAKE_US + 15)
            wake.plot(time[near_wake] - WAKE_US, iout[near_wake] / settled * 100, color=line.get_color(), label=label)
    for axis, title in ((entry, "EN falls at 0"), (wake, "EN rises at 0, after 100 us low")):
        axis.axhline(120, color="grey", linewidth=0.8)
        axis.set_xlabel("time (us)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    entry.axhline(1, color="grey", linewidth=0.8)
    entry.set_ylabel("IOUT0 of its running value (%)")
    wake.set_ylabel("IOUT0 of its settled value (%)")
    wake.legend(fontsize=6)
    figure.suptitle("Power-down entry and wake, IOUT0 into its next stage, supply held", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
