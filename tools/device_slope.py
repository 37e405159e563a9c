"""The devices' share of gm's temperature slope in the beta multiplier, by inversion level.

Each candidate core unit (W, L, fingers) and ratio K runs in a bench of its own: M1 as a
diode fed by an ideal current, K repeated M1 units as M2 with an ideal resistor of no
temperature coefficient under their sources. At 27 C the resistor is set for a 5 uA branch;
at each temperature a DC sweep of the feed finds the current where M2 carries the feed, the
loop's operating point. The replica of two units at twice the branch current has twice M1's
gm there, so the slope of M1's gm over temperature is the devices' slope of the replica's gm.
Ideal mirror, ideal resistor: what is printed is the NMOS pair's own slope.
With --full the unit goes into the schematic core, mirror, start-up and replicas instead, with
the same ideal resistor in place of rtrim (K = 4 only), and the replica's own gm is read.
Run: python3 tools/device_slope.py [--corner tt|ss|ff] [--tied] [--full] CANDIDATE... with
CANDIDATE W,L,NG,K (um, um, fingers, ratio), e.g. 14,6.8,2,4 for the core unit.
"""
import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BRANCH_A = 5e-6
TEMPERATURES = (-40, 27, 125)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit() / 'osdi' / name}'\n" for name in OSDI))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log or "aborted" in log:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def pair(w, l, ng, k, source, tied):
    # tied: M2 in an isolated p-well whose body is its source
    body = source if tied else "0"
    lines = [f"XM1 g g 0 0 sg13_hv_nmos w={w}u l={l}u ng={ng}"]
    lines += [f"XM2_{index} d g {source} {body} sg13_hv_nmos w={w}u l={l}u ng={ng}" for index in range(k)]
    return "\n".join(lines)


RES_CORNER = {"tt": "res_typ", "ss": "res_bcs", "ff": "res_wcs"}


def header(corner):
    return "\n".join(["* device slope bench", f".lib {kit() / 'models' / 'cornerMOShv.lib'} mos_{corner}",
                      f".lib {kit() / 'models' / 'cornerRES.lib'} {RES_CORNER[corner]}",
                      ".option method=gear reltol=1e-5", ""])


def resistor_for_branch(folder, w, l, ng, k, corner, tied):
    # 27 C: M2's source voltage at which M2 carries the branch current of M1
    deck = header(corner) + f"""
IFEED 0 g {BRANCH_A}
{pair(w, l, ng, k, 's', tied)}
VD d dd 0
ED dd 0 g 0 1
VS s 0 0
.temp 27
.control
set num_threads=1
dc VS 0 0.8 0.0005
wrdata {folder}/source.txt -i(VD)
.endc
.end
"""
    run(folder, deck)
    data = np.loadtxt(folder / "source.txt")
    source, current = data[:, 0], data[:, 1]
    return float(np.interp(-BRANCH_A, -current, source)) / BRANCH_A


def loop_points(folder, w, l, ng, k, corner, ohms, temperatures, tied):
    control = []
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature}", "dc IFEED 0.5u 25u 0.005u",
                    f"wrdata {folder}/loop{index}.txt -i(VD) @n.xm1.nsg13_hv_nmos[gm] v(g) "
                    f"@n.xm1.nsg13_hv_nmos[vdss]"]
    deck = header(corner) + f"""
IFEED 0 g 5u
{pair(w, l, ng, k, 's', tied)}
VD d dd 0
ED dd 0 g 0 1
RDEG s 0 {ohms}
.control
set num_threads=1
save all @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[vdss]
{chr(10).join(control)}
.endc
.end
"""
    run(folder, deck)
    points = []
    for index in range(len(temperatures)):
        data = np.loadtxt(folder / f"loop{index}.txt")
        feed, m2 = data[:, 0], data[:, 1]
        gap = m2 - feed
        # the operating point: M2 carries the feed, crossing from above
        crossings = np.where((gap[:-1] > 0) & (gap[1:] <= 0))[0]
        if len(crossings) == 0:
            raise RuntimeError(f"no operating point at {temperatures[index]} C in {folder}")
        at = crossings[-1]
        share = gap[at] / (gap[at] - gap[at + 1])
        row = data[at] + share * (data[at + 1] - data[at])
        points.append({"current": row[0], "gm": row[3], "vgs": row[5], "vdss": row[7]})
    return points


def candidate(text, corner, work, tied):
    w, l, ng, k = text.split(",")
    w, l, ng, k = float(w), float(l), int(ng), int(k)
    folder = work / f"{corner}_{w}_{l}_{ng}_{k}_{int(tied)}"
    ohms = resistor_for_branch(folder, w, l, ng, k, corner, tied)
    points = loop_points(folder, w, l, ng, k, corner, ohms, TEMPERATURES, tied)
    cold, room, hot = points
    slope = (hot["gm"] - cold["gm"]) / room["gm"] / (TEMPERATURES[2] - TEMPERATURES[0]) * 1e6
    line_room = cold["gm"] + (hot["gm"] - cold["gm"]) * (27 - TEMPERATURES[0]) / (TEMPERATURES[2] - TEMPERATURES[0])
    bow = (room["gm"] - line_room) / room["gm"] * 100
    # alpha: the current's exponent in R at 27 C, from R and R x 1.05
    near = loop_points(folder / "alpha", w, l, ng, k, corner, ohms * 1.05, (27,), tied)[0]
    alpha = -np.log(near["current"] / room["current"]) / np.log(1.05)
    gmid = room["gm"] / room["current"]
    print(f"{corner} {'tied' if tied else 'VSS'} body W={w:g} L={l:g} ng={ng} K={k}: R={ohms:.0f} ohm  gm/ID={gmid:.2f}  "
          f"alpha={alpha:.3f}  slope={slope:.0f} ppm/K  bow={bow:.2f}%  "
          f"Vgs {cold['vgs']:.3f}/{room['vgs']:.3f}/{hot['vgs']:.3f} V  "
          f"vdss {cold['vdss']:.3f}/{room['vdss']:.3f}/{hot['vdss']:.3f} V  "
          f"I {cold['current']*1e6:.2f}/{hot['current']*1e6:.2f} uA", flush=True)


def whole_macro(text, corner, work, tied):
    w, l, ng, _ = text.split(",")
    folder = work / f"full_{corner}_{w}_{l}_{ng}_{int(tied)}"
    ohms = resistor_for_branch(folder / "pair", float(w), float(l), int(ng), 4, corner, tied)
    unit = f"w={w}u l={l}u ng={ng}"
    core = (ROOT / "spice" / "core.sp").read_text()
    core = re.sub(r"^(XM(1|2[ABCD]) \S+ \S+ \S+) (\S+) sg13_hv_nmos w=\S+ l=\S+ ng=\S+",
                  lambda match: f"{match.group(1)} {'RTOP' if tied and match.group(2) != '1' else 'VSS'} sg13_hv_nmos {unit}",
                  core, flags=re.M)
    replicas = re.sub(r"w=\S+ l=\S+ ng=\S+", unit, (ROOT / "benches" / "next_stages.inc").read_text())
    control = ["save i(vm0)"]
    for index, temperature in enumerate(TEMPERATURES):
        control += [f"option temp={temperature}", "tran 20n 60u 0 200n",
                    f"meas tran iout{index} avg i(vm0) from=50u to=60u",
                    f"let gm{index} = @n.xr0a.nsg13_hv_nmos[gm] + @n.xr0b.nsg13_hv_nmos[gm]",
                    f'echo "gm{index} = $&gm{index}"', f'echo "iout{index} = $&iout{index}"']
    leaves = "\n".join((ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in ("startup", "mirror", "routes"))
    deck = header(corner).replace("reltol=1e-5", "reltol=1e-4 chgtol=1e-15") + f"""
.lib {kit() / 'models' / 'cornerCAP.lib'} cap_typ
.lib {kit() / 'models' / 'cornerDIO.lib'} dio_tt
{core}
{leaves}
VSUP sup 0 pwl(0 0 1u 3.3)
RSUP sup vdd 1
CSUP vdd 0 1n
.include {ROOT / 'benches' / 'en_pin.inc'}
XCORE vdd 0 PG PC KICK rsense en core
RDEG rsense 0 {ohms}
XSTART vdd 0 PG PC KICK en startup
XMIRROR vdd 0 PG PC o0 o1 o2 o3 mirror
XROUTES vdd 0 PG PC KICK rsense routes
{replicas}
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    log = run(folder, deck)
    found = dict(re.findall(r"^(gm\d|iout\d) = (\S+)$", log, re.M))
    gms = [float(found[f"gm{index}"]) for index in range(3)]
    currents = [float(found[f"iout{index}"]) * 1e6 for index in range(3)]
    print(f"{corner} whole macro, {'tied' if tied else 'VSS'} body W={w} L={l} ng={ng}: R={ohms:.0f} ohm  "
          f"IOUT0 {currents[0]:.3f}/{currents[1]:.3f}/{currents[2]:.3f} uA  "
          f"gm {(gms[0] / gms[1] - 1) * 100:+.2f}% at -40 C, {(gms[2] / gms[1] - 1) * 100:+.2f}% at 125 C, "
          f"slope={(gms[2] - gms[0]) / gms[1] / 165 * 1e6:.0f} ppm/K", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--tied", action="store_true", help="M2's body tied to its source")
    parser.add_argument("--full", action="store_true", help="in the whole schematic macro")
    parser.add_argument("candidates", nargs="+")
    arguments = parser.parse_args()
    work = ROOT / "build" / "device_slope"
    for text in arguments.candidates:
        if arguments.full:
            whole_macro(text, arguments.corner, work, arguments.tied)
        else:
            candidate(text, arguments.corner, work, arguments.tied)


if __name__ == "__main__":
    main()
