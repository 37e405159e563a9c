import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, THICKGATEOX, TOPMETAL1, VIA1, VIA2  # noqa: E402

RAIL_Y = 9.0                # bottom of the tie rows, above the 8 um devices
LEFT_EDGE = -1.5            # the block's left side, at the thick gate oxide's edge
TRACK_TOP = -1.6
TRACK_PITCH = 0.6
DROP_PITCH = 0.6            # least spacing of two M2 drops into the channel

# (name, kind, w, l, ng, nets of the diffusion strips from left to right, gate)
PMOS_ROW = [
    ("MS", "pmosHV", 24, 4.8, 3, ["VDD", "SC", "VDD", "SC"], "PG"),
    ("MSC", "pmosHV", 24, 4.8, 3, ["SC", "SENSE", "SC", "SENSE"], "PC"),
    ("MW1", "pmosHV", 8, 1, 1, ["VDD", "W1"], "W2"),
    ("MW2", "pmosHV", 8, 1, 1, ["VDD", "W2"], "W2"),
    ("MW4", "pmosHV", 8, 1, 1, ["W1", "WIN"], "WIN"),
    ("MW3", "pmosHV", 8, 1, 1, ["W2", "WOUT"], "WIN"),
    ("MDP", "pmosHV", 1, 10, 1, ["VBN", "DIVE"], "VBN"),
    ("MDE", "pmosHV", 2, 0.45, 1, ["DIVE", "DIVS"], "en_inverted"),
    ("MDS", "pmosHV", 2, 0.45, 1, ["VDD", "DIVS"], "PWU"),
    ("MSK", "pmosHV", 1, 0.45, 1, ["WOUT", "KICK"], "PWU"),
    ("MCW", "pmosHV", 1, 0.45, 1, ["VDD", "WIN"], "PWD"),
    ("MWE", "pmosHV", 1, 0.45, 1, ["VDD", "WIN"], "en_buffered"),
    ("XI1P", "pmosHV", 2, 1, 1, ["VDD", "PWD"], "SENSE"),
    ("XI2P", "pmosHV", 2, 1, 1, ["VDD", "PWU"], "PWD"),
    ("MEN2P", "pmosHV", 2, 1, 1, ["VDD", "en_buffered"], "en_inverted"),
    ("MEN1P", "pmosHV", 2, 1, 1, ["VDD", "en_inverted"], "EN"),
]
NMOS_ROW = [
    ("MEN1N", "nmosHV", 1, 1, 1, ["VSS", "en_inverted"], "EN"),
    ("MEN2N", "nmosHV", 1, 1, 1, ["VSS", "en_buffered"], "en_inverted"),
    ("XI1N", "nmosHV", 1, 1, 1, ["VSS", "PWD"], "SENSE"),
    ("XI2N", "nmosHV", 1, 1, 1, ["VSS", "PWU"], "PWD"),
    ("MDC", "nmosHV", 1, 0.45, 1, ["VSS", "VBN"], "PWU"),
    ("MVB", "nmosHV", 1, 0.45, 1, ["VSS", "VBN"], "en_inverted"),
    ("MCE", "nmosHV", 1, 0.45, 1, ["VSS", "sink_clamp"], "en_buffered"),
    ("MCS", "nmosHV", 1, 0.45, 1, ["sink_clamp", "SNK"], "PWU"),
    ("MSG", "nmosHV", 1, 0.45, 1, ["SNK", "PG"], "PWD"),
    ("MSR", "nmosHV", 0.3, 10, 1, ["VSS", "SENSE"], "en_inverted"),
]
# divider copies from the bottom up, all l=10u with one gate poly: (name, w, drain)
DIVIDER = [("M8", 0.3, "SENSE"), ("M7", 0.3, "SNK"), ("MDN", 1, "VBN"), ("M6", 3, "WIN")]
TRACKS = ["PG", "PC", "KICK", "VBN", "DIVS", "WIN", "W1", "W2", "WOUT", "SNK", "SC", "PWD", "PWU",
          "EN", "en_inverted", "en_buffered", "DIVE", "sink_clamp", "SENSE"]

top = gdstk.Cell("startup")
drops = []                  # (net, x, y) where an M2 drop leaves a device for its track


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, 0.19)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def pitch(l):
    return l + 0.38


def gate_bar(x, l, ng, contacts=1):
    """Poly and Metal1 bar under the gates, with contacts, from x to the end of the last finger."""
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch(l) + l
    box(GATPOLY, left, -0.62, right, -0.1)
    centres = [x + 0.34 + i * pitch(l) + l * (k + 1) / (contacts + 1) for i in range(ng) for k in range(contacts)]
    for centre in centres:
        square(CONT, centre, -0.44, 0.16)
    box(METAL1, min(centres) - 0.2, -0.57, max(centres) + 0.2, -0.31)


def transistor(name, kind, w, l, ng, strips, gate, x):
    """Places one device with its left active edge at x; returns its right active edge."""
    device = kit.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    top.add(gdstk.Reference(device, (x, 0)))
    gate_bar(x, l, ng)

    # strips to the rails or down to the channel
    for i, net in enumerate(strips):
        centre = x + i * pitch(l) + 0.15
        if net in ("VDD", "VSS"):
            box(METAL1, centre - 0.08, w / ng, centre + 0.08, RAIL_Y + 0.5)
        else:
            via1(centre, 0.145)
            if w / ng < 0.5:
                box(METAL1, centre - 0.105, 0, centre + 0.105, 0.5)    # M1.d: a 0.3 um strip's pad alone is too small
            drops.append((net, centre, 0.145))

    # Short gates leave through a Metal1 spur on the left, because a drop between
    # two strips 0.83 um apart would sit too close to both.
    if l < 1:
        spur = x - 0.6
        box(METAL1, spur - 0.15, -0.57, x + 0.5, -0.31)
        square(VIA1, spur, -0.44, 0.19)
        drops.append((gate, spur, -0.44))
    else:
        centre = x + 0.34 + l / 2
        square(VIA1, centre, -0.44, 0.19)
        drops.append((gate, centre, -0.44))
    return x + ng * pitch(l) + 0.3


# PMOS ROW
x = 0.0
for name, kind, w, l, ng, strips, gate in PMOS_ROW:
    x += 1.3 if l < 1 else 1.0
    x = transistor(name, kind, w, l, ng, strips, gate, x)
pmos_end = x

# NMOS ROW
x = pmos_end + 3.0
nmos_start = x
for device in NMOS_ROW:
    x = transistor(*device, x + 1.3)

# DIVIDER COPIES
# One gate poly runs through all four, so they share orientation and gate edges.
x += 1.3
divider = x
y = 0.0
for k, (name, w, drain) in enumerate(DIVIDER):
    top.add(gdstk.Reference(kit.pcell("nmosHV", w=f"{w}u", l="10u", ng="1"), (divider, y)))
    spur = divider + 11.1 + k * DROP_PITCH
    box(METAL1, divider + 10.45, y, spur + 0.105, y + 0.29)
    via1(spur, y + 0.145)
    drops.append((drain, spur, y + 0.145))
    y += w + 0.6
box(GATPOLY, divider + 0.34, 0, divider + 10.34, y - 0.6)
box(METAL1, divider + 0.07, 0, divider + 0.23, RAIL_Y + 0.5)
gate_bar(divider, 10, 1, contacts=3)
square(VIA1, divider + 5.34, -0.44, 0.19)
drops.append(("VBN", divider + 5.34, -0.44))
nmos_end = divider + 11.1 + len(DIVIDER) * DROP_PITCH

# TIES AND RAILS
# The ntap1 stays 1 um wide for NBL.a, so it is turned to run along the rail.
ntap = kit.pcell("ntap1", w="1u", l=f"{pmos_end:.2f}u")
top.add(gdstk.Reference(ntap, (pmos_end, RAIL_Y), rotation=math.pi / 2))
box(METAL1, 0, RAIL_Y, pmos_end, RAIL_Y + 1)
box(NWELL, -1.0, -1.0, pmos_end + 1.0, RAIL_Y + 2.0)
ptap_length = round(nmos_end - nmos_start, 2)
top.add(gdstk.Reference(kit.pcell("ptap1", w=f"{ptap_length}u", l="1u"), (nmos_start, RAIL_Y)))
box(METAL1, nmos_start, RAIL_Y, nmos_start + ptap_length, RAIL_Y + 1)
box(THICKGATEOX, LEFT_EDGE, -1.5, nmos_end + 1.0, RAIL_Y + 2.5)

# CHANNEL
order = sorted(position for _, position, _ in drops)
assert all(b - a >= DROP_PITCH - 1e-6 for a, b in zip(order, order[1:])), "two drops collide"
track_y = {net: TRACK_TOP - i * TRACK_PITCH for i, net in enumerate(TRACKS)}
track_y["SENSE"] -= 0.4     # room for the capacitor's via stack
for net, y in track_y.items():
    xs = [x for name, x, _ in drops if name == net]
    left = LEFT_EDGE if net == "EN" else min(xs) - 0.3     # EN runs out to the block's edge
    box(METAL3, left, y - 0.15, max(xs) + 0.3, y + 0.15)
for net, x, y in drops:
    box(METAL2, x - 0.15, y + 0.145, x + 0.15, track_y[net] - 0.15)
    square(VIA2, x, track_y[net], 0.19)

# SENSE CAPACITOR
# The MIM sits over the divider copies. Its Metal5 plate reaches down to the VSS rail,
# and its top plate reaches the SENSE track through a TopMetal1 strap.
top.add(gdstk.Reference(kit.pcell("cmim", w="10u", l="10u"), (divider, 0)))
bottom_via = kit.pcell("via_stack", b_layer="Metal1", t_layer="Metal5")
top.add(gdstk.Reference(bottom_via, (divider + 5.0, RAIL_Y + 0.5)))
top_via = kit.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1")
strap = divider + 5.0
top.add(gdstk.Reference(top_via, (strap, track_y["SENSE"])))
box(TOPMETAL1, strap - 0.82, track_y["SENSE"], strap + 0.82, 0.5)

# PORTS
kit.label(top, "VDD", kit.METAL1_TEXT, (1.0, RAIL_Y + 0.5))
kit.label(top, "VSS", kit.METAL1_TEXT, (nmos_start + 1.0, RAIL_Y + 0.5))
for net in ("PG", "PC", "KICK"):
    xs = [x for name, x, _ in drops if name == net]
    kit.label(top, net, kit.METAL3_TEXT, (min(xs), track_y[net]))
kit.label(top, "EN", kit.METAL3_TEXT, (LEFT_EDGE + 0.3, track_y["EN"]))

# PROBES
# Labelled so that the benches can read the release signals on a patched layout too.
for net in ("PWD", "PWU"):
    xs = [x for name, x, _ in drops if name == net]
    kit.label(top, net, kit.METAL3_TEXT, (min(xs), track_y[net]))

kit.write(top, "startup")
