import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PITCH = 3.0           # strip pitch in the array
POSITIONS = 57        # 55 units and a dummy at each end
TRACK = 1.0           # array routing track width
TRACK_PITCH = 1.5
SWITCH_X = 19.0       # first switch, so that the bit-1 junction sits under the middle bits
SWITCH_GAP = 2.5      # active to active
FINGER = 0.83         # finger pitch of the kit's MOS PCells
BUS = 4.0             # switch bus height
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_SPACE = 0.29    # cut spacing once an array has more than 3 rows and 3 columns
UNIT_LENGTH = 3.25    # rppd strip length, body only

# ARRAY ORDER
# Positions from left to right. The small bits are centred on position 31, which is also the
# centroid of bit 4 and, within a position, of the base. Bit 4 runs out and back so that both
# of its ends sit at the left, over the small switches; its seventh (seven units in parallel)
# sits there too, since its matching hardly counts.
BASE_PAIR = [5, 6]
BIT4 = [7, 20, 38, 48, 53, 43, 24, 15]
EXCESS = list(range(8, 15))
BIT3 = [28, 34, 35, 27]
BIT2 = [33, 29]
BIT1 = [31]
BIT0 = [30, 32]

# M3 drops from the array to the switch buses: (net, side of the array), x range, landing
DROPS = {
    ("tap5", "top"): ((19.0, 23.0), "top"),
    ("tap4", "bottom"): ((26.0, 34.0), "bottom"),
    ("tap3", "bottom"): ((49.9, 51.1), "top"),
    ("tap2", "bottom"): ((85.0, 89.0), "bottom"),
    ("tap1", "top"): ((90.0, 98.0), "top"),
    ("VSS", "bottom"): ((100.0, 106.0), "bottom"),
    ("RTOP", "top"): ((165.0, 167.0), "edge"),
}

# drops that meet their track between two strips, on an M2 pad of this x range
PADS = {("tap3", "bottom"): (49.9, 51.1), ("VSS", "bottom"): (100.9, 102.1)}

# bit, fingers, net of the bottom bus, net of the top bus
SWITCHES = [(4, 5, "tap4", "tap5"), (3, 10, "tap4", "tap3"), (2, 20, "tap2", "tap3"),
            (1, 40, "tap2", "tap1"), (0, 80, "VSS", "tap1")]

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


def resistor_chain():
    """Series steps from RTOP down to VSS, each a list of parallel positions, and their nodes."""
    taken = set(BASE_PAIR + BIT4 + EXCESS + BIT3 + BIT2 + BIT1 + BIT0)
    base = sorted(set(range(1, POSITIONS - 1)) - taken, reverse=True)
    steps = [[p] for p in base] + [BASE_PAIR]
    nodes = ["RTOP"] + [f"base_{i}" for i in range(1, 30)] + ["tap5"]
    steps += [[p] for p in BIT4] + [EXCESS]
    nodes += [f"bit4_{i}" for i in range(1, 9)] + ["tap4"]
    for bit, positions, tap in ((3, BIT3, "tap3"), (2, BIT2, "tap2")):
        steps += [[p] for p in positions]
        nodes += [f"bit{bit}_{i}" for i in range(1, len(positions))] + [tap]
    steps += [BIT1, BIT0]
    nodes += ["tap1", "VSS"]
    assert len(base) == 29 and len(steps) + 1 == len(nodes)
    return steps, nodes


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


# SWITCHES
# Fingers run up; even strips go down to the bottom bus, odd strips up to the top bus, and the
# gates join in a poly bar under the active with one contact at the left end.
switches, x = [], SWITCH_X
for bit, fingers, bottom_net, top_net in SWITCHES:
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
    switches.append((bit, x, end, {"bottom": bottom_net, "top": top_net}))
    x = end + SWITCH_GAP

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
# Two minimum inverters a bit, PMOS under NMOS, the output of the second one straight under
# the gate contact of its switch.
pmos = kit.pcell("pmosHV", w="2u", l="0.45u", ng="1")
nmos = kit.pcell("nmosHV", w="1u", l="0.45u", ng="1")
gate_lines = []
for bit, x_switch, *_ in switches:
    gate = x_switch - 0.87
    second = gate - 0.98
    first = second - 2.2
    for x in (first, second):
        place(pmos, x, -12.6)
        place(nmos, x, -9.1)
        rect(kit.GATPOLY, x + 0.34, -10.42, x + 0.79, -9.28)
        rect(kit.GATPOLY, x - 0.37, -10.08, x + 0.34, -9.62)
        rect(kit.CONT, x - 0.30, -9.93, x - 0.14, -9.77)
        rect(kit.METAL1, x - 0.40, -10.0, x - 0.04, -9.7)
        rect(kit.METAL1, x + 0.07, -13.4, x + 0.23, -12.6)
        rect(kit.METAL1, x + 0.07, -8.1, x + 0.23, -7.45)
        rect(kit.METAL1, x + 0.9, -10.6, x + 1.06, -9.1)
    rect(kit.METAL1, first + 0.9, -10.0, second - 0.04, -9.7)

    # trim pin and switch gate
    vias(kit.VIA1, first - 0.315, -9.945, first - 0.125, -9.755)
    rect(kit.METAL2, first - 0.42, -16.0, first - 0.02, -9.6)
    kit.label(top, f"TRIM{bit}", kit.METAL2_TEXT, (first - 0.22, -15.8))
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

# ARRAY
steps, nodes = resistor_chain()

# nodes alternate sides, RTOP at the top
groups = {}
for i, step in enumerate(steps):
    for node in (i, i + 1):
        side = "top" if node % 2 == 0 else "bottom"
        groups.setdefault((nodes[node], side), set()).update(step)

# contiguous groups get an M2 plate over their heads, the others a track
plates, spans = {}, {}
for key, members in groups.items():
    lo, hi = min(members), max(members)
    if hi - lo + 1 == len(members):
        plates[key] = (lo, hi)
        continue
    span = [lo * PITCH + 0.5, hi * PITCH + 1.5]
    if key in PADS:
        x0, x1 = PADS[key]
        span = [min(span[0], x0), max(span[1], x1)]
    spans[key] = span
rows, counts = {}, {}
for side in ("bottom", "top"):
    side_rows, counts[side] = assign_rows({key: span for key, span in spans.items() if key[1] == side})
    rows.update(side_rows)

# Each head's Metal1 grows outwards by 0.6 um to take two rows of Via1 (ten cuts, about 0.9 ohm),
# because the bit-0 and bit-1 switch paths pass through a head.
y_array = 10.5 + BUS + 1.5 + 1.53 + TRACK + (counts["bottom"] - 1) * TRACK_PITCH
head = {"bottom": (y_array - 1.03, y_array - 0.13),
        "top": (y_array + UNIT_LENGTH + 0.13, y_array + UNIT_LENGTH + 1.03)}
unit = kit.pcell("rppd", w="2u", l=f"{UNIT_LENGTH}u")
for p in range(POSITIONS):
    place(unit, p * PITCH, y_array)
    for y0, y1 in head.values():
        rect(kit.METAL1, p * PITCH + 0.02, y0, p * PITCH + 1.98, y1)


def row_y(side, row):
    if side == "bottom":
        y1 = head["bottom"][0] - 0.5 - row * TRACK_PITCH
        return y1 - TRACK, y1
    y0 = head["top"][1] + 0.5 + row * TRACK_PITCH
    return y0, y0 + TRACK


def track_box(key):
    y0, y1 = row_y(key[1], rows[key])
    return spans[key][0], y0, spans[key][1], y1


def pad_box(key):
    """A drop's pad, stretched over the free track rows next to its own for more Via1 cuts."""
    side, (x0, x1) = key[1], PADS[key]
    taken = {rows[other] for other in spans
             if other[1] == side and other != key and spans[other][0] < x1 + 0.6 and spans[other][1] > x0 - 0.6}
    first = last = rows[key]
    while first - 1 >= 0 and first - 1 not in taken:
        first -= 1
    while last + 1 < counts[side] and last + 1 not in taken:
        last += 1
    ends = row_y(side, first) + row_y(side, last)
    return x0, min(ends), x1, max(ends)


metal2 = {}
for key, members in groups.items():
    side = key[1]
    y0, y1 = head[side]
    shapes = metal2.setdefault(key, [])
    for p in members:
        vias(kit.VIA1, *shrink((p * PITCH + 0.02, y0, p * PITCH + 1.98, y1)))
    if key in plates:
        # a plate reaches into the first track row only where it takes a drop
        lo, hi = plates[key]
        reach = 1.3 if key in DROPS else 0.0
        box = (lo * PITCH + 0.02, y0 - reach, hi * PITCH + 1.98, y1) if side == "bottom" else \
              (lo * PITCH + 0.02, y0, hi * PITCH + 1.98, y1 + reach)
        shapes.append(box)
        continue
    track = track_box(key)
    rect(kit.METAL1, *track)
    for p in members:
        stub = [p * PITCH + 0.5, track[1], p * PITCH + 1.5, y1] if side == "bottom" else \
               [p * PITCH + 0.5, y0, p * PITCH + 1.5, track[3]]

        # a stub under its own drop runs on through every track row, for more Via2 cuts
        if key in DROPS and DROPS[key][0][0] < stub[2] and DROPS[key][0][1] > stub[0]:
            rows_out = counts[side] - 1 - rows[key]
            if side == "bottom":
                stub[1] -= rows_out * TRACK_PITCH
            else:
                stub[3] += rows_out * TRACK_PITCH
        shapes.append(stub)
        rect(kit.METAL2, p * PITCH + 0.02, y0, p * PITCH + 1.98, y1)
        vias(kit.VIA1, p * PITCH + 0.55, track[1] + 0.06, p * PITCH + 1.45, track[3] - 0.06)
    if key in PADS:
        pad = pad_box(key)
        rect(kit.METAL1, *pad)
        shapes.append(pad)
        vias(kit.VIA1, *shrink(pad))
for shapes in metal2.values():
    for box in shapes:
        rect(kit.METAL2, *box)

# dummies tied to VSS through substrate tie columns that run down to the rail
y_top = head["top"][1] + 0.5 + counts["top"] * TRACK_PITCH + 0.5
for column, dummy in ((-2.0, 0), ((POSITIONS - 1) * PITCH + 4.0, POSITIONS - 1)):
    place(kit.pcell("ptap1", w="1u", l=f"{head['top'][1] + 4.9:.2f}u"), column, -4.9)
    rect(kit.METAL1, column, -7.45, column + 1.0, head["top"][1])
    x_head = dummy * PITCH
    for y0, y1 in head.values():
        rect(kit.METAL1, min(column, x_head), y0, max(column + 1.0, x_head + 2.0), y1)

# VSS rail with its substrate tie; the bit-0 switch's bottom bus joins it
rail_left, rail_right = -2.0, POSITIONS * PITCH + 2.0
place(kit.pcell("ptap1", w=f"{rail_right - rail_left:.2f}u", l="1u"), rail_left, -6.95)
rect(kit.METAL1, rail_left, -7.45, rail_right, -5.45)
vss_bus = buses[("VSS", "bottom")]
rect(kit.METAL1, vss_bus[0], -5.45, vss_bus[2], vss_bus[1])
kit.label(top, "VSS", kit.METAL1_TEXT, (rail_left + 0.5, -6.45))

# DROPS
for key, ((x0, x1), landing) in DROPS.items():
    joined = [box for box in metal2[key] if box[0] < x1 and box[2] > x0]
    start = max(box[3] for box in joined)
    if landing == "edge":
        y0, y1 = min(box[1] for box in joined), y_top
    elif landing == "top":
        y0, y1 = 10.5, start
    else:
        y0, y1 = -0.95 - BUS, start
    rect(kit.METAL3, x0, y0, x1, y1)
    for box in joined:
        inner = overlap(box, (x0, y0, x1, y1))
        if inner:
            vias(kit.VIA2, *shrink(inner))
    if landing == "edge":
        kit.label(top, key[0], kit.METAL3_TEXT, ((x0 + x1) / 2, y_top - 0.5))
        continue
    bus = buses[(key[0], landing)]
    land = overlap(bus, (x0, y0, x1, y1))
    if landing == "bottom":
        rect(kit.METAL2, *land)
        vias(kit.VIA1, *shrink(land))
    vias(kit.VIA2, *shrink(land))

kit.write(top, "rtrim")
