import os
import re
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

from rosterbias import trim

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OUTPUT_FLOOR = 4.3e-6     # half the coldest expected output current
LEAVES = ["core", "rtrim", "startup", "mirror"]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TYPICAL_MODELS = ["cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ", "cornerDIO.lib dio_tt"]
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = ("simulation(s) aborted", "Timestep too small", "no such vector", "Error:", "failed!")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def defined_subcircuits(netlist):
    text = Path(netlist).read_text()
    return {match.group(1).lower() for match in SUBCIRCUIT.finditer(text)}


def leaf_text(netlist, leaf):
    # the leaf as simulated: from signoff's netlist where it is there, else its schematic
    schematic = ROOT / "spice" / f"{leaf}.sp"
    for text in (Path(netlist).read_text(), schematic.read_text() if schematic.is_file() else ""):
        match = re.search(rf"^\s*\.subckt\s+{leaf}\b.*?^\s*\.ends", text, re.I | re.M | re.S)
        if match:
            return match.group(0)
    raise BenchError(f"no subcircuit {leaf} in {netlist} or spice/")


def working_transistors(text):
    """(instance, model, 'drain gate source') of every sg13_hv MOS whose drain and source differ."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        model = fields[5].lower()
        if model in ("sg13_hv_nmos", "sg13_hv_pmos") and fields[1].lower() != fields[3].lower():
            found.append((fields[0].lower(), model, " ".join(fields[1:4]).lower()))
    return found


def leaf_includes(netlist):
    # A leaf in signoff's netlist may be the extracted layout, so only the others come from spice/.
    present = defined_subcircuits(netlist)
    return "".join(f".include {ROOT / 'spice' / leaf}.sp\n" for leaf in LEAVES if leaf not in present)


def deck(title, header, netlist, body, control):
    return f"""* rosterbias {title}
.include {header}
.include {netlist}
{leaf_includes(netlist)}.include {ROOT / "spice" / "rosterbias.sp"}
.include {ROOT / "spice" / "routes.sp"}

{body}

.control
set num_threads=1
{control}
.endc
.end
"""


def top_deck(header, netlist, vdd, control, code=16, tc=4):
    fixtures = ROOT / "benches"
    body = f""".param vdd={vdd}
.param code={code}
.param tc={tc}

VSUP sup 0 pwl(0 0 1u {{vdd}})
RSUP sup vdd 1
CSUP vdd 0 1n
.include {fixtures / "trim_pins.inc"}
.include {fixtures / "tc_pins.inc"}

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense rosterbias

.include {fixtures / "next_stages.inc"}"""
    return deck("command bench", header, netlist, body, control)


# WINDOWS
# The core starts in the first window. A step of eight codes or of the supply settles with a
# time constant of about 2 us, so the average over the last 3 us of a window reads within
# 0.05% of what 40 us windows read.
FIRST_WINDOW = 25e-6
WINDOW = 12e-6
AVERAGE = 3e-6


def label(number):
    return f"{number:g}".replace("-", "m").replace(".", "p")


def schedule_sources(windows, first=FIRST_WINDOW, window=WINDOW):
    """PWL supply, value and TC pins for (code, tc, vdd) windows; returns (sources, ends)."""
    ends = [first + window * index for index in range(len(windows))]
    supply = [(0.0, 0.0), (1e-6, windows[0][2])]
    pins = [(f"t{bit}", 0, bit) for bit in range(5)] + [(f"c{bit}", 1, bit) for bit in range(3)]
    levels = {pin: [(0.0, (windows[0][field] >> bit) & 1)] for pin, field, bit in pins}
    for (before, after), start in zip(zip(windows, windows[1:]), ends):
        if after[2] != before[2]:
            supply += [(start, before[2]), (start + 1e-6, after[2])]
        for pin, field, bit in pins:
            old, new = (before[field] >> bit) & 1, (after[field] >> bit) & 1
            if new != old:
                levels[pin] += [(start, old), (start + 1e-9, new)]

    def pwl(points):
        return " ".join(f"{time:.6g} {value:g}" for time, value in points)

    lines = [f"VSUP sup 0 pwl({pwl(supply)})", "RSUP sup vdd 1", "CSUP vdd 0 1n"]
    for pin, _, _ in pins:
        # a 1 follows the supply through 1 kohm, as at the product's pins
        lines += [f"VB{pin} b{pin} 0 pwl({pwl(levels[pin])})",
                  f"BT{pin} {pin}s 0 v = v(sup) * v(b{pin})",
                  f"R{pin} {pin}s {pin} 1k"]
    return "\n".join(lines), ends


def windowed_run(env, stem, title, wiring, windows, temps, probes, voltages=(), sums=(),
                 first=FIRST_WINDOW, window=WINDOW, average=AVERAGE):
    """One transient a temperature over (code, tc, vdd) windows. sums holds (name, [device
    parameters]) whose sum is read too, as the replica's gm from both of its devices.
    Returns {(temp, window): [probe currents] + [node voltages] + [sums]}, each averaged over
    the window's end."""
    sources, ends = schedule_sources(windows, first, window)
    body = "\n".join([".param vdd=3.3", sources, wiring, f".include {ROOT / 'benches' / 'next_stages.inc'}"])

    vectors = [f"i({probe})" for probe in probes] + [f"v({node})" for node in voltages]
    vectors += [name for name, _ in sums]
    names = list(probes) + list(voltages) + [name for name, _ in sums]
    saved = vectors[:len(vectors) - len(sums)] + [part for _, parts in sums for part in parts]
    control = ["save " + " ".join(saved)]
    for temp in temps:
        control += [f"option temp={temp}", f"tran 20n {ends[-1]:.6g} 0 200n"]
        control += [f"let {name} = {' + '.join(parts)}" for name, parts in sums]
        for index, end in enumerate(ends):
            for name, vector in zip(names, vectors):
                key = f"{name}_t{label(temp)}_w{index}"
                control += [f"meas tran {key} avg {vector} from={end - average:.6g} to={end:.6g}",
                            f'echo "{key} = $&{key}"']
    log = run_ngspice(deck(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], body,
                           "\n".join(control)), env["SIGNOFF_DIR"], stem)

    readings = {}
    for temp in temps:
        for index in range(len(ends)):
            readings[temp, index] = figures(log, [f"{name}_t{label(temp)}_w{index}" for name in names])
    return readings


def settled_outputs(label):
    # The step limit carries the release edge, where an unlimited step can stop the run.
    lines = ["tran 20n 60u 0 200n"]
    for output in range(4):
        lines.append(f"meas tran i{output} avg i(vm{output}) from=50u to=60u")
        lines.append(f'echo "{label}_iout{output} = $&i{output}"')
    return "\n".join(lines)


def run_ngspice(deck, folder, stem):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # kit models
    init = "".join(f"osdi '{KIT / 'osdi' / model}'\n" for model in OSDI_MODELS)
    (folder / ".spiceinit").write_text(init)

    path = folder / f"{stem}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)

    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / stem}.log")
    for line in log.splitlines():
        if any(sign in line for sign in FATAL):
            raise BenchError(f"ngspice: {line.strip()} (see {folder / stem}.log)")
    return log


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure: {line.strip()}") from None

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing from the run: {', '.join(missing)}")
    return [found[name] for name in names]


# PRODUCTION INSERTIONS
# Both insertions hold each setting for 15 us after a 40 us start and read its last 5 us.
# IOUT0 and V(RSENSE) are read over the same window, so the resistor's ratio hardly sees
# the settling of the branch current.
ROOM_C = 27.0
HOT_C = 125.0
TEST_VDD = 3.3
INSERTION_FIRST = 40e-6
INSERTION_WINDOW = 15e-6
INSERTION_AVERAGE = 5e-6
TOP = "XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense rosterbias"


def insertion(env, stem, temp, windows):
    readings = windowed_run(env, stem, f"production insertion at {temp:g} C", TOP,
                            [(code, tc, TEST_VDD) for code, tc in windows], [temp], ["vm0"], ["rsense"],
                            first=INSERTION_FIRST, window=INSERTION_WINDOW, average=INSERTION_AVERAGE)
    return {setting: readings[temp, index] for index, setting in enumerate(windows)}


def production_readings(env, hot=True):
    """IOUT0 and V(RSENSE) as production test reads them: at 27 C value code 16 at every TC
    code, and codes 15 and 17 at TC code 4; at 125 C codes 16 and 4. Returns
    {"room": {(code, tc): (iout0, vsense)}, "hot": {...} or None}."""
    room = [(16, 4), (15, 4), (17, 4), (16, 5), (16, 6), (16, 7), (16, 3), (16, 2), (16, 1), (16, 0)]
    readings = {"room": insertion(env, "insertion_room", ROOM_C, room), "hot": None}
    if hot:
        readings["hot"] = insertion(env, "insertion_hot", HOT_C, [(16, 4)])
    return readings


def production_trim(env):
    """The codes that production test writes, from both insertions, and the readings. A row's
    `at` may force one code (SIGNOFF_TC or SIGNOFF_CODE); the procedure then picks the other."""
    readings = production_readings(env)
    room, hot = readings["room"], readings["hot"]
    currents = [room[16, tc][0] for tc in range(8)]
    sense = room[16, 4][1]
    codes = trim.pick_codes(currents, sense, hot[16, 4][0], hot[16, 4][1], ROOM_C, HOT_C)

    forced_tc, forced_code = os.environ.get("SIGNOFF_TC"), os.environ.get("SIGNOFF_CODE")
    if forced_tc is not None:
        tc = int(float(forced_tc))
        codes = replace(codes, value_code=trim.pick_code(currents[tc]), tc_code=tc,
                        notes=codes.notes + (f"TC code forced to {tc}",))
    if forced_code is not None:
        code = int(float(forced_code))
        step = trim.tc_step(sense / currents[4] / trim.DESIGN_TC.sense_ohms)
        codes = replace(codes, value_code=code, tc_code=trim.pick_tc_code(codes.slope, step, code),
                        notes=codes.notes + (f"value code forced to {code}",))
    return codes, readings


def print_trim(codes, readings):
    for (code, tc), (current, sense) in sorted(readings["room"].items()):
        print(f"iout0_code{code}_tc{tc}_ua = {current * 1e6:.6g}")
    print(f"vrsense_code16_tc4_mv = {readings['room'][16, 4][1] * 1e3:.6g}")
    if readings["hot"]:
        current, sense = readings["hot"][16, 4]
        print(f"iout0_hot_code16_tc4_ua = {current * 1e6:.6g}")
        print(f"vrsense_hot_code16_tc4_mv = {sense * 1e3:.6g}")
    if codes.slope is not None:
        print(f"resistor_slope_ppmk = {codes.slope:.6g}")
    print(f"trim_code = {codes.value_code}")
    print(f"tc_code = {codes.tc_code}")
    for note in codes.notes:
        print(f"trim note: {note}")


def standalone(deck_name, parameters=None, header=None, netlist=None):
    """A bench deck run outside signoff, with absolute includes. Without a header it takes the
    kit's typical models; with signoff's header and netlist the drawn leaves run extracted."""
    text = (ROOT / "benches" / deck_name).read_text()
    if netlist:
        present = defined_subcircuits(netlist)
        text = re.sub(r"^\.include \.\./spice/(\w+)\.sp\n",
                      lambda match: "" if match.group(1) in present else match.group(0), text, flags=re.M)
    text = re.sub(r"^\.include \.\./", f".include {ROOT}/", text, flags=re.M)
    text = re.sub(r"^\.include (\w+\.inc)", rf".include {ROOT}/benches/\1", text, flags=re.M)

    # the simulator options of the signoff configuration
    with open(ROOT / "signoff" / "rosterbias.toml", "rb") as config:
        options = tomllib.load(config)["spice"]["options"]

    title, rest = text.split("\n", 1)
    if header:
        models = [f".include {header}", f".include {netlist}", f".option {options}"]
    else:
        models = [f".lib {KIT / 'models' / model}" for model in TYPICAL_MODELS] + [".temp 27", f".option {options}"]
    text = "\n".join([title] + models + [rest])

    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"deck {deck_name} has no .param {name}")
    return text
