import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as klayout  # noqa: E402

# The kit's PCell library writes each module, preprocessed, into the temporary folder and
# removes it after import, so two layout scripts started together removed each other's
# file. Each run imports it from a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="rosterbias-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
EXTBLOCK = (111, 0)

_layout = klayout.Layout()
_layout.technology_name = "sg13g2"
_made = {}


def pcell(name, **parameters):
    """One of the kit's PCells from SG13_dev, as a gdstk cell; sizes as strings ('2u')."""
    key = (name, tuple(sorted(parameters.items())))
    if key in _made:
        return _made[key]

    # Counts stay integers, because via_stack compares vn_columns and vn_rows with numbers.
    device = _layout.create_cell(name, "SG13_dev", dict(parameters))
    if device is None:
        raise RuntimeError(f"the kit has no PCell {name}")

    # through a GDS file, flattened so that every PCell is one gdstk cell
    single = klayout.Layout()
    single.dbu = _layout.dbu
    top = single.create_cell("top")
    top.copy_tree(device)
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        single.write(str(path))
        library = gdstk.read_gds(str(path))
    shapes = library.top_level()[0]

    cell = gdstk.Cell(f"{name}_{len(_made)}")
    cell.add(*shapes.polygons)
    _made[key] = cell
    return cell


def label(cell, text, layer, position):
    """A port label on the metal layer's text purpose."""
    cell.add(gdstk.Label(text, position, layer=layer[0], texttype=25))


def write(cell, name):
    GDS.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = GDS / f"{name}.gds"
    library.write_gds(str(path))
    return path
