# ----------------------------------------------------------------
# sw_bias.py  layout of the beta-multiplier bias reference
# ----------------------------------------------------------------
import klayout.db as db

from kit import Drawing

drawing = Drawing("sw_bias")
rect, stack, pcell, label = drawing.rect, drawing.stack, drawing.pcell, drawing.label


# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
def channel(bottom, slots):
    """Horizontal Metal3 tracks 0.72 um apart. Nets named in one slot share it end to end."""
    tracks = {net: [bottom + 0.5 + 0.72 * k, []] for k, slot in enumerate(slots) for net in slot.split()}
    return tracks, bottom + 0.72 * (len(slots) - 1) + 1.0


def riser(tracks, net, x, y, metal=2, low=1):
    """A vertical line on metal 2 or 4 from a pin at (x, y) to the net's track."""
    track = tracks[net]
    stack(x, y, low, metal)
    rect(f"M{metal}", x - 0.155, y, x + 0.155, track[0])
    stack(x, track[0], min(metal, 3), max(metal, 3))
    track[1].append(x)


def link(net, x, *channels):
    """A Metal4 line at x joining the net's tracks in two channels."""
    ys = [tracks[net][0] for tracks in channels]
    rect("M4", x - 0.155, min(ys), x + 0.155, max(ys))
    for tracks in channels:
        stack(x, tracks[net][0], 3, 4)
        tracks[net][1].append(x)


def tie(tracks, net, x):
    """A Metal2 line at x crossing the net's track takes a via to it."""
    stack(x, tracks[net][0], 2, 3)
    tracks[net][1].append(x)


def mos(kind, trans, w, l, bar=0.34):
    """One finger, with a poly bar and its contacts along the side of the channel."""
    pcell(kind, trans, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    drawing.gate_bar(trans, w, 0.34 + l, bar, 0.34 + l)


def flat(x, y, w, down=False):
    """Channel along x from (x, y), the bar above it, or below it when down."""
    return db.DTrans(0, True, x, y + w) if down else db.DTrans(x, y)


def upright(x, y, w):
    """Channel along y from (x, y), the bar on its left."""
    return db.DTrans(1, False, x + w, y)


def join_bar(x, y, w, l, top):
    """Metal1 from the bar of an upright finger to the strip at its top or bottom end."""
    if top:
        rect("M1", x - 0.53, y + l + 0.18, x + w, y + l + 0.61)
    else:
        rect("M1", x - 0.53, y + 0.07, x + w, y + 0.5)


def tap(kind, x, y, length, across=False):
    """A tap strip 1 um wide from (x, y), upward or, across, to the right."""
    trans = db.DTrans(1, False, x + length, y) if across else db.DTrans(x, y)
    pcell(kind, trans, w="1u", l=f"{round(length, 3):g}u")


def mim(net, tracks, size, x, y, island, ground):
    """A cmim at (x, y). The top plate leaves by a TopMetal1 strap to a Metal5 island
    beside the bottom plate, and the bottom plate takes VSS from a stack in its margin."""
    pcell("cmim", db.DTrans(x, y), w=f"{size:g}u", l=f"{size:g}u")
    ix, iy = island
    cx = min(max(ix, x + 1.5), x + size - 1.5)
    cy = min(max(iy, y + 1.5), y + size - 1.5)
    rect("TopMetal1", min(ix, cx) - 0.82, min(iy, cy) - 0.82, max(ix, cx) + 0.82, max(iy, cy) + 0.82)
    rect("TopVia1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
    rect("M5", ix - 0.5, iy - 0.5, ix + 0.5, iy + 0.5)
    stack(ix, iy, 4, 5)
    riser(tracks, net, ix, iy, 4, low=4)
    stack(*ground, 1, 5)


# ----------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------
# The resistor string takes the west side and sets the height. The core
# array sits beside it under the PMOS mirror, the output mirror and its
# cascodes take the east side, and start-up fills the corner below them.
W, H = 86.4, 113.0          # cell
SOUTH = (0.0, 1.6)          # VSS rail
NORTH = (111.4, 113.0)      # VDD rail
XE = 52.0                   # east column
R_E = (52.6, 54.2)          # VSS rail under the output mirror

C, _ = channel(83.3, ["EN", "ENB", "XP", "X", "Y", "N2", "PG", "VCN", "NG"])
CE, _ = channel(44.2, ["VRES ST0", "N2 ST2", "NG", "PG", "VCN", "Y", "EN", "ENB", "X", "NR", "VDD"])
C2, _ = channel(95.9, ["NR", "DA", "DB", "DC", "DD"])
OUT, _ = channel(105.0, ["IAMP", "ICMPH", "ICMPL", "IWIN"])


# ----------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------
rect("M1", 0, SOUTH[0], W, SOUTH[1])
rect("M1", 0, NORTH[0], W, NORTH[1])
rect("M1", XE - 0.5, R_E[0], W, R_E[1])
tap("ptap1", 22.5, 0.3, W - 23.0, across=True)
tap("ptap1", XE, R_E[0] + 0.3, W - 0.5 - XE, across=True)
tap("ntap1", 22.8, 111.7, 21.4, across=True)
label("VSS", "M1", 10.0, 0.8)
label("VDD", "M1", 10.0, 112.2)

rect("NWell", 22.56, 78.36, 44.44, 112.94)


# ----------------------------------------------------------------
# Reference resistor
# ----------------------------------------------------------------
# 22 strips 0.9 um apart, XR1 to XR20 in series from VRES at the foot of
# strip 1 to VSS at the foot of strip 20, a dummy on VSS at each end.
XR, YR, UNIT = 1.2, 2.6, 0.9
FOOT, HEAD = (YR - 0.43, YR - 0.13), (YR + 108.13, YR + 108.43)
for j in range(22):
    pcell("rppd", db.DTrans(XR + UNIT * j, YR), w="0.5u", l="108u", b="0", ps="0.18u")
for name in ("pSD", "EXTBlock"):
    rect(name, XR - 0.2, YR - 0.61, XR + UNIT * 21 + 0.7, YR + 108.61)
rect("SalBlock", XR - 0.2, YR, XR + UNIT * 21 + 0.7, YR + 108)

for j in range(1, 20):
    low, high = HEAD if j % 2 else FOOT
    rect("M1", XR + UNIT * j + 0.02, low, XR + UNIT * (j + 1) + 0.48, high)

# dummies and the VSS end
WEST, EAST = XR - 0.9, XR + UNIT * 21 + 1.1
for x in (WEST, EAST):
    rect("M1", x, SOUTH[1], x + 0.3, HEAD[1])
rect("M1", WEST, SOUTH[1], XR + 0.48, FOOT[1])
rect("M1", WEST, HEAD[0], XR + 0.48, HEAD[1])
rect("M1", XR + UNIT * 20 + 0.02, SOUTH[1], EAST + 0.3, FOOT[1])
rect("M1", XR + UNIT * 21 + 0.02, HEAD[0], EAST + 0.3, HEAD[1])

riser(CE, "VRES", XR + UNIT + 0.25, sum(FOOT) / 2)


# ----------------------------------------------------------------
# Core array
# ----------------------------------------------------------------
# XM1 in the middle of the eight K units, a dummy at each row end. Every
# row has a VSS rail and tie below it. The sources of the K units are joined
# on Metal2 lines over their strips, as are the drains, and the gates by a
# bar along each row.
XA, PITCH = 23.0, 5.6
ROWS = (2.33, 25.73, 49.13)
CORE = ("-222-", "-212-", "-222-")
NG_X = XA + 5.14
for y, units in zip(ROWS + (72.53,), CORE + ("",)):
    if y > ROWS[0]:
        rect("M1", EAST, y - 2.33, XA + 27.35, y - 0.73)
        tap("ptap1", 22.5, y - 2.03, 27.5, across=True)
    if not units:
        continue
    rect("ThickGateOx", XA - 0.27, y - 0.53, XA + 4 * PITCH + 4.95, y + 20.87)
    rect("GatPoly", XA + PITCH + 0.34, y + 20.1, XA + 3 * PITCH + 4.34, y + 20.57)
    rect("M1", NG_X - 0.155, y + 20.22, XA + 3 * PITCH + 4.34, y + 20.53)
    stack(NG_X, y + 20.375, 1, 2)
    for c, unit in enumerate(units):
        x = XA + PITCH * c
        mos("nmosHV", flat(x, y, 20), 20, 4, bar=0.07 if unit == "-" else 0.34)
        if unit == "2":
            stack(x + 0.15, y + 10, 1, 2)
            stack(x + 4.53, y + 10, 1, 2)
        elif unit == "1":
            rect("M1", x + 0.07, y - 0.73, x + 0.23, y)
            rect("M1", x + 4.45, y + 20, x + 4.61, y + 20.53)
        else:
            rect("M1", x + 0.07, y - 0.73, x + 0.23, y + 20.53)
            rect("M1", x + 4.45, y - 0.73, x + 4.61, y)

# Metal2 lines over the K units, NG in the gap west of them
for c in (1, 2, 3):
    x = XA + PITCH * c
    top = C["N2"][0] if c == 3 else ROWS[2] + 10
    rect("M2", x - 0.005, ROWS[0] + 10, x + 0.305, ROWS[2] + 10)
    rect("M2", x + 4.375, ROWS[0] + 10, x + 4.685, top)
    tie(CE, "VRES", x + 0.15)
    tie(CE, "N2", x + 4.53)
tie(C, "N2", XA + 3 * PITCH + 4.53)
rect("M2", NG_X - 0.155, ROWS[0] + 20.375, NG_X + 0.155, C["NG"][0])
tie(CE, "NG", NG_X)
tie(C, "NG", NG_X)

# cascode XM4 on the array's top rail
mos("nmosHV", flat(46.5, 72.53, 10), 10, 2)
rect("ThickGateOx", 46.23, 72.0, 49.45, 83.4)
riser(C, "N2", 46.65, 77.53)
riser(C, "PG", 49.03, 77.53)
riser(C, "VCN", 47.84, 82.905)


# ----------------------------------------------------------------
# PMOS mirror
# ----------------------------------------------------------------
# 2u/20u fingers upright under the VDD rail, MP1 and MP2 in the middle,
# a dummy at each end. The gates are joined by a Metal1 line across them.
PY, XP = 89.92, 25.0
for k, drain in enumerate([None, "VCN", "NG", "PG", "Y", None]):
    x = XP + 3.0 * k
    mos("pmosHV", upright(x, PY, 2), 2, 20)
    rect("M1", x, PY + 20.45, x + 2, NORTH[0])
    if drain:
        riser(C, drain, x + 1, PY + 0.15)
    if drain in (None, "PG"):
        join_bar(x, PY, 2, 20, top=False)
    if drain is None:
        join_bar(x, PY, 2, 20, top=True)
rect("M1", XP + 2.47, PY + 10.19, XP + 11.78, PY + 10.5)
rect("ThickGateOx", 24.3, 89.3, 42.7, 111.2)
rect("pSD", 24.3, 89.74, 42.4, 110.78)

# NWell ties beside the row, the west one down to the start-up PMOS
for x, y in ((22.8, 78.6), (43.2, 89.9)):
    tap("ntap1", x, y, 111.7 - y)
    rect("M1", x + 0.08, 111.0, x + 0.92, NORTH[0])


# ----------------------------------------------------------------
# Output mirror and cascodes
# ----------------------------------------------------------------
# MR in the middle with two legs on each side, the spare leg XMOE at the
# east end, a dummy at the west end. The cascodes sit above in the same
# order, the spare XMOCE tied to the tap beside it.
MY, XM = R_E[1] + 0.73, XE + 7.1
for k, drain in enumerate([None, "DA", "DB", "NR", "DC", "DD", None]):
    x = XM + 3.0 * k
    mos("nmosHV", upright(x, MY, 2), 2, 40)
    rect("M1", x, R_E[1], x + 2, MY + 0.23)
    if drain:
        riser(C2, drain, x + 1, MY + 40.53)
    else:
        join_bar(x, MY, 2, 40, top=False)
    if drain in (None, "NR"):
        join_bar(x, MY, 2, 40, top=True)
rect("M1", XM + 2.47, MY + 20.19, XM + 14.78, MY + 20.5)
rect("ThickGateOx", XM - 0.8, MY - 0.5, XM + 20.3, MY + 41.2)
for x in (XM - 2.3, XM + 21.0):
    tap("ptap1", x, R_E[0] + 1.3, 41.7)

# cascodes, gate bar below facing the leg channel
CY, XC = 100.67, XE + 2.0
for k, (source, drain) in enumerate([("DA", "IAMP"), ("DB", "ICMPH"), ("NR", None),
                                     ("DC", "ICMPL"), ("DD", "IWIN"), (None, None)]):
    x = XC + 5.0 * k
    mos("nmosHV", flat(x, CY, 4, down=True), 4, 4, bar=0.34 if source else 0.07)
    if source:
        riser(C2, source, x + 0.15, CY + 2)
    else:
        rect("M1", x + 0.07, CY - 0.53, x + 4.61, CY - 0.22)
        rect("M1", x + 0.07, CY - 0.3, x + 0.23, CY)
        rect("M1", x + 4.45, CY + 1.0, XE + 32.9, CY + 3.0)
    if drain:
        riser(OUT, drain, x + 4.53, CY + 2, 4)
    else:
        rect("M1", x + 4.45, CY - 0.3, x + 4.61, CY)
rect("GatPoly", XC + 0.34, CY - 0.57, XC + 24.34, CY - 0.1)
rect("M1", XC + 0.34, CY - 0.53, XC + 24.34, CY - 0.22)
rect("ThickGateOx", XE + 1.5, CY - 0.9, XE + 32.2, CY + 4.52)
for x in (XE, XE + 32.7):
    tap("ptap1", x, CY, 4.0)
    rect("M1", x + 0.08, R_E[1] - 0.2, x + 0.92, CY + 0.2)
riser(CE, "VCN", XE + 14.65, CY - 0.375, 4)


# ----------------------------------------------------------------
# Start-up and enable
# ----------------------------------------------------------------
# Long devices upright on the VSS rail, each stack pair joined end to end:
# MSD3 under MSD2 and MSD1 under MSG. The tie strip at the west keeps the
# 40 um finger of XMNY1 within reach of the substrate.
SY = 2.33
TALL = SY + 20.98
tap("ptap1", XE, 1.3, 41.7)
rect("M1", XE + 0.08, 42.8, XE + 0.92, R_E[0])
rect("ThickGateOx", XE + 1.5, 1.8, XE + 8.1, 44.6)

mos("nmosHV", upright(XE + 2.5, SY, 0.3), 0.3, 40)               # XMNY1
rect("M1", XE + 2.5, SOUTH[1], XE + 2.8, SY + 0.23)
riser(CE, "Y", XE + 2.65, SY + 40.53)
riser(CE, "X", XE + 2.125, SY + 40.185)

for x in (XE + 3.8, XE + 7.3):                                    # XMSD3, XMSD1
    mos("nmosHV", upright(x, SY, 0.5), 0.5, 20)
    mos("nmosHV", upright(x, TALL, 0.5), 0.5, 20)
    rect("M1", x, SY + 20.45, x + 0.5, TALL + 0.23)
    join_bar(x, SY, 0.5, 20, top=True)
rect("M1", XE + 3.8, SOUTH[1], XE + 4.3, SY + 0.23)
join_bar(XE + 3.8, TALL, 0.5, 20, top=True)
riser(CE, "ST2", XE + 4.05, TALL + 20.53)
riser(CE, "ST2", XE + 7.55, SY + 0.15, 4)
riser(CE, "ST0", XE + 7.55, TALL + 20.53)
riser(CE, "PG", XE + 6.925, TALL + 20.185)

mos("nmosHV", upright(XE + 5.3, SY, 1), 1, 20)                   # XMNY3, gate on ST3
rect("M1", XE + 5.3, SOUTH[1], XE + 6.3, SY + 0.23)
rect("M1", XE + 4.2, SY + 20.18, XE + 5.08, SY + 20.61)
riser(CE, "Y", XE + 5.8, SY + 20.53)

# Short devices on their own rail under the channel, gates reached west of
# each finger
RS = (37.6, 39.2)
rect("M1", XE + 8.9, RS[0], W, RS[1])
rect("M1", W - 0.9, SOUTH[1], W - 0.1, R_E[0])                    # VSS up the east edge
tap("ptap1", XE + 9.3, RS[0] + 0.3, W - 10.5 - XE, across=True)
rect("ThickGateOx", XE + 8.1, RS[1] + 0.2, XE + 33.2, 43.9)
LOW_Y = RS[1] + 0.73
SHORT = [  # w, l, source, gate, drain
    (0.5, 1.0, "VSS", "EN", "ENB"),       # XMEN
    (1.0, 0.5, "VSS", "ENB", "NG"),       # XMDN1
    (1.0, 0.5, "VSS", "ENB", "NR"),       # XMDN2
    (1.0, 0.5, "VSS", "ENB", "VCN"),      # XMDN3
    (0.5, 1.0, "VSS", "ENB", "Y"),        # XMNY2
    (0.5, 1.0, "VSS", "ENB", "X"),        # XMXN2
    (0.5, 1.0, "VSS", "Y", "X"),          # XMXN1
    (1.0, 1.0, "NG", "X", "PG"),          # XMS1
    (3.0, 1.0, "VCN", "X", "VDD"),        # XMS2
    (1.0, 1.0, "ST0", "EN", "VDD"),       # XMSE
]
x = XE + 9.5
for w, l, source, gate, drain in SHORT:
    mos("nmosHV", flat(x, LOW_Y, w), w, l, bar=-0.655)
    for strip, net in ((x + 0.15, source), (x + l + 0.53, drain)):
        if net == "VSS":
            rect("M1", strip - 0.08, RS[1], strip + 0.08, LOW_Y)
        else:
            riser(CE, net, strip, LOW_Y + w / 2)
    riser(CE, gate, x - 0.5, LOW_Y + w + 0.375)
    x += l + 1.58

# PMOS on their own tie below the mirror's channel, in the same NWell
PMOS = [  # x, w, l, source, gate, drain
    (29.5, 0.5, 1.0, "VDD", "EN", "ENB"),     # XMEP
    (32.08, 1.0, 0.5, "VDD", "EN", "PG"),     # XMDP
    (34.16, 0.5, 1.0, "VDD", "ENB", "XP"),    # XMXP2
    (36.74, 0.5, 1.0, "XP", "Y", "X"),        # XMXP1
]
tap("ntap1", 24.1, 78.6, 15.7, across=True)
rect("M1", 23.5, 78.71, 24.4, 79.49)
for x, w, l, source, gate, drain in PMOS:
    mos("pmosHV", flat(x, 80.63, w), w, l, bar=-0.655)
    for strip, net in ((x + 0.15, source), (x + l + 0.53, drain)):
        if net == "VDD":
            rect("M1", strip - 0.08, 79.4, strip + 0.08, 80.63)
        else:
            riser(C, net, strip, 80.63 + w / 2)
    riser(C, gate, x - 0.5, 80.63 + w + 0.375)
rect("ThickGateOx", 29.0, 80.1, 38.9, 82.6)
rect("pSD", 29.1, 80.23, 38.7, 82.5)


# ----------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------
mim("VCN", CE, 38, 2.1, 1.2, (8.0, 41.3), (1.8, 0.8))
mim("NR", CE, 46, W - 47.0, 53.7, (W - 49.1, 55.2), (XE + 2.0, 53.4))
mim("ENB", CE, 7, XE + 12.0, 31.1, (XE + 15.5, 40.2), (XE + 13.0, 38.4))
mim("Y", CE, 3.6, XE + 22.0, 34.5, (XE + 23.8, 40.2), (XE + 23.0, 38.4))


# ----------------------------------------------------------------
# Links, ports and tracks
# ----------------------------------------------------------------
# Metal4 over the array joins the two channels, VDD comes down the east edge
for k, net in enumerate(["PG", "VCN", "Y", "EN", "ENB", "X"]):
    link(net, 45.2 + 0.72 * k, C, CE)
link("NR", XE + 3.5, C2, CE)
riser(CE, "VDD", W - 1.0, sum(NORTH) / 2, 4)

# EN leaves on Metal4 at the south edge, the outputs at the north edge
x = XE + 8.6
rect("M4", x - 0.155, 0, x + 0.155, CE["EN"][0])
stack(x, CE["EN"][0], 3, 4)
CE["EN"][1].append(x)
label("EN", "M4", x, 0.3)
for net, x in (("IAMP", 12.0), ("ICMPH", 34.0), ("ICMPL", XE + 8.0), ("IWIN", W - 4.0)):
    rect("M4", x - 0.155, OUT[net][0], x + 0.155, H)
    stack(x, OUT[net][0], 3, 4)
    OUT[net][1].append(x)
    label(net, "M4", x, H - 0.3)

for tracks in (C, CE, C2, OUT):
    for net, (y, xs) in tracks.items():
        if xs:
            rect("M3", min(xs) - 0.155, y - 0.155, max(xs) + 0.155, y + 0.155)

drawing.write()
