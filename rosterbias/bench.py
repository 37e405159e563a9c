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
# An operating point that source stepping could not reach falls back to a short transient,
# whose end need not have settled, so that fallback voids the run.
FATAL = ("simulation(s) aborted", "Timestep too small", "no such vector", "Error:", "failed!",
         "source stepping failed")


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


# SETTLED READINGS
# A tester reads a part that has settled, so every reading is an operating point. Each one
# starts from the running state of benches/running_state.inc, and a core that lands dead
# falls under its bench's floor. The extracted rtrim's operating point needs a 10 Tohm shunt
# on every node, which moves IOUT0 by about 0.001% (doc/notes.rst, "Readings from operating
# points").
FIXTURES = ROOT / "benches"
SHUNT = ".option rshunt=1e13"
TOP = "XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias"


def running_state(prefix="xdut."):
    """The running-state nodeset, for the blocks under prefix ("" where a bench wires the
    blocks at its own top level)."""
    return (FIXTURES / "running_state.inc").read_text().replace("xdut.", prefix)


def label(number):
    return f"{number:g}".replace("-", "m").replace(".", "p")


def reading_name(name, index):
    return f"{name}_p{index}"


def settled_control(points, reads):
    """Control lines: an operating point at each (temp, code, tc, vdd), and each (name,
    expression) of reads echoed there."""
    control = []
    for index, (temp, code, tc, vdd) in enumerate(points):
        # a reset restores the header's .temp, so the temperature follows it
        control += [f"alterparam vdd={vdd:g}", f"alterparam code={code:d}", f"alterparam tc={tc:d}",
                    "reset", f"option temp={temp:g}", "op"]
        for name, expression in reads:
            key = reading_name(name, index)
            control += [f"let {key} = {expression}", f'echo "{key} = $&{key}"']
    return "\n".join(control)


def running_body(wiring=TOP, prefix="xdut.", supply="dc {vdd}", parameters="vdd=3.3 code=16 tc=4"):
    """The macro behind the benches' supply, pins and next stages, started from the running state."""
    return "\n".join([
        f".param {parameters}",
        f"VSUP sup 0 {supply}",
        "RSUP sup vdd 1",
        "CSUP vdd 0 1n",
        f".include {FIXTURES / 'trim_pins.inc'}",
        f".include {FIXTURES / 'tc_pins.inc'}",
        f".include {FIXTURES / 'en_pin.inc'}",
        wiring,
        f".include {FIXTURES / 'next_stages.inc'}",
        running_state(prefix),
        SHUNT,
    ])


def settled_deck(header, netlist, wiring, points, reads, prefix="xdut.", title="settled readings"):
    return deck(title, header, netlist, running_body(wiring, prefix), settled_control(points, reads))


def settled_run(env, stem, title, points, reads, wiring=TOP, prefix="xdut."):
    """Returns, for each point, the values of reads in their order."""
    log = run_ngspice(settled_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], wiring, points, reads,
                                   prefix, title), env["SIGNOFF_DIR"], stem)
    return [figures(log, [reading_name(name, index) for name, _ in reads]) for index in range(len(points))]


OUTPUTS = [(f"iout{output}", f"i(vm{output})") for output in range(4)]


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
# IOUT0 and V(RSENSE) are read together at each setting, as the tester reads them.
ROOM_C = 27.0
HOT_C = 125.0
TEST_VDD = 3.3
ROOM_SETTINGS = [(16, 4), (15, 4), (17, 4), (16, 5), (16, 6), (16, 7), (16, 3), (16, 2), (16, 1), (16, 0)]
HOT_SETTINGS = [(16, 4)]


def production_readings(env):
    """IOUT0 and V(RSENSE) as production test reads them: at 27 C value code 16 at every TC
    code, and codes 15 and 17 at TC code 4; at 125 C codes 16 and 4. Returns
    {"room": {(code, tc): (iout0, vsense)}, "hot": {...}}."""
    insertions = [("room", ROOM_C, ROOM_SETTINGS), ("hot", HOT_C, HOT_SETTINGS)]
    points = [(temp, code, tc, TEST_VDD) for _, temp, settings in insertions for code, tc in settings]
    values = iter(settled_run(env, "insertions", "production insertions at 27 and 125 C", points,
                              [("iout0", "i(vm0)"), ("vsense", "v(rsense)")]))
    return {name: {setting: tuple(next(values)) for setting in settings} for name, _, settings in insertions}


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
