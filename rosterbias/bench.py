import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OUTPUT_FLOOR = 4.3e-6     # half the coldest expected output current
LEAVES = ["core", "rtrim", "startup", "mirror"]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TYPICAL_MODELS = ["cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"]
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


def top_deck(header, netlist, vdd, control, code=16):
    fixtures = ROOT / "benches"
    body = f""".param vdd={vdd}
.param code={code}

VSUP sup 0 pwl(0 0 1u {{vdd}})
RSUP sup vdd 1
CSUP vdd 0 1n
.include {fixtures / "trim_pins.inc"}

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 rosterbias

.include {fixtures / "next_stages.inc"}"""
    return deck("command bench", header, netlist, body, control)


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


def room_trim(env, codes=(15, 16, 17)):
    # Production tests at 27 C and 3.3 V whatever the corner. A reset restores the
    # header's .temp, so the temperature is set again after each one.
    control = ["alterparam vdd=3.3"]
    for code in codes:
        control += [f"alterparam code={code}", "reset", "option temp=27", settled_outputs(f"code{code}")]
    deck = top_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 3.3, "\n".join(control))
    log = run_ngspice(deck, env["SIGNOFF_DIR"], "trim_search")
    return figures(log, [f"code{code}_iout0" for code in codes])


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
