# ----------------------------------------------------------------
# sw_amp.py  layout of the class-AB Miller OTA
# ----------------------------------------------------------------
import klayout.db as db

from kit import Drawing

drawing = Drawing("sw_amp")
rect, stack, pcell, label = drawing.rect, drawing.stack, drawing.pcell, drawing.label


# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
def channel(bottom, slots):
    """Horizontal Metal3 tracks 0.72 um apart. Nets named in one slot share it end to end."""
    tracks = {net: [bottom + 0.5 + 0.72 * k, []] for k, slot in enumerate(slots) for net in slot.split()}
    return tracks, bottom + 0.72 * (len(slots) - 1) + 1.0


def riser(tracks, net, x, y, metal, low=1):
    """A vertical line on metal 2 or 4 from a pin at (x, y) to the net's track."""
    track = tracks[net]
    stack(x, y, low, metal)
    rect(f"M{metal}", x - 0.155, y, x + 0.155, track[0])
    stack(x, track[0], min(metal, 3), max(metal, 3))
    track[1].append(x)


def tie(x, tracks, net):
    """Vias from the Metal4 side line at x down to the net's track."""
    stack(x, tracks[net][0], 3, 4)
    tracks[net][1].append(x)


# ----------------------------------------------------------------
# Floor plan, y from the resistor array up
# ----------------------------------------------------------------
X0 = 8.5                    # left edge of the devices and the array
SIDE = 0.6                  # first Metal4 line between the channels
C1, C1_TOP = channel(38.0, ["AOUT", "v1", "mir", "pg", "vbn", "vbp", "nref", "enb", "EN"])
C2, C2_TOP = channel(60.4, ["AOUT", "v1", "mir CSET", "tail", "VIN", "INN pmid set", "IBIAS", "pg SETTLE",
                            "vbp setb", "vbn sx", "r2_0", "enb", "EN"])
RAILS = {                   # net, bottom, top, right end
    "array": ("VSS", 33.0, 34.6, 143.5),
    "n2": ("VSS", 50.0, 51.6, 149.0),
    "p1": ("VDD", 53.5, 55.1, 115.5),
    "p2": ("VDD", 92.0, 93.6, 148.0),
}
ROWS = {                    # channel, channel-side edge, toward it, rail, riser metal
    "n1": (C1, 38.0, 1, "array", 4),
    "n2": (C1, C1_TOP, -1, "n2", 2),
    "p1": (C2, 60.4, 1, "p1", 4),
    "p2": (C2, C2_TOP, -1, "p2", 2),
    "n3": (C2, 60.4, 1, "n2", 4),
}


# ----------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------
# Each device gets a poly bar with contacts on the side of its channel. Strips
# on the row's rail net run straight to the rail, the others rise to tracks.
def mos(row, x, w, l, s, g, d, ng=1, gate=None, turned=False, far=None):
    """far: nets whose strips rise past the row's channel to the other one."""
    tracks, edge, toward, rail, metal = ROWS[row]
    far = far or {}
    rail_net, rail_low, rail_high, _ = RAILS[rail]
    finger, pitch = w / ng, l + 0.38
    if turned:
        trans = db.DTrans(1, False, x, edge + 0.5)
    elif toward > 0:
        trans = db.DTrans(0, False, x, edge - finger - 0.57)
    else:
        trans = db.DTrans(0, True, x, edge + finger + 0.57)
    kind = "pmosHV" if rail_net == "VDD" else "nmosHV"
    pcell(kind, trans, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    # gate bar
    end = 0.34 + (ng - 1) * pitch + l
    gate = 0.34 + l / 2 if gate is None else gate
    left = 0.07 if g == rail_net else min(0.34, gate - 0.155)
    drawing.gate_bar(trans, finger, end, left, max(end, gate + 0.155))
    if g == rail_net:
        rect("M1", 0.07, finger, 0.23, finger + 0.53, trans)
    else:
        pin = trans * db.DPoint(gate, finger + 0.375)
        riser(tracks, g, pin.x, pin.y, metal)

    # strips
    for k in range(ng + 1):
        net = d if k % 2 else s
        centre = 0.15 + k * pitch
        if net == rail_net:
            box = db.DBox(centre - 0.08, 0, centre + 0.08, finger).transformed(trans)
            rail_y = rail_high if rail_high < box.bottom else rail_low
            rect("M1", box.left, min(box.bottom, rail_y), box.right, max(box.top, rail_y))
        else:
            pin = trans * db.DPoint(centre, finger / 2)
            riser(far.get(net, tracks), net, pin.x, pin.y, metal)


# Input pair: a common-centroid quad, ABBA under BAAB, with dummies at the row ends
PIECE = 11.66
for row, order in (("p1", "ABBA"), ("p2", "BAAB")):
    mos(row, X0, 4, 5, "VDD", "VDD", "VDD")
    for k, side in enumerate(order):
        gate, drain = ("VIN", "v1") if side == "A" else ("INN", "mir")
        mos(row, X0 + 6.28 + PIECE * k, 8, 5, "tail", gate, drain, ng=2)
    mos(row, X0 + 6.28 + PIECE * 4, 4, 5, "VDD", "VDD", "VDD")

# Output pair, class-AB stacks and enable
mos("p1", 68.3, 8, 4, "VDD", "pg", "AOUT", ng=4)
mos("p1", 87.3, 1, 1, "VDD", "EN", "enb")
for k, drain in enumerate(["IBIAS", "pg", "vbp"]):
    mos("p1", 90.4 + 2.4 * k, 1, 0.5, "VDD", "EN", drain, gate=-0.5)

mos("p2", 68.3, 4, 8, "VDD", "pmid", "pmid")
mos("p2", 78.18, 4, 8, "pmid", "vbp", "vbp")
mos("p2", 88.06, 2, 8, "pg", "vbp", "v1")

# Bias mirror: 1u/20u fingers turned upright, tail fingers at both ends
for k, drain in enumerate(["tail", "IBIAS", "tail", "pg", "vbn", "tail", "IBIAS", "tail"]):
    mos("p2", 100.3 + 2.0 * k, 1, 20, drain, "IBIAS", "VDD", gate=0.7, turned=True)

# Mirror load, XMld1 centred over XMld2
mos("n1", X0, 6, 40, "VSS", "mir", "v1", ng=3)
mos("n1", 131.1, 1, 1, "VSS", "EN", "enb")
mos("n1", 134.2, 1, 0.5, "VSS", "enb", "v1", gate=-0.5)
mos("n1", 136.6, 1, 0.5, "VSS", "enb", "vbn", gate=-0.5)
mos("n1", 139.0, 1, 0.5, "VIN", "enb", "AOUT", gate=-0.5, far={"VIN": C2})   # XMhold, VIN on Metal4 to C2

mos("n2", X0, 4, 8, "VSS", "nref", "nref")
mos("n2", 18.38, 4, 8, "nref", "vbn", "vbn")
mos("n2", 28.69, 4, 40, "VSS", "mir", "mir", ng=2)
mos("n2", 110.95, 4, 8, "VSS", "nref", "vbp")
mos("n2", 120.83, 2, 8, "v1", "vbn", "pg")
mos("n2", 130.71, 8, 4, "VSS", "v1", "AOUT", ng=4)

# Series switch at R2, warm-up switch and its NAND, right of the mirror. The
# NMOS sit on the p1 side of C2 past the p1 well, the PMOS under XCc.
mos("n3", 98.0, 1, 0.5, "AOUT", "EN", "r2_0", gate=-0.5)
mos("n3", 100.4, 1, 2, "AOUT", "set", "CSET")
mos("n3", 122.4, 0.5, 0.5, "VSS", "EN", "sx", gate=-0.5)
mos("n3", 124.8, 0.5, 0.5, "sx", "SETTLE", "setb", gate=-0.5)
mos("n3", 127.2, 0.5, 0.5, "VSS", "setb", "set", gate=-0.5)

mos("p2", 119.4, 0.5, 0.5, "VDD", "SETTLE", "setb", gate=-0.5)
mos("p2", 121.8, 0.5, 0.5, "VDD", "EN", "setb", gate=-0.5)
mos("p2", 124.2, 0.5, 0.5, "VDD", "setb", "set", gate=-0.5)

# Implants and oxide over each row, so that the gaps between devices close
for x2, low, high in ((140.9, 34.9, 38.1), (149.2, 44.7, 49.9), (128.9, 55.2, 60.5), (115.4, 70.0, 91.9)):
    rect("ThickGateOx", X0 - 1.3, low, x2, high)
for x2, low, high in ((96.6, 55.4, 60.4), (115.2, 70.1, 91.7)):
    rect("pSD", X0 - 0.3, low, x2, high)
rect("NWell", 6.0, 52.9, 97.0, 94.2)
rect("NWell", 97.0, 65.0, 148.5, 94.2)


# ----------------------------------------------------------------
# Rails and taps
# ----------------------------------------------------------------
for net, low, high, right in RAILS.values():
    rect("M1", 6.0, low, right, high)
    tap = "ptap1" if net == "VSS" else "ntap1"
    length = right - 7.5
    pcell(tap, db.DTrans(1, False, right - 0.5, (low + high) / 2 - 0.5), w="1u", l=f"{length:g}u")
    stack(6.45, (low + high) / 2, 1, 2)
# The gates under the capacitor are over 20 um from the rail (LU.a). Their VDD
# strips cross this tie on the way up.
pcell("ntap1", db.DTrans(1, False, 147.0, 74.0), w="1u", l="30u")
rect("M2", 6.2, 33.0, 6.7, 51.6)
rect("M2", 6.2, 53.5, 6.7, 93.6)
label("VSS", "M1", 20.0, 33.8)
label("VDD", "M1", 20.0, 92.8)


# ----------------------------------------------------------------
# Feedback divider
# ----------------------------------------------------------------
# 149 straight units 0.9 um apart: two dummies at each end, XR1 in the middle.
# The string runs from r2_0 up the left half, jumps to the right end on
# Metal2, and comes back to FB beside XR1.
TAP = 1                     # units between FB and CSET
UNIT, BOTTOM, TOP = 0.9, (-0.41, -0.15), (30.95, 31.21)
for j in range(149):
    pcell("rhigh", db.DTrans(X0 + UNIT * j, 0), w="0.5u", l="30.8u", b="0", ps="0.18u")
right = X0 + UNIT * 148 + 0.7
for name in ("pSD", "nSD", "EXTBlock"):
    rect(name, X0 - 0.2, -0.61, right, 31.41)
rect("SalBlock", X0 - 0.2, 0, right, 30.8)

order = list(range(2, 74)) + list(range(146, 74, -1)) + [74]
for i, (a, b) in enumerate(zip(order, order[1:])):
    side = BOTTOM if i % 2 == 0 else TOP
    if abs(a - b) == 1:
        rect("M1", X0 + UNIT * min(a, b) + 0.02, side[0], X0 + UNIT * max(a, b) + 0.48, side[1])
    else:
        for j in (a, b):
            rect("M1", X0 + UNIT * j + 0.095, 31.0, X0 + UNIT * j + 0.405, 32.205)
            stack(X0 + UNIT * j + 0.25, 32.05, 1, 2)
        rect("M2", X0 + UNIT * a + 0.25, 31.895, X0 + UNIT * b + 0.25, 32.205)
    if i == len(order) - 1 - TAP:
        label("FB", "M1", X0 + UNIT * max(a, b), sum(side) / 2)
label("CSET", "M1", X0 + UNIT * 74 + 0.25, sum(BOTTOM) / 2)

# r2_0 onto the string's first unit, on a Metal4 line of its own up to C2
x = SIDE + 0.72 * 8
rect("M1", X0 + UNIT * 2 + 0.095, 31.0, X0 + UNIT * 2 + 0.405, 32.205)
stack(X0 + UNIT * 2 + 0.25, 32.05, 1, 4)
rect("M4", x - 0.155, 31.895, X0 + UNIT * 2 + 0.25, 32.205)
rect("M4", x - 0.155, 31.895, x + 0.155, C2["r2_0"][0])
tie(x, C2, "r2_0")

# CSET from XR1 straight up to C2, for the warm-up gate
riser(C2, "CSET", X0 + UNIT * 74 + 0.25, sum(BOTTOM) / 2, 4)

# Dummies to VSS on both sides
for first, outer in ((0, X0 - 0.9), (147, X0 + UNIT * 148 + 1.1)):
    for side in (BOTTOM, TOP):
        rect("M1", min(outer, X0 + UNIT * first), side[0], max(outer + 0.3, X0 + UNIT * first + 1.38), side[1])
    rect("M1", outer, BOTTOM[0], outer + 0.3, 33.0)


# ----------------------------------------------------------------
# Miller capacitor
# ----------------------------------------------------------------
# The top plate (TopMetal1) is v1. It leaves through a strap to a Metal5
# island beside the bottom plate, and both plates drop to their tracks on Metal4.
CC = 40                     # side of XCc, um
XC, YC = 118.5, 53.2
pcell("cmim", db.DTrans(XC, YC), w=f"{CC:g}u", l=f"{CC:g}u")
island, middle = XC - 2.1, YC + CC / 2
rect("TopMetal1", XC - 2.9, middle - 0.82, XC + 1.0, middle + 0.82)
rect("TopVia1", island - 0.21, middle - 0.21, island + 0.21, middle + 0.21)
rect("M5", island - 0.5, middle - 0.5, island + 0.5, middle + 0.5)
for net, x, y in (("v1", island, middle), ("AOUT", XC - 0.3, YC + 0.3)):
    stack(x, y, 4, 5)
    riser(C2, net, x, y, 4, low=4)


# ----------------------------------------------------------------
# Metal4 lines between the channels, and the tracks
# ----------------------------------------------------------------
for k, net in enumerate(["AOUT", "v1", "mir", "pg", "vbn", "vbp", "enb", "EN"]):
    x = SIDE + 0.72 * k
    rect("M4", x - 0.155, C1[net][0], x + 0.155, C2[net][0])
    tie(x, C1, net)
    tie(x, C2, net)

for tracks in (C1, C2):
    for net, (y, xs) in tracks.items():
        rect("M3", min(xs) - 0.155, y - 0.155, max(xs) + 0.155, y + 0.155)
for net in ("AOUT", "EN", "SETTLE", "VIN", "INN", "IBIAS"):
    label(net, "M3", min(C2[net][1]) + 0.3, C2[net][0])
label("r2_0", "M3", min(C2["r2_0"][1]) + 0.3, C2["r2_0"][0], pin=False)

drawing.write()
