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
PULL_UNITS = 5              # PG and KICK to their power-down switches
PSTRING_LENGTH = 19.7       # um, one unit
NSTRING_LENGTH = 18.4
STRING_WIDTH = 0.5
STRING_PITCH = 1.5

# DEVICES
NMOS = {"w": "14u", "l": "6.8u", "ng": "2"}             # M1, M2
NMOS_CASCODE = {"w": "28u", "l": "1.6u", "ng": "4"}     # M1C, M2C
NMOS_DUMMY = {"w": "7u", "l": "6.8u", "ng": "1"}        # one finger of each row's unit
CASCODE_DUMMY = {"w": "7u", "l": "1.6u", "ng": "1"}
PMOS_HALF = {"w": "24u", "l": "4.8u", "ng": "3"}        # half of M3, M4, M3C, M4C
BUFFER_NMOS = {"w": "1u", "l": "1u", "ng": "1"}         # EN buffer
BUFFER_PMOS = {"w": "2u", "l": "1u", "ng": "1"}
SWITCH = {"w": "1u", "l": "0.45u", "ng": "1"}           # PG pull-up, KICK pull-down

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
NBULAY = kit.NBULAY
THICKGATEOX = kit.THICKGATEOX

# FLOORPLAN
UNIT_GAP = 1.5              # Activ to Activ in a row
WELL_MARGIN = 0.8           # N+ Activ to a ring's NWell, at least 0.62 in thick oxide (NW.d1)
RING = 1.4                  # NWell ring side
RING_TIED = 2.3             # ring side that holds the ring's tie, which NWell encloses by 0.62 (NW.e1)
BURIED_INSET = 0.4          # nBuLay edge inside the ring, 1.0 um from outside N+ (NBL.e)
CASCODE_Y = 10.0
LINK_Y = 9.3
WELL_TIE_Y = -2.8           # RTOP in the wells, VSS under M1
WELL_BOTTOM = -4.0
RING_TIE_Y = WELL_BOTTOM - RING_TIED + 1.15
RTOP_Y = 3.5                # RTOP bus over M2's sources
BOTTOM_TIE_Y = -7.5
STRAP_X = 55.5              # VSS strap joining the tie rows, left of the trunks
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
    # A one-finger PCell draws its strips twice, so repeats are dropped.
    boxes = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == layer]
    return sorted({(round((x0 + x1) / 2, 4), round(x1 - x0, 4)) for (x0, _), (x1, _) in boxes})


def activ_size(device):
    activ = max((p for p in device.polygons if (p.layer, p.datatype) == kit.ACTIV), key=lambda p: p.area())
    return activ.bounding_box()[1]


def bus(y, xs, start=None, end=None, layer=METAL2):
    """A horizontal wire at y with a via down to Metal1 at every x."""
    left = min(xs + [start if start is not None else math.inf])
    right = max(xs + [end if end is not None else -math.inf])
    box(layer, left - 0.35, y - 0.25, right + 0.35, y + 0.25)
    for x in xs:
        via(x, y)


def mos_row(units, y, gate_up):
    """Devices as (PCell, centre x) with their gates on a poly bar above or below; per device the strip x and the gate x."""
    columns = []
    for device, centre in units:
        width, height = activ_size(device)
        strips = [x for x, _ in centres(device, METAL1)]
        fingers = [(x - w / 2, x + w / 2) for x, w in centres(device, GATPOLY)]
        gate_y = y + height + 0.48 if gate_up else y - 0.48
        x = centre - width / 2
        place(device, x, y)
        box(GATPOLY, x + fingers[0][0], gate_y - 0.35, x + fingers[-1][1], gate_y + 0.35)
        for x0, x1 in fingers:
            via(x + (x0 + x1) / 2, gate_y, "GatPoly", "Metal1")
        columns.append(([x + s for s in strips], [x + (x0 + x1) / 2 for x0, x1 in fingers]))
    return columns, gate_y


def one_finger(device, x, y, gate_y):
    """A one-finger device at (x, y) with its gate run on poly to gate_y; its strips' x and its gate's x."""
    place(device, x, y)
    (centre, length), = centres(device, GATPOLY)
    height = activ_size(device)[1]
    box(GATPOLY, x + centre - length / 2, min(gate_y, y + height), x + centre + length / 2, max(gate_y, y))
    return [x + s for s, _ in centres(device, METAL1)], x + centre


def tie_dummy(column, y_strips, y_tie):
    strips, _ = column
    box(METAL1, strips[0] - 0.08, min(y_strips, y_tie), strips[-1] + 0.08, max(y_strips, y_tie))


def gate_bus(columns, gate_y, end):
    active = columns[1:-1]
    box(METAL1, active[0][1][0] - 0.3, gate_y - 0.25, active[-1][1][-1] + 0.3, gate_y + 0.25)

    # Metal2 leaves from the last device only, so that the VSS drops cross row A's gates on Metal2.
    # Vias go over the fingers. One over a strip would sit 0.17 um from the strip's end (M1.b).
    bus(gate_y, active[-1][1], end=end)


def link(lower, upper, y0, y1, indices):
    for (low, _), (up, _) in zip(lower[1:-1], upper[1:-1]):
        for i in indices:
            box(METAL1, low[i] - 0.15, y0, up[i] + 0.15, y1)


def cascode_link(lower, upper, lower_top, upper_bottom):
    """Each lower device's middle strip up to the source strips of the cascode above it."""
    for (low, _), (up, _) in zip(lower[1:-1], upper[1:-1]):
        middle, sources = low[len(low) // 2], up[1::2]
        box(METAL1, middle - 0.15, lower_top - 0.1, middle + 0.15, LINK_Y + 0.15)
        box(METAL1, sources[0] - 0.15, LINK_Y - 0.15, sources[-1] + 0.15, LINK_Y + 0.15)
        for x in sources:
            box(METAL1, x - 0.15, LINK_Y - 0.15, x + 0.15, upper_bottom + 0.1)


def trunk(net, ys, reach):
    x = TRUNK_X[net]
    box(METAL3, x - 0.25, min(ys + [reach]) - 0.35, x + 0.25, max(ys + [reach]) + 0.35)
    for y in ys:
        via(x, y, "Metal2", "Metal3")


def isolated_well(x0, x1, top):
    """NWell ring on nBuLay round the p-well from (x0, WELL_BOTTOM) to (x1, top), with its tie along its bottom side."""
    bottom = WELL_BOTTOM - RING_TIED
    box(NWELL, x0 - RING, bottom, x1 + RING, WELL_BOTTOM)
    box(NWELL, x0 - RING, top, x1 + RING, top + RING)
    box(NWELL, x0 - RING, bottom, x0, top + RING)
    box(NWELL, x1, bottom, x1 + RING, top + RING)
    box(NBULAY, x0 - RING + BURIED_INSET, bottom + BURIED_INSET, x1 + RING - BURIED_INSET, top + RING - BURIED_INSET)
    tie_left, tie_right = x0 - RING + 0.75, x1 + RING - 0.75
    place(kit.pcell("ntap1", w=f"{tie_right - tie_left:.2f}u", l="1u"), tie_left, RING_TIE_Y - 0.5)

    # RTOP tie
    place(kit.pcell("ptap1", w=f"{x1 - x0 - 1.4:.2f}u", l="1u"), x0 + 0.7, WELL_TIE_Y - 0.5)


def string(x_left, y0, units, length):
    """Horizontal rppd strips in series with a dummy at each end; the pad of every node from the bottom, as (x, y)."""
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

    nodes = [(left, ys[1])]
    nodes += [(right if k % 2 else left, (ys[k] + ys[k + 1]) / 2) for k in range(1, units)]
    nodes.append((left if units % 2 == 0 else right, ys[units]))
    return nodes


# NMOS ROWS
# Row A holds M2 M2 M1 M2 M2 and row B the cascodes above it in the same order, each with a
# one-finger dummy at both ends. Each pair of M2 units sits in an isolated p-well of its own,
# whose body is RTOP; M1 stays on the substrate between the two wells.
unit = kit.pcell("nmosHV", **NMOS)
dummy = kit.pcell("nmosHV", **NMOS_DUMMY)
cascode = kit.pcell("nmosHV", **NMOS_CASCODE)
cascode_dummy = kit.pcell("nmosHV", **CASCODE_DUMMY)
unit_width, unit_height = activ_size(unit)
dummy_width = activ_size(dummy)[0]
ring_inner = unit_width / 2 + WELL_MARGIN
well_left = ring_inner + RING
m2_near = well_left + WELL_MARGIN + unit_width / 2
m2_far = m2_near + unit_width + UNIT_GAP
dummy_x = m2_far + (unit_width + dummy_width) / 2 + UNIT_GAP
well_right = dummy_x + dummy_width / 2 + WELL_MARGIN
ring_outer = well_right + RING
cascode_dummy_x = m2_far + (activ_size(cascode)[0] + activ_size(cascode_dummy)[0]) / 2 + UNIT_GAP

active_x = [-m2_far, -m2_near, 0.0, m2_near, m2_far]
row_a, gn_y = mos_row([(dummy, -dummy_x)] + [(unit, x) for x in active_x] + [(dummy, dummy_x)], 0.0, gate_up=False)
row_b, kick_y = mos_row([(cascode_dummy, -cascode_dummy_x)] + [(cascode, x) for x in active_x]
                        + [(cascode_dummy, cascode_dummy_x)], CASCODE_Y, gate_up=True)
m1, m2 = row_a[3], [row_a[i] for i in (1, 2, 4, 5)]
m1c, m2c = row_b[3], [row_b[i] for i in (1, 2, 4, 5)]
top_tie_y = kick_y + 2.32

# isolated wells, with the dummies on RTOP
isolated_well(-well_right, -well_left, unit_height + 0.7)
isolated_well(well_left, well_right, unit_height + 0.7)
for column in (row_a[0], row_a[-1]):
    tie_dummy(column, 0.3, WELL_TIE_Y)

# ring ties to RTOP, up the left side to its bus
# Both rings and their nBuLay sit on RTOP with the p-wells, so no junction couples the supply
# into the core resistor (doc/notes.rst, "Tie of M2's isolated wells").
tie_x = -ring_outer - 1.05
box(METAL1, -ring_inner - 1.0, RING_TIE_Y - 0.25, ring_inner + 1.0, RING_TIE_Y + 0.25)
box(METAL1, tie_x - 0.25, RING_TIE_Y - 0.25, -ring_outer + 1.0, RING_TIE_Y + 0.25)
box(METAL1, tie_x - 0.25, RING_TIE_Y - 0.25, tie_x + 0.25, RTOP_Y + 0.25)

# substrate ties
place(kit.pcell("ptap1", w=f"{2 * ring_inner - 1.4:.2f}u", l="1u"), -ring_inner + 0.7, WELL_TIE_Y - 0.5)
tie_right = ring_outer + 0.2
place(kit.pcell("ptap1", w=f"{2 * tie_right:.2f}u", l="1u"), -tie_right, BOTTOM_TIE_Y - 0.5)
box(METAL1, tie_right - 0.3, BOTTOM_TIE_Y - 0.23, STRAP_X + 0.8, BOTTOM_TIE_Y + 0.23)
top_right = cascode_dummy_x + 1.5
place(kit.pcell("ptap1", w=f"{2 * top_right:.2f}u", l="1u"), -top_right, top_tie_y - 0.5)
box(METAL1, top_right - 0.3, top_tie_y - 0.23, STRAP_X + 0.8, top_tie_y + 0.23)
box(METAL1, STRAP_X, BOTTOM_TIE_Y - 0.5, STRAP_X + 0.8, top_tie_y + 0.5)
for column in (row_b[0], row_b[-1]):
    tie_dummy(column, CASCODE_Y + unit_height - 0.3, top_tie_y)
box(THICKGATEOX, -ring_outer - 1.2, BOTTOM_TIE_Y - 1.2, ring_outer + 1.2, top_tie_y + 1.2)

# gates
gate_bus(row_a, gn_y, TRUNK_X["GN"])
gate_bus(row_b, kick_y, TRUNK_X["KICK"])

# sources and drains
cascode_link(row_a, row_b, unit_height, CASCODE_Y)                              # Y1, Y2
bus(1.5, [m1[0][0], m1[0][-1]])                                                  # VSS
bus(RTOP_Y, [s[0][i] for s in m2 for i in (0, 2)] + [row_a[0][0][0], row_a[-1][0][-1], tie_x])  # RTOP
bus(5.5, [s[0][1] for s in m2])                                                  # Y2
bus(CASCODE_Y + 2.0, [s[0][i] for s in m2c for i in (0, 2, 4)], end=TRUNK_X["PC"])
bus(CASCODE_Y + 5.0, [m1c[0][i] for i in (0, 2, 4)], end=TRUNK_X["GN"])

# VSS drops from M1's sources
for x in (m1[0][0], m1[0][-1]):
    box(METAL2, x - 0.25, BOTTOM_TIE_Y, x + 0.25, 1.5)
    via(x, WELL_TIE_Y)
    via(x, BOTTOM_TIE_Y)

# PMOS ROWS
# Row D holds M3C M4C M4C M3C, row C the loads above it as M3 M4 M4 M3, with the drains joined straight up.
pmos = kit.pcell("pmosHV", **PMOS_HALF)
pmos_x = [(i - 2.5) * PMOS_PITCH for i in range(6)]
row_d, pc_y = mos_row([(pmos, x) for x in pmos_x], 31.0, gate_up=False)
row_c, pg_y = mos_row([(pmos, x) for x in pmos_x], 40.0, gate_up=True)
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
# Each column starts at PC or GN and runs on past PG or KICK with the units of its power-down pull,
# whose far end leaves at the top on Metal4.
x_pstring = 69.0
x_nstring = x_pstring + PSTRING_LENGTH + 3.2
pstring = string(x_pstring, BOTTOM_TIE_Y, PSTRING_UNITS + PULL_UNITS, PSTRING_LENGTH)
nstring = string(x_nstring, BOTTOM_TIE_Y, NSTRING_UNITS + PULL_UNITS, NSTRING_LENGTH)
pc_end, pg_end, pg_pull_end = pstring[0], pstring[PSTRING_UNITS], pstring[-1]
gn_end, kick_end, kick_pull_end = nstring[0], nstring[NSTRING_UNITS], nstring[-1]
for x, y in (pc_end, pg_end):
    via(x, y, "Metal1", "Metal2")
for x, y in (gn_end, kick_end, pg_pull_end, kick_pull_end):
    via(x, y, "Metal1", "Metal4")
string_top = BOTTOM_TIE_Y + (max(PSTRING_UNITS, NSTRING_UNITS) + PULL_UNITS + 1) * STRING_PITCH

# ends to the trunks
for net, (x, y) in (("PG", pg_end), ("PC", pc_end)):
    box(METAL2, TRUNK_X[net], y - 0.25, x, y + 0.25)
    via(TRUNK_X[net], y, "Metal2", "Metal3")
for net, (x, y) in (("KICK", kick_end), ("GN", gn_end)):
    box(METAL4, TRUNK_X[net] - 0.35, y - 0.25, x, y + 0.25)
    via(TRUNK_X[net], y, "Metal3", "Metal4")

# dummies to the substrate ties
box(METAL1, STRAP_X, BOTTOM_TIE_Y - 0.23, x_nstring, BOTTOM_TIE_Y + 0.23)
x_tie = x_nstring + NSTRING_LENGTH + 1.9
tie_length = (NSTRING_UNITS + PULL_UNITS + 1) * STRING_PITCH + 1
place(kit.pcell("ptap1", w="1u", l=f"{tie_length:g}u"), x_tie, BOTTOM_TIE_Y - 0.5)
box(METAL1, x_tie - 0.6, BOTTOM_TIE_Y - 0.23, x_tie + 0.5, BOTTOM_TIE_Y + 0.23)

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

# POWER-DOWN
# The EN buffer and the two switches sit between the NMOS and PMOS rows, the NMOS above the top
# substrate tie and the PMOS in a tongue of the loads' NWell, with all gate contacts on one line.
buffer_nmos = kit.pcell("nmosHV", **BUFFER_NMOS)
buffer_pmos = kit.pcell("pmosHV", **BUFFER_PMOS)
switch_nmos = kit.pcell("nmosHV", **SWITCH)
switch_pmos = kit.pcell("pmosHV", **SWITCH)
x_buffer = 43.0             # the first source drop clears the end of the top tie's Metal1 (M1.b)
nmos_y = top_tie_y + 1.2
pmos_y = nmos_y + 2.3
control_y = nmos_y + 1.65
n_sources, p_sources = [], []

# buffer, drains joined straight up
drains, gates = [], []
for x in (x_buffer, x_buffer + 3.0):
    (n_source, drain), gate = one_finger(buffer_nmos, x, nmos_y, control_y)
    (p_source, _), _ = one_finger(buffer_pmos, x, pmos_y, control_y)
    via(gate, control_y, "GatPoly", "Metal1")
    box(METAL1, drain - 0.1, nmos_y, drain + 0.1, pmos_y + activ_size(buffer_pmos)[1])
    drains.append(drain)
    gates.append(gate)
    n_sources.append(n_source)
    p_sources.append(p_source)

# switches
x_pull_up, x_pull_down = x_buffer + 6.0, x_buffer + 8.0
(p_source, pg_pull_drain), pull_up_gate = one_finger(switch_pmos, x_pull_up, pmos_y, control_y)
(n_source, kick_pull_drain), pull_down_gate = one_finger(switch_nmos, x_pull_down, nmos_y, control_y)
for x in (pull_up_gate, pull_down_gate):
    via(x, control_y, "GatPoly", "Metal1")
n_sources.append(n_source)
p_sources.append(p_source)

# well, thick oxide and supplies
switch_width = activ_size(switch_nmos)[0]
box(NWELL, x_buffer - 0.62, pmos_y - 0.62, x_pull_up + switch_width + 0.62, 27.4)
box(THICKGATEOX, x_buffer - 0.7, top_tie_y + 1.2, x_pull_down + switch_width + 0.7, pmos_y + 2.7)
for x in n_sources:
    box(METAL1, x - 0.1, top_tie_y, x + 0.1, nmos_y + 0.5)
for x in p_sources:
    box(METAL1, x - 0.1, pmos_y + 0.5, x + 0.1, 28.7)

# gates: EN from the left edge, en_inverted on to the pull-down, en_buffered to the pull-up
box(METAL2, -54.0, control_y - 0.15, gates[0], control_y + 0.15)
via(gates[0], control_y)
box(METAL1, drains[0], control_y - 0.15, gates[1], control_y + 0.15)
box(METAL2, gates[1], control_y - 0.15, pull_down_gate, control_y + 0.15)
via(gates[1], control_y)
via(pull_down_gate, control_y)
box(METAL1, drains[1], control_y - 0.15, pull_up_gate, control_y + 0.15)

# pulls on Metal4, through the gap between the trunks and the strings
# The KICK pull turns left of the PG pull and ends below it, so that the two never cross.
for (x, y), drain, drain_y, x_turn in ((kick_pull_end, kick_pull_drain, nmos_y + 0.5, 65.0),
                                       (pg_pull_end, pg_pull_drain, pmos_y + 0.5, 66.0)):
    box(METAL4, x_turn - 0.25, y - 0.25, x, y + 0.25)
    box(METAL4, x_turn - 0.25, y - 0.25, x_turn + 0.25, drain_y + 0.25)
    box(METAL4, drain, drain_y - 0.25, x_turn + 0.25, drain_y + 0.25)
    via(drain, drain_y, "Metal1", "Metal4")

# TRUNKS
trunk("GN", [gn_y, CASCODE_Y + 5.0], gn_end[1])
trunk("KICK", [kick_y, 33.0], kick_end[1])
trunk("PC", [CASCODE_Y + 2.0, pc_y], pc_end[1])
trunk("PG", [37.0, pg_y, filter_y - 0.28], pg_end[1])

# PORTS
kit.label(core, "VDD", METAL1, (0.0, 50.3))
kit.label(core, "VSS", METAL1, (0.0, BOTTOM_TIE_Y))
kit.label(core, "PG", METAL3, (TRUNK_X["PG"], 45.0))
kit.label(core, "PC", METAL3, (TRUNK_X["PC"], 25.0))
kit.label(core, "KICK", METAL3, (TRUNK_X["KICK"], 25.0))
kit.label(core, "RTOP", METAL2, (tie_x, RTOP_Y))
kit.label(core, "EN", METAL2, (-53.7, control_y))

kit.write(core, "core")
