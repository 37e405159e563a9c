import re
from pathlib import Path

import pytest

from rosterbias import bench

SPICE = Path(__file__).resolve().parent.parent / "spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.M)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)


def expanded(text):
    # every .include in place, recursively
    return INCLUDE.sub(lambda match: expanded(Path(match.group(1)).read_text()), text)


def definitions(text):
    names = [name.lower() for name in SUBCIRCUIT.findall(expanded(text))]
    return {leaf: names.count(leaf) for leaf in bench.LEAVES}


def signoff_netlist(folder, leaves):
    # as signoff writes it: the listed cells, here from their schematics
    path = folder / "cells.spice"
    path.write_text("".join((SPICE / f"{leaf}.sp").read_text() for leaf in leaves))
    return path


@pytest.mark.parametrize("leaves", [
    ["core", "rtrim", "startup", "mirror"],
    ["rtrim"],
    ["core"],
    ["startup", "mirror"],
    [],
])
def test_every_leaf_defined_once(tmp_path, leaves):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    deck = bench.settled_deck(header, signoff_netlist(tmp_path, leaves), bench.TOP, [(27, 16, 4, 3.3)], bench.OUTPUTS)

    assert definitions(deck) == {leaf: 1 for leaf in bench.LEAVES}


def test_a_listed_leaf_comes_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rtrim VDD VSS RTOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0\n* extracted\n.ends\n")
    deck = bench.settled_deck(header, netlist, bench.TOP, [(27, 16, 4, 3.3)], bench.OUTPUTS)

    assert f"{SPICE / 'rtrim.sp'}" not in deck
    assert f"{SPICE / 'core.sp'}" in deck


def test_leaf_text_prefers_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core VDD VSS PG PC KICK RTOP\nX0 a b c VSS sg13_hv_nmos w=1u l=1u\n.ends\n")

    assert bench.working_transistors(bench.leaf_text(netlist, "core")) == [("x0", "sg13_hv_nmos", "a b c")]
    assert ("xm0a", "sg13_hv_pmos", "x0 gate vdd") in bench.working_transistors(bench.leaf_text(netlist, "mirror"))


def test_working_transistors_leave_out_dummies():
    text = """.subckt core VDD VSS
X1 d g s VSS sg13_hv_nmos w=1u l=1u
X2 VDD VDD VDD VDD sg13_hv_pmos w=1u l=1u
X3 a b VSS rppd w=1u l=1u
.ends
"""
    assert bench.working_transistors(text) == [("x1", "sg13_hv_nmos", "d g s")]


def test_missing_leaf_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")

    with pytest.raises(bench.BenchError):
        bench.leaf_text(netlist, "bandgap")
