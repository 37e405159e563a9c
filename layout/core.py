import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# STRINGS
# The unit counts and lengths must match the rppd strings of the core netlist, which LVS reads.
PSTRING_UNITS = 8           # PG to PC
NSTRING_UNITS = 6           # KICK to GN
PSTRING_LENGTH = 19.2       # um, one unit
NSTRING_LENGTH = 19.2
STRING_WIDTH = 0.5
STRING_PITCH = 1.5

# DEVICES
NMOS = {"w": "20u", "l": "4.8u", "ng": "2"}             # M1, M2
NMOS_CASCODE = {"w": "20u", "l": "2.4u", "ng": "2"}     # M1C, M2C
PMOS_HALF = {"w": "24u", "l": "4.8u", "ng": "3"}        # half of M3, M4, M3C, M4C

# LAYERS
GATPOLY = kit.GATPOLY
METAL1 = kit.METAL1
METAL2 = kit.METAL2
METAL3 = kit.METAL3
METAL4 = kit.METAL4
METAL5 = kit.METAL5
TOPMETAL1 = kit.TOPMETAL1
PSD = kit.PSD
NWELL = kit.NWELL
THICKGATEOX = kit.THICKGATEOX

# FLOORPLAN
NMOS_PITCH = 12.0
PMOS_PITCH = 17.0
TRUNK_X = {"GN": 57.0, "KICK": 59.0, "PC": 61.0, "PG": 63.0}

core = gdstk.Cell("core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    core.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def place(device, x, y, rotation=0):
    core.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation))


def via(x, y, bottom="Metal1", top="Metal2"):
    place(kit.pcell("via_stack", b_layer=bottom, t_layer=top), x, y)


def centres(device, layer):
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == layer]
    return sorted(((x0 + x1) / 2, x1 - x0) for (x0, _), (x1, _) in boxes)


def bus(y, xs, start=None, end=None, layer=METAL2):
    """A horizontal wire at y with a via down to Metal1 at every x."""
    left = min(xs + [start if start is not None else math.inf])
    right = max(xs + [end if end is not None else -math.inf])
    box(layer, left - 0.35, y - 0.25, right + 0.35, y + 0.25)
    for x in xs:
        via(x, y)


def mos_row(device, count, pitch, y, gate_up):
    """Devices centred on x = 0 with their gates on a poly bar above or below; per device the strip x and the gate x."""
    activ = max((p for p in device.polygons if (p.layer, p.datatype) == kit.ACTIV), key=lambda p: p.area())
    width, height = activ.bounding_box()[1]
    strips = [x for x, _ in centres(device, METAL1)]
    fingers = [(x - w / 2, x + w / 2) for x, w in centres(device, GATPOLY)]
    gate_y = y + height + 0.48 if gate_up else y - 0.48
    columns = []
    for i in range(count):
        x = (i - (count - 1) / 2) * pitch - width / 2
        place(device, x, y)
        box(GATPOLY, x + fingers[0][0], gate_y - 0.35, x + fingers[-1][1], gate_y + 0.35)
        for x0, x1 in fingers:
            via(x + (x0 + x1) / 2, gate_y, "GatPoly", "Metal1")
        columns.append(([x + s for s in strips], [x + (x0 + x1) / 2 for x0, x1 in fingers]))
    return columns, gate_y


def tie_dummy(column, y_strips, y_tie):
    strips, _ = column
    box(METAL1, strips[0] - 0.08, min(y_strips, y_tie), strips[-1] + 0.08, max(y_strips, y_tie))


def gate_bus(columns, gate_y, end):
    active = columns[1:-1]
    box(METAL1, active[0][1][0] - 0.3, gate_y - 0.25, active[-1][1][-1] + 0.3, gate_y + 0.25)

    # Vias go over the fingers. One over a strip would sit 0.17 um from the strip's end (M1.b).
    bus(gate_y, [x for _, gates in active for x in gates], end=end)


def link(lower, upper, y0, y1, indices):
    for (low, _), (up, _) in zip(lower[1:-1], upper[1:-1]):
        for i in indices:
            box(METAL1, low[i] - 0.15, y0, up[i] + 0.15, y1)


def trunk(net, ys, reach):
    x = TRUNK_X[net]
    box(METAL3, x - 0.25, min(ys + [reach]) - 0.35, x + 0.25, max(ys + [reach]) + 0.35)
    for y in ys:
        via(x, y, "Metal2", "Metal3")


def string(x_left, y0, units, length, layer):
    """Horizontal rppd strips in series with a dummy at each end; the two end pads as (x, y)."""
    unit = kit.pcell("rppd", w=f"{STRING_WIDTH}u", l=f"{length}u")
    x_right = x_left + length
    left, right = x_left - 0.28, x_right + 0.28
    ys = [y0 + k * STRING_PITCH for k in range(units + 2)]
    for y in ys:
        place(unit, x_right, y - STRING_WIDTH / 2, rotation=math.pi / 2)
    for k in range(1, units):
        x = right if k % 2 else left
        box(METAL1, x - 0.15, ys[k] - 0.23, x + 0.15, ys[k + 1] + 0.23)

    # dummies shorted to VSS
    for y in (ys[0], ys[-1]):
        box(METAL1, left - 0.15, y - 0.23, right + 1.3, y + 0.23)
    box(METAL1, right + 1.0, ys[0] - 0.23, right + 1.3, ys[-1] + 0.23)

    ends = [(left, ys[1]), (left if units % 2 == 0 else right, ys[units])]
    for x, y in ends:
        via(x, y, "Metal1", layer)
    return ends


# NMOS ROWS
# Row A holds M2 M2 M1 M2 M2, row B the cascodes above it in the same order, each with a dummy at both ends.
row_a, gn_y = mos_row(kit.pcell("nmosHV", **NMOS), 7, NMOS_PITCH, 0.0, gate_up=False)
row_b, kick_y = mos_row(kit.pcell("nmosHV", **NMOS_CASCODE), 7, NMOS_PITCH, 11.0, gate_up=True)
m2 = [row_a[i] for i in (1, 2, 4, 5)]
m2c = [row_b[i] for i in (1, 2, 4, 5)]
edge = row_a[-1][0][-1] + 0.6
box(THICKGATEOX, -edge, gn_y - 0.7, edge, kick_y + 0.7)

# substrate ties
tie = kit.pcell("ptap1", w="88u", l="1u")
for y in (-3.3, 23.3):
    place(tie, -44.0, y)
for x in (-44.0, 43.2):
    box(METAL1, x, -3.2, x + 0.8, 24.2)
for column in (row_a[0], row_a[-1]):
    tie_dummy(column, 0.3, -2.8)
for column in (row_b[0], row_b[-1]):
    tie_dummy(column, 20.7, 23.8)

# gates
gate_bus(row_a, gn_y, TRUNK_X["GN"])
gate_bus(row_b, kick_y, TRUNK_X["KICK"])

# sources and drains
link(row_a, row_b, 9.9, 11.1, [1])                                              # Y1, Y2
bus(2.0, [row_a[3][0][0], row_a[3][0][2], row_a[0][0][2], row_a[-1][0][0]])    # VSS
bus(5.0, [s[0][i] for s in m2 for i in (0, 2)], start=-47.0)                    # RTOP
bus(8.0, [s[0][1] for s in m2])                                                 # Y2
bus(13.5, [s[0][i] for s in m2c for i in (0, 2)], end=TRUNK_X["PC"])
bus(18.5, [row_b[3][0][0], row_b[3][0][2]], end=TRUNK_X["GN"])

# PMOS ROWS
# Row D holds M3C M4C M4C M3C, row C the loads above it as M3 M4 M4 M3, with the drains joined straight up.
pmos = kit.pcell("pmosHV", **PMOS_HALF)
row_d, pc_y = mos_row(pmos, 6, PMOS_PITCH, 31.0, gate_up=False)
row_c, pg_y = mos_row(pmos, 6, PMOS_PITCH, 40.0, gate_up=True)
edge = row_c[-1][0][-1] + 0.7
box(PSD, -edge, pc_y - 0.55, edge, pg_y + 0.55)
box(THICKGATEOX, -edge - 0.2, pc_y - 0.7, edge + 0.2, pg_y + 0.7)
box(NWELL, -54.0, 27.4, 54.0, 51.6)

# well ties
tie = kit.pcell("ntap1", w="106u", l="1u")
for y in (28.2, 49.8):
    place(tie, -53.0, y)
for x in (-53.0, 52.2):
    box(METAL1, x, 28.3, x + 0.8, 50.7)
for column in (row_d[0], row_d[-1]):
    tie_dummy(column, 31.3, 28.7)
for column in (row_c[0], row_c[-1]):
    tie_dummy(column, 47.7, 50.3)

# gates
gate_bus(row_d, pc_y, TRUNK_X["PC"])
gate_bus(row_c, pg_y, TRUNK_X["PG"])

# sources and drains
m3c, m4c = [row_d[i] for i in (1, 4)], [row_d[i] for i in (2, 3)]
m3, m4 = [row_c[i] for i in (1, 4)], [row_c[i] for i in (2, 3)]
link(row_d, row_c, 38.9, 40.1, [1, 3])                                          # X3, X4
bus(33.0, [s[0][i] for s in m3c for i in (0, 2)], end=TRUNK_X["KICK"])
bus(37.0, [s[0][i] for s in m4c for i in (0, 2)], end=TRUNK_X["PG"])
bus(41.5, [s[0][i] for s in row_c for i in (0, 2)])                             # VDD
bus(44.0, [s[0][i] for s in m3 for i in (1, 3)])                                # X3
bus(46.5, [s[0][i] for s in m4 for i in (1, 3)])                                # X4

# CASCODE BIAS STRINGS
# The PMOS string leaves on Metal2 and the NMOS string on Metal4, so that their routes to the trunks never meet.
x_pstring = 69.0
x_nstring = x_pstring + PSTRING_LENGTH + 3.2
pg_end, pc_end = string(x_pstring, -2.8, PSTRING_UNITS, PSTRING_LENGTH, "Metal2")
kick_end, gn_end = string(x_nstring, -2.8, NSTRING_UNITS, NSTRING_LENGTH, "Metal4")
string_top = -2.8 + (max(PSTRING_UNITS, NSTRING_UNITS) + 1) * STRING_PITCH

# ends to the trunks
for net, (x, y) in (("PG", pg_end), ("PC", pc_end)):
    box(METAL2, TRUNK_X[net], y - 0.25, x, y + 0.25)
    via(TRUNK_X[net], y, "Metal2", "Metal3")
for net, (x, y) in (("KICK", kick_end), ("GN", gn_end)):
    box(METAL4, TRUNK_X[net] - 0.35, y - 0.25, x, y + 0.25)
    via(TRUNK_X[net], y, "Metal3", "Metal4")

# dummies to the substrate ties
box(METAL1, 43.2, -3.03, x_nstring, -2.57)
x_tie = x_nstring + NSTRING_LENGTH + 1.9
place(kit.pcell("ptap1", w="1u", l=f"{(NSTRING_UNITS + 1) * STRING_PITCH + 1:g}u"), x_tie, -3.3)
box(METAL1, x_tie - 0.6, -3.03, x_tie + 0.5, -2.57)

# PG FILTER
filter_y = 41.28
place(kit.pcell("rppd", w="1u", l="3.5u"), 65.5, filter_y)
via(66.0, filter_y - 0.28)
box(METAL2, TRUNK_X["PG"], filter_y - 0.53, 66.0, filter_y - 0.03)
pgf_y = filter_y + 3.5 + 0.28
via(66.0, pgf_y, "Metal1", "TopMetal1")

# capacitor, top plate PGF, bottom plate VDD
cap_x, cap_y = 69.6, max(string_top + 2.0, 12.0)
place(kit.pcell("cmim", w="40u", l="40u"), cap_x, cap_y)
box(TOPMETAL1, 65.18, pgf_y - 0.82, cap_x + 2.0, pgf_y + 0.82)
via(52.6, 50.3, "Metal1", "Metal5")
box(METAL5, 52.25, 49.8, cap_x, 50.8)

# TRUNKS
trunk("GN", [gn_y, 18.5], gn_end[1])
trunk("KICK", [kick_y, 33.0], kick_end[1])
trunk("PC", [13.5, pc_y], pc_end[1])
trunk("PG", [37.0, pg_y, filter_y - 0.28], pg_end[1])

# PORTS
kit.label(core, "VDD", METAL1, (0.0, 50.3))
kit.label(core, "VSS", METAL1, (0.0, -2.8))
kit.label(core, "PG", METAL3, (TRUNK_X["PG"], 45.0))
kit.label(core, "PC", METAL3, (TRUNK_X["PC"], 25.0))
kit.label(core, "KICK", METAL3, (TRUNK_X["KICK"], 25.0))
kit.label(core, "RTOP", METAL2, (-47.0, 5.0))

kit.write(core, "core")
