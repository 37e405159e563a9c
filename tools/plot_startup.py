import argparse
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rosterbias import bench

CONTROL = """.control
set num_threads=1
tran 5n 30u 0 50n
wrdata waves.txt v(sup) v(xstart.pwd) v(xstart.pwu) i(vkick) i(vcore) i(vpg)
.endc"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/startup_tt.png")
    parser.add_argument("--run", default="build/model/tt",
                        help="a signoff run folder at tt whose header.spice and cells.spice hold the extracted leaves")
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # 1 us ramp at tt, drawn leaves extracted
    deck = bench.standalone("startup.sp", {"ramp": "1u"}, run / "header.spice", run / "cells.spice")
    deck = re.sub(r"^\.control.*?^\.endc", CONTROL, deck, flags=re.M | re.S)
    folder = bench.ROOT / "build" / "plot_startup"
    bench.run_ngspice(deck, folder, "startup_tt")
    data = numpy.loadtxt(folder / "waves.txt")
    time = data[:, 0] * 1e6

    figure, (voltages, currents) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    voltages.plot(time, data[:, 1], label="VDD")
    voltages.plot(time, data[:, 3], label="PWD")
    voltages.plot(time, data[:, 5], label="PWU")
    voltages.set_ylabel("V")
    voltages.legend(loc="right")
    currents.plot(time, data[:, 9] * 1e6, label="core supply")
    currents.plot(time, data[:, 7] * 1e6, label="start current into KICK")
    currents.plot(time, -data[:, 11] * 1e6, label="start sink from PG")
    currents.set_ylabel("uA")
    currents.set_xlabel("time (us)")
    currents.legend(loc="right")
    figure.suptitle("Start-up at tt, 27 C, 1 us ramp to 3.3 V (core, rtrim and start-up extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
