import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

NETLIST = kit.ROOT / "spice" / "rtrim.sp"

PITCH = 4.0           # column pitch in both arrays
TRACK = 1.0           # array routing track width
TRACK_PITCH = 1.5
HEAD = 0.6            # outward growth of a column's end heads, for two rows of Via1
VALUE_GAP = 1.1       # body to body in a value column
SWITCH_X = 6.0        # first switch
SWITCH_GAP = 2.5      # active to active
GROUP_GAP = 6.0       # between the TC switches and the value switches
FINGER = 0.83         # finger pitch of the kit's MOS PCells
BUS = 4.0             # switch bus height
DROP = 2.0            # width of a drop that lands beside the columns
SPACE = 0.6           # between drops, and from a drop to a gate line
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_SPACE = 0.29    # cut spacing once an array has more than 3 rows and 3 columns

# TC ARRAY
# S is a column of 8 short units in series, L one long unit; a dummy of each kind closes each
# end. Both paths of bits 1 and 2 are centred on the middle (8.5), and bit 0's two columns
# straddle it. A path runs from its group's node through its columns in turn.
TC_KINDS = "SLLSSLSLLSLSLSSLLS"
TC_DUMMIES = (0, 1, 16, 17)
TC_PATHS = [("RTOP", "top", [8], "tc0_long"), ("RTOP", "top", [9], "tc0_short"),
            ("tcgroup1", "bottom", [7, 10], "tc1_long"), ("tcgroup1", "bottom", [6, 11], "tc1_short"),
            ("tcgroup2", "bottom", [2, 5, 12, 15], "tc2_long"),
            ("tcgroup2", "bottom", [3, 4, 13, 14], "tc2_short")]

# VALUE ARRAY
# Each column is one value unit, its long-type strip over its short-type strip. Bit 4 spreads
# over the whole array and the small bits sit in the middle (13), each centred on it; the
# seventh interleaves with bit 4. The steps run from tc_end down to VSS, and the nodes between
# them alternate between the bottom and top sides, as in the netlist's value chain.
VALUE_COLUMNS = 27
VALUE_DUMMIES = (0, 26)
FIXED = 18
VALUE_STEPS = [[FIXED], [19], [21], [23], [25], [1], [3], [5], [7], [2, 4, 6, 8, 20, 22, 24],
               [9], [10], [16], [17], [15], [11], [13], [12, 14]]
VALUE_NODES = (["tc_end", "tap5"] + [f"bit4_{index}" for index in range(1, 9)] + ["tap4"]
               + [f"bit3_{index}" for index in range(1, 4)] + ["tap3", "bit2_1", "tap2", "tap1", "VSS"])

# SWITCH ROW
# name, net of the bottom bus, net of the top bus; a TC bit's long switch sits left of its
# short one, where its buffer's Metal1 run expects it
SWITCHES = [("tc1_long", "tcgroup2", "tc1_long"), ("tc1_short", "tcgroup2", "tc1_short"),
            ("tc0_long", "tcgroup1", "tc0_long"), ("tc0_short", "tcgroup1", "tc0_short"),
            ("tc2_long", "tc_end", "tc2_long"), ("tc2_short", "tc_end", "tc2_short"),
            ("switch4", "tap4", "tap5"), ("switch3", "tap4", "tap3"), ("switch2", "tap2", "tap3"),
            ("switch1", "tap2", "tap1"), ("switch0", "VSS", "tap1")]

top = gdstk.Cell("rtrim")


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def place(device, x, y):
    top.add(gdstk.Reference(device, (x, y)))


def vias(layer, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred."""
    if x1 - x0 < VIA - 1e-6 or y1 - y0 < VIA - 1e-6:
        raise ValueError(f"no room for a via in {x0, y0, x1, y1}")
    for space in (VIA_SPACE, ARRAY_SPACE):
        pitch = VIA + space
        columns = int((x1 - x0 - VIA) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - VIA) / pitch + 1e-6) + 1
        if columns <= 3 or rows <= 3:
            break
    left = (x0 + x1 - (columns - 1) * pitch - VIA) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - VIA) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            rect(layer, x, y, x + VIA, y + VIA)


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def shrink(box, margin=0.06):
    return box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin


def grid(value):
    return round(value / 0.005) * 0.005


def other(side):
    return "bottom" if side == "top" else "top"


def schematic_sizes():
    """Each device of the schematic by instance name: (w, l) in um of an rppd, fingers of a MOS."""
    sizes = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 6 or fields[0][:2] not in ("XR", "XM"):
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        if fields[4] == "rppd":
            sizes[fields[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
        else:
            sizes[fields[0]] = int(values["ng"])
    return sizes


def assign_rows(spans):
    """Greedy interval colouring: groups that share a row never overlap."""
    ends, rows = [], {}
    for key, (lo, hi) in sorted(spans.items(), key=lambda item: item[1]):
        for row, end in enumerate(ends):
            if lo > end + 0.6:
                ends[row], rows[key] = hi, row
                break
        else:
            rows[key] = len(ends)
            ends.append(hi)
    return rows, len(ends)


# UNIT SIZES
# The netlist's sizes, so that a new fixed part or unit length needs no edit here.
sizes = schematic_sizes()
SHORT = sizes["XRtc0_short1"]
LONG = sizes["XRtc0_long1"]
VALUE_SHORT = sizes["XRbit1_1_short"]
VALUE_LONG = sizes["XRbit1_1_long"]
FIXED_UPPER = sizes["XRfixed_upper"]
FIXED_LOWER = sizes["XRfixed_lower"]
SHORT_STEP = (LONG[1] - SHORT[1]) / 7        # 8 short units over a long unit's body
VALUE_LONG_Y = VALUE_SHORT[1] + VALUE_GAP
HEIGHTS = {"tc": LONG[1], "value": VALUE_LONG_Y + VALUE_LONG[1]}
COUNTS = {"tc": len(TC_KINDS), "value": VALUE_COLUMNS}
if (FIXED_LOWER[1] + VALUE_GAP > HEIGHTS["value"] - FIXED_UPPER[1]
        or max(FIXED_UPPER[0], FIXED_LOWER[0]) > 2.0):
    raise ValueError("the fixed part's strips do not fit a value column")

# SWITCHES
# Fingers run up; even strips go down to the bottom bus, odd strips up to the top bus, and the
# gates join in a poly bar under the active with one contact at the left end.
switches, x = [], SWITCH_X
for name, bottom_net, top_net in SWITCHES:
    fingers = sizes[f"XM{name}"]
    place(kit.pcell("nmosHV", w=f"{fingers * 10}u", l="0.45u", ng=str(fingers)), x, 0)
    end = x + 0.3 + fingers * FINGER
    for k in range(fingers + 1):
        centre = x + 0.15 + k * FINGER
        down = k % 2 == 0
        rect(kit.METAL1, centre - 0.15, -0.95 if down else 0, centre + 0.15, 10.0 if down else 10.5)
    rect(kit.GATPOLY, x - 1.02, -0.72, end - 0.34, -0.18)
    rect(kit.CONT, x - 0.95, -0.53, x - 0.79, -0.37)
    rect(kit.METAL1, x - 1.12, -0.70, x - 0.62, -0.20)
    vias(kit.VIA1, x - 0.965, -0.545, x - 0.775, -0.355)
    switches.append((name, x, end, {"bottom": bottom_net, "top": top_net}))
    x = end + (GROUP_GAP if name == "tc2_short" else SWITCH_GAP)
starts = {name: start for name, start, _, _ in switches}

# switch buses, one per run of equal nets
buses = {}
for side, left, right, y0, y1 in (("bottom", 1.3, 0.2, -0.95 - BUS, -0.95),
                                  ("top", 0.2, 0.2, 10.5, 10.5 + BUS)):
    for _, x0, x1, nets in switches:
        if (nets[side], side) in buses:
            buses[(nets[side], side)][2] = x1 + right
        else:
            buses[(nets[side], side)] = [x0 - left, y0, x1 + right, y1]
for (net, side), box in buses.items():
    rect(kit.METAL1, *box)
    if side == "top":
        rect(kit.METAL2, *box)
        vias(kit.VIA1, *shrink(box))

# BUFFERS
# Two small inverters a pin, PMOS under NMOS. A value bit's pair sits left of its switch's
# gate contact, the second inverter's output straight under it. A TC bit's first inverter sits
# so under its long switch and its second under its short switch, a Metal1 run between them.
pmos = kit.pcell("pmosHV", w="2u", l="1u", ng="1")
nmos = kit.pcell("nmosHV", w="1u", l="1u", ng="1")
gate_lines = []
pins = [(f"TRIM{bit}", starts[f"switch{bit}"] - 5.15, starts[f"switch{bit}"] - 2.4, False)
        for bit in range(5)]
pins += [(f"TC{bit}", starts[f"tc{bit}_long"] - 2.4, starts[f"tc{bit}_short"] - 2.4, True)
         for bit in range(3)]
for pin, first, second, both in pins:
    for x in (first, second):
        place(pmos, x, -12.6)
        place(nmos, x, -9.1)
        rect(kit.GATPOLY, x + 0.34, -10.42, x + 1.34, -9.28)
        rect(kit.GATPOLY, x - 0.37, -10.08, x + 0.34, -9.62)
        rect(kit.CONT, x - 0.30, -9.93, x - 0.14, -9.77)
        rect(kit.METAL1, x - 0.40, -10.0, x - 0.04, -9.7)
        rect(kit.METAL1, x + 0.07, -13.4, x + 0.23, -12.6)
        rect(kit.METAL1, x + 0.07, -8.1, x + 0.23, -7.45)
        rect(kit.METAL1, x + 1.45, -10.6, x + 1.61, -9.1)
    rect(kit.METAL1, first + 1.45, -10.0, second - 0.04, -9.7)

    # pin and switch gates
    vias(kit.VIA1, first - 0.315, -9.945, first - 0.125, -9.755)
    rect(kit.METAL2, first - 0.42, -16.0, first - 0.02, -9.6)
    kit.label(top, pin, kit.METAL2_TEXT, (first - 0.22, -15.8))
    for output in (first, second) if both else (second,):
        gate = output + 1.53
        rect(kit.METAL1, gate - 0.145, -10.6, gate + 0.145, -9.1)
        vias(kit.VIA1, gate - 0.095, -9.945, gate + 0.095, -9.755)
        rect(kit.METAL2, gate - 0.25, -10.1, gate + 0.25, -0.2)
        gate_lines.append(gate)

# well, thick oxide and VDD rail
well_left = min(gate_lines) - 4.2
well_right = max(gate_lines) + 1.8
rect(kit.NWELL, well_left, -14.84, well_right, -9.98)
rect(kit.THICKGATEOX, well_left, -13.22, well_right, -7.58)
place(kit.pcell("ntap1", w=f"{well_right - well_left - 0.5:.2f}u", l="1u"), well_left + 0.25, -14.6)
rect(kit.METAL1, well_left, -14.8, well_right, -13.4)
kit.label(top, "VDD", kit.METAL1_TEXT, (well_left + 0.5, -14.1))

# ARRAY PLACES
# Each array sits centred over its own switches; a column's x is its left edge.
origins = {}
for array, prefix in (("tc", "tc"), ("value", "switch")):
    own = [(start, end) for name, start, end, _ in switches if name.startswith(prefix)]
    width = (COUNTS[array] - 1) * PITCH + 2.0
    origins[array] = grid((own[0][0] + own[-1][1] - width) / 2)


def column_x(array, index):
    return origins[array] + index * PITCH


def stub(array, index):
    x = column_x(array, index)
    return x + 0.5, x + 1.5


def extent(array):
    """x range of an array with its substrate columns."""
    return column_x(array, 0) - 2.0, column_x(array, COUNTS[array] - 1) + 4.0


# GROUPS
# Each end of a working column belongs to one group, (net, side), with the array and its columns.
groups = {}
for start, side, indices, end in TC_PATHS:
    nodes = [start] + [f"{end}_link{index}" for index in range(1, len(indices))] + [end]
    for step, index in enumerate(indices):
        here = side if step % 2 == 0 else other(side)
        groups.setdefault((nodes[step], here), ("tc", set()))[1].add(index)
        groups.setdefault((nodes[step + 1], other(here)), ("tc", set()))[1].add(index)
for step, indices in enumerate(VALUE_STEPS):
    for node in (step, step + 1):
        side = "bottom" if node % 2 == 0 else "top"
        groups.setdefault((VALUE_NODES[node], side), ("value", set()))[1].update(indices)
groups = {key: (array, sorted(members)) for key, (array, members) in groups.items()}

# DROPS
# Each net that reaches a switch drops in Metal3 onto that switch's bus: over one of its own
# columns where the bus lies under one, else beside the arrays, else between two columns. The
# last two land on a pad of the net's track.


def landing(net):
    return "top" if (net, "top") in buses else "bottom"


def free(span, others):
    return all(span[1] + SPACE <= lo or span[0] >= hi + SPACE for lo, hi in others)


def choose_drop(key, taken):
    net, side = key
    array, members = groups[key]
    bus = buses[(net, landing(net))]
    lo, hi = bus[0] + 0.5, bus[2] - 0.5
    blocked = list(taken)
    if landing(net) == "bottom":
        blocked += [(gate - 0.25, gate + 0.25) for gate in gate_lines]
    centre = (stub(array, members[0])[0] + stub(array, members[-1])[1]) / 2

    # over an own column
    spans = [stub(array, index) for index in members]
    spans = [span for span in spans if span[0] >= lo and span[1] <= hi and free(span, blocked)]
    if spans:
        return min(spans, key=lambda span: abs(span[0] - (lo + hi) / 2)), "column"

    # beside the arrays
    walls = sorted(extent(name) for name in origins) + [(hi + DROP + 1.0, hi + DROP + 1.0)]
    spans, x = [], lo
    for wall in walls:
        start = grid(x + 0.0025)
        while start + DROP <= min(hi, wall[0] - 1.0) + 1e-6:
            if free((start, start + DROP), blocked):
                spans.append((start, start + DROP))
            start += 0.25
        x = max(x, wall[1] + 1.0)
    if spans:
        return min(spans, key=lambda span: abs(span[0] - centre)), "pad"

    # between two columns, 0.4 um from their stubs
    spans = [(column_x(array, index) + 1.9, column_x(array, index) + PITCH + 0.1)
             for index in range(COUNTS[array] - 1)]
    spans = [span for span in spans if span[0] >= lo and span[1] <= hi and free(span, blocked)]
    if not spans:
        raise RuntimeError(f"no room for the drop of {net}")
    return min(spans, key=lambda span: abs(span[0] - centre)), "pad"


# narrowest buses first
drops, taken = {}, []
reaching = [key for key in groups if (key[0], landing(key[0])) in buses]
widths = {key: buses[(key[0], landing(key[0]))][2] - buses[(key[0], landing(key[0]))][0] for key in reaching}
for key in sorted(reaching, key=widths.get):
    drops[key] = choose_drop(key, taken)
    taken.append(drops[key][0])

# CHANNELS
# Contiguous groups get an M2 plate over their heads, the others a Metal1 track in a channel:
# one under both arrays, one over each.
plates, spans = {}, {}
for key, (array, members) in groups.items():
    padded = key in drops and drops[key][1] == "pad"
    if members[-1] - members[0] + 1 == len(members) and not padded:
        plates[key] = (members[0], members[-1])
        continue
    span = [stub(array, members[0])[0], stub(array, members[-1])[1]]
    if padded:
        span = [min(span[0], drops[key][0][0]), max(span[1], drops[key][0][1])]
    spans[key] = span


def channel(key):
    return "bottom" if key[1] == "bottom" else f"top {groups[key][0]}"


rows, counts = {}, {}
for name in ("bottom", "top tc", "top value"):
    found, counts[name] = assign_rows({key: span for key, span in spans.items() if channel(key) == name})
    rows.update(found)

y_array = 10.5 + BUS + 1.5 + 0.5 + HEAD + 0.43 + TRACK + (max(counts["bottom"], 1) - 1) * TRACK_PITCH
heads = {}
for array, height in HEIGHTS.items():
    heads[(array, "bottom")] = (y_array - 0.43 - HEAD, y_array - 0.13)
    heads[(array, "top")] = (y_array + height + 0.13, y_array + height + 0.43 + HEAD)


def row_y(key, row):
    array, side = groups[key][0], key[1]
    if side == "bottom":
        y1 = heads[(array, "bottom")][0] - 0.5 - row * TRACK_PITCH
        return y1 - TRACK, y1
    y0 = heads[(array, "top")][1] + 0.5 + row * TRACK_PITCH
    return y0, y0 + TRACK


# COLUMNS
short_unit = kit.pcell("rppd", w=f"{SHORT[0]}u", l=f"{SHORT[1]}u")
long_unit = kit.pcell("rppd", w=f"{LONG[0]}u", l=f"{LONG[1]}u")
value_short = kit.pcell("rppd", w=f"{VALUE_SHORT[0]}u", l=f"{VALUE_SHORT[1]}u")
value_long = kit.pcell("rppd", w=f"{VALUE_LONG[0]}u", l=f"{VALUE_LONG[1]}u")
fixed_upper = kit.pcell("rppd", w=f"{FIXED_UPPER[0]}u", l=f"{FIXED_UPPER[1]}u")
fixed_lower = kit.pcell("rppd", w=f"{FIXED_LOWER[0]}u", l=f"{FIXED_LOWER[1]}u")


def strip(device, size, x, y):
    """One rppd centred in a 2 um column; returns the Metal1 boxes of its bottom and top heads."""
    left = grid(x + (2.0 - size[0]) / 2)
    place(device, left, y)
    return ((left + 0.02, y - 0.43, left + size[0] - 0.02, y - 0.13),
            (left + 0.02, y + size[1] + 0.13, left + size[0] - 0.02, y + size[1] + 0.43))


def link(lower, upper):
    """Metal1 from a strip's top head to the bottom head of the strip above."""
    rect(kit.METAL1, max(upper[0], lower[0]), lower[1], min(upper[2], lower[2]), upper[3])


def column(kind, x):
    """Draws a column from y_array up; returns every head's Metal1 box, bottom to top."""
    if kind == "L":
        return list(strip(long_unit, LONG, x, y_array))
    if kind == "S":
        boxes = []
        for index in range(8):
            boxes += strip(short_unit, SHORT, x, y_array + grid(index * SHORT_STEP))
        for index in range(7):
            link(boxes[2 * index + 1], boxes[2 * index + 2])
        return boxes
    if kind == "fixed":
        lower = strip(fixed_lower, FIXED_LOWER, x, y_array)
        upper = strip(fixed_upper, FIXED_UPPER, x, y_array + HEIGHTS["value"] - FIXED_UPPER[1])
    else:
        lower = strip(value_short, VALUE_SHORT, x, y_array)
        upper = strip(value_long, VALUE_LONG, x, y_array + VALUE_LONG_Y)
    link(lower[1], upper[0])
    return [*lower, *upper]


kinds = {("tc", index): kind for index, kind in enumerate(TC_KINDS)}
kinds.update({("value", index): "fixed" if index == FIXED else "V" for index in range(VALUE_COLUMNS)})
dummies = [("tc", index) for index in TC_DUMMIES] + [("value", index) for index in VALUE_DUMMIES]
column_heads = {}
for (array, index), kind in kinds.items():
    x = column_x(array, index)
    column_heads[(array, index)] = column(kind, x)
    if (array, index) not in dummies:
        for side in ("bottom", "top"):
            rect(kit.METAL1, x + 0.02, heads[(array, side)][0], x + 1.98, heads[(array, side)][1])

# dummies, every head tied to a substrate column at each end of each array
for array in origins:
    count = COUNTS[array]
    y0, y1 = y_array - 0.43, heads[(array, "top")][1] - HEAD
    ties = ((column_x(array, 0) - 2.0, (0, 1)), (column_x(array, count - 1) + 3.0, (count - 1, count - 2)))
    for tie, ends in ties:
        place(kit.pcell("ptap1", w="1u", l=f"{y1 - y0:.2f}u"), tie, y0)
        rect(kit.METAL1, tie, y0, tie + 1.0, y1)
        for index in ends:
            if (array, index) in dummies:
                for box in column_heads[(array, index)]:
                    rect(kit.METAL1, min(tie, box[0]), box[1], max(tie + 1.0, box[2]), box[3])

# ROUTING
metal2 = {}
for key, (array, members) in groups.items():
    side = key[1]
    y0, y1 = heads[(array, side)]
    shapes = metal2.setdefault(key, [])
    for index in members:
        x = column_x(array, index)
        vias(kit.VIA1, *shrink((x + 0.02, y0, x + 1.98, y1)))
    if key in plates:
        lo, hi = plates[key]
        shapes.append((column_x(array, lo) + 0.02, y0, column_x(array, hi) + 1.98, y1))
        continue
    row = row_y(key, rows[key])
    track = (spans[key][0], row[0], spans[key][1], row[1])
    rect(kit.METAL1, *track)
    for index in members:
        x = column_x(array, index)
        box = [x + 0.5, track[1], x + 1.5, y1] if side == "bottom" else [x + 0.5, y0, x + 1.5, track[3]]

        # a stub under its own drop runs on through every track row, for more Via2 cuts
        if key in drops and drops[key][0] == stub(array, index):
            outer = row_y(key, counts[channel(key)] - 1)
            if side == "bottom":
                box[1] = outer[0]
            else:
                box[3] = outer[1]
        shapes += [tuple(box), (x + 0.02, y0, x + 1.98, y1)]
        vias(kit.VIA1, x + 0.55, track[1] + 0.06, x + 1.45, track[3] - 0.06)
    if key in drops and drops[key][1] == "pad":
        pad = (drops[key][0][0], track[1], drops[key][0][1], track[3])
        shapes.append(pad)
        vias(kit.VIA1, *shrink(pad))
for shapes in metal2.values():
    for box in shapes:
        rect(kit.METAL2, *box)

# Metal3 drops onto the switch buses
# A pad's drop stops at the pad. A stub overlaps its own head, so each cut area is taken once.
for key, (span, kind) in drops.items():
    x0, x1 = span
    joined = [box for box in metal2[key] if box[0] < x1 and box[2] > x0]
    if kind == "pad":
        joined = [box for box in joined if (box[0], box[2]) == span]
    bus = buses[(key[0], landing(key[0]))]
    drop = (x0, bus[1], x1, max(box[3] for box in joined))
    rect(kit.METAL3, *drop)
    cut = []
    for box in joined:
        inner = overlap(box, drop)
        if inner and not any(overlap(inner, done) for done in cut):
            vias(kit.VIA2, *shrink(inner))
            cut.append(inner)
    land = overlap(bus, drop)
    if landing(key[0]) == "bottom":
        rect(kit.METAL2, *land)
        vias(kit.VIA1, *shrink(land))
    vias(kit.VIA2, *shrink(land))

# RTOP on its plate
plate = metal2[("RTOP", "top")][0]
kit.label(top, "RTOP", kit.METAL2_TEXT, ((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2))

# VSS rail with its substrate tie under the switches; the bit-0 switch's bottom bus joins it
rail_left = min(well_left, extent("tc")[0])
rail_right = switches[-1][2] + 2.0
place(kit.pcell("ptap1", w=f"{rail_right - rail_left:.2f}u", l="1u"), rail_left, -6.95)
rect(kit.METAL1, rail_left, -7.45, rail_right, -5.45)
vss_bus = buses[("VSS", "bottom")]
rect(kit.METAL1, vss_bus[0], -5.45, vss_bus[2], vss_bus[1])
kit.label(top, "VSS", kit.METAL1_TEXT, (rail_left + 0.5, -6.45))

kit.write(top, "rtrim")
