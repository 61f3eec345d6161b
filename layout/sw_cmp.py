# ----------------------------------------------------------------
# sw_cmp.py  layout of the window comparator
# ----------------------------------------------------------------
import klayout.db as db

from kit import Drawing

drawing = Drawing("sw_cmp")
rect, stack, pcell, label = drawing.rect, drawing.stack, drawing.pcell, drawing.label


# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
def gate_bar(trans, x1, x2, finger, reach=None):
    """Poly bar with contacts and Metal1 along the top of a gate, x1 to x2 (local um).
    Metal1 stops 0.2 um short of the ends of a long bar, so that a strip next
    to it can be tied to the neighbouring bar. reach: Metal1 carried on to there."""
    inset = 0.2 if x2 - x1 > 2 else 0
    rect("GatPoly", x1, finger + 0.1, x2, finger + 0.57, trans)
    for k in range(int((x2 - x1 - 2 * inset - 0.3) / 0.36) + 1):
        left = x1 + inset + 0.07 + 0.36 * k
        rect("Cont", left, finger + 0.295, left + 0.16, finger + 0.455, trans)
    reach = (x1 + x2) / 2 if reach is None else reach
    rect("M1", min(x1 + inset, reach - 0.155), finger + 0.22, max(x2 - inset, reach + 0.155), finger + 0.53, trans)


def jog(trans, x1, x2, y):
    """Metal2 from a strip at x1 to a Metal3 line at x2, at height y (local um)."""
    start, end = trans * db.DPoint(x1, y), trans * db.DPoint(x2, y)
    stack(start.x, start.y, 1, 2)
    rect("M2", start.x, start.y - 0.155, end.x, end.y + 0.155)
    stack(end.x, end.y, 2, 3)


def line(x, y1, y2, metal=3):
    rect(f"M{metal}", x - 0.155, y1, x + 0.155, y2)


def channel(bottom, slots):
    """Horizontal Metal3 tracks 0.72 um apart. Nets named in one slot share it end to end."""
    tracks = {net: [bottom + 0.5 + 0.72 * k, []] for k, slot in enumerate(slots) for net in slot.split()}
    return tracks, bottom + 0.72 * (len(slots) - 1) + 1.0


def riser(tracks, net, x, y, metal):
    """A vertical line on metal 2 or 4 from a pin at (x, y) to the net's track."""
    track = tracks[net]
    stack(x, y, 1, metal)
    line(x, y, track[0], metal)
    stack(x, track[0], min(metal, 3), max(metal, 3))
    track[1].append(x)


def tie(x, tracks, net, metal=4):
    """Vias from a vertical line at x down or up to the net's track."""
    stack(x, tracks[net][0], 3, metal)
    tracks[net][1].append(x)


# ----------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------
# Logic rows and the ready capacitor in the west column, the latch, the
# buses and the pair in the east one, the mirror and XMR along the top.
LX = 120.0                  # centre finger of the latch, centre unit of the pair
LY = 1.75                   # bottom row of the latch
PY = 63.2                   # bottom row of the pair
BUSES = ["left", "right", "", "trim0", "trim1", "trim2", "trim3", "", "INP", "INN"]
BUS_Y = {net: 57.3 + 0.62 * k for k, net in enumerate(BUSES) if net}
EAST = LX + 54              # east edge of the cell
TOP = 77.5                  # north edge of the cell
on_bus = {net: [] for net in BUS_Y}     # x of the Metal3 lines that drop onto each bus
GAP = {net: 63.3 - 0.72 * k for k, net in enumerate(["trim0", "left", "right", "trim1", "trim2", "trim3",
                                                      "stage2", "IBIAS"])}   # Metal4 lines west of the arrays

LOGIC, LOGIC_TOP = channel(6.4, ["T0", "T1", "T2", "T3", "stage2", "OUT trim0", "SETTLE trim1", "armed trim2",
                                 "ready_b trim3", "ready left", "disable right", "EN T0B", "hold IBIAS", "T1B",
                                 "T2B T3B"])
UPPER, UPPER_TOP = channel(69.09, ["IBIAS", "tail", "stage2"])
RAILS = {                   # net, bottom, top, east end
    "south": ("VSS", 0.3, 1.3, EAST),
    "logic": ("VDD", LOGIC_TOP + 3.1, LOGIC_TOP + 4.1, 60.5),
    "top": ("VDD", 74.6, 75.6, EAST),
}
ROWS = {                    # channel, channel-side edge, toward it, rail, riser metal
    "n": (LOGIC, 6.4, 1, "south", 2),
    "p": (LOGIC, LOGIC_TOP, -1, "logic", 4),
    "mirror": (UPPER, UPPER_TOP, -1, "top", 2),
    "xmr": (UPPER, 77.17, 1, "top", 2),    # bar on top, gate riser down across the rail
}


# ----------------------------------------------------------------
# Latch
# ----------------------------------------------------------------
# 86 fingers of 0.5 um x 20 um in 29 rows of three, listed west to east from
# the top row. Tokens alternate strip (S for VSS, L left, R right) and finger
# (DL, DR, XL, XR for XMDL, XMDR, XMXL, XMXR, -- for a dummy). Rows 3 to 14
# are groups of four (a row, its twin with left and right exchanged twice,
# the row again), rows -3 to -14 are those turned by 180 degrees with left
# and right exchanged, and the five centre rows place the rest so that the odd
# counts of XMXL and XMXR still balance. Every device's centroid is then the
# centre finger's.
LATCH = [
    "S XL L DL S DR R",     # row 14
    "S XR R DR S DL L",
    "S XR R DR S DL L",
    "S XL L DL S DR R",
    "S DR R XR S DL L",
    "S DL L XL S DR R",
    "S DL L XL S DR R",
    "S DR R XR S DL L",
    "S XL L DL S XR R",
    "S XR R DR S XL L",
    "S XR R DR S XL L",
    "S XL L DL S XR R",
    "L XL S XR R XR S",
    "S XR R XR S XL L",
    "L XL S -- S XL L",     # row 0
    "L XL S XL L XL S",
    "S XR R XR S XR R",
    "L XL S DR R XR S",
    "R XR S DL L XL S",
    "R XR S DL L XL S",
    "L XL S DR R XR S",
    "R DR S XL L DL S",
    "L DL S XR R DR S",
    "L DL S XR R DR S",
    "R DR S XL L DL S",
    "L DL S DR R XR S",
    "R DR S DL L XL S",
    "R DR S DL L XL S",
    "L DL S DR R XR S",     # row -14
]
NET = {"S": "VSS", "L": "left", "R": "right"}
GATE = {"DL": "left", "XR": "left", "DR": "right", "XL": "right", "--": "VSS"}
FINGER, ROW = 20.38, 1.9    # finger pitch and row pitch
WIDE = 61.44                # Activ of one row
west = LX - 30.72           # origin of each row's PCell
line_x = {(k, net): LX + FINGER * (k - 1) + (8 if net == "right" else -8) for k in range(3) for net in ("left", "right")}
LEFT_END, RIGHT_END = west - 20.98, west + WIDE + 20.98


def strap(trans, strip_x, finger, bar_x):
    """Metal1 from a strip up to the gate bar beside it."""
    rect("M1", min(strip_x - 0.08, bar_x), finger, max(strip_x + 0.08, bar_x), finger + 0.53, trans)


def latch_dummy(trans):
    pcell("nmosHV", trans, w="0.5u", l="20u", ng="1")
    gate_bar(trans, 0.34, 20.34, 0.5)
    strap(trans, 0.15, 0.5, 0.6)
    for x in (0.15, 20.53):
        rect("M1", x - 0.08, -0.45, x + 0.08, 0, trans)


# Rows alternate so that bars face bars and sources face a shared tap. Both
# gaps are 1.4 um, which keeps the rows evenly spaced and the centroids exact.
# A drain strip jogs on Metal2 to its net's line over the next finger: the
# left line runs 8 um west of each finger's middle, the right line 8 um east.
for index, row in enumerate(LATCH):
    y = LY + ROW * (28 - index)
    trans = db.DTrans(0, False, west, y) if index % 2 == 0 else db.DTrans(0, True, west, y + 0.5)
    pcell("nmosHV", trans, w="1.5u", l="20u", ng="3")
    tokens = row.split()
    for s, strip in enumerate(tokens[0::2]):
        x = 0.15 + FINGER * s
        if strip == "S":
            rect("M1", x - 0.08, -0.45, x + 0.08, 0, trans)
        else:
            net = NET[strip]
            k = min(s, 2) if net == "left" else max(s - 1, 0)
            jog(trans, x, line_x[(k, net)] - west, 0.25)
    for k, finger in enumerate(tokens[1::2]):
        gate_bar(trans, 0.34 + FINGER * k, 20.34 + FINGER * k, 0.5)
        net = GATE[finger]
        if net == "VSS":
            strap(trans, 0.15 + FINGER * k, 0.5, 0.6 + FINGER * k)
        else:
            pad = trans * db.DPoint(line_x[(k, net)] - west, 0.875)
            stack(pad.x, pad.y, 1, 3)
    latch_dummy(trans * db.DTrans(-20.98, 0))
    latch_dummy(trans * db.DTrans(WIDE + 0.3, 0))

for (k, net), x in line_x.items():
    line(x, LY + 0.1, BUS_Y[net] + 0.155)
    stack(x, BUS_Y[net], 2, 3)
    on_bus[net].append(x)

# Taps under the VSS rails, joined at both ends of the rows. The bottom
# row's sources reach the south rail.
for y in [LY + 2 * ROW * k - 0.95 for k in range(1, 15)] + [LY + ROW * 28 + 1.3]:
    pcell("ptap1", db.DTrans(1, False, RIGHT_END, y), w="0.5u", l=f"{RIGHT_END - LEFT_END:g}u")
    rect("M1", LEFT_END - 0.9, y, RIGHT_END + 0.9, y + 0.5)
for x in (LEFT_END - 0.9, RIGHT_END + 0.5):
    rect("M1", x, RAILS["south"][2], x + 0.4, LY + ROW * 28 + 1.8)


# ----------------------------------------------------------------
# Input pair and trim units
# ----------------------------------------------------------------
# Units of two 1 um x 4 um fingers around their drain strip, 11 to a row
# between two dummies tied to tail. Each row turned by 180 degrees is the
# row as far on the other side of the centre, so every device's centroid is
# the centre unit's, and that unit is T0.
PAIR = [
    "A  B  B  A  A  T3 B  B  A  A  B",
    "B  A  A  B  B  T3 A  A  B  B  A",
    "T3 T3 T2 T2 T1 T0 T1 T2 T2 T3 T3",
    "A  B  B  A  A  T3 B  B  A  A  B",
    "B  A  A  B  B  T3 A  A  B  B  A",
]
UNIT = {"A": ("INP", "left"), "B": ("INN", "right"), "T0": ("INP", "trim0"), "T1": ("INP", "trim1"),
        "T2": ("INP", "trim2"), "T3": ("INN", "trim3")}
OFFSET = {"left": -1.4, "right": 1.4, "INP": -2.4, "INN": 2.4, "trim0": 3.4, "trim1": -3.4, "trim2": -3.4,
          "trim3": -3.4}    # Metal3 line of each net from the unit's drain strip
PITCH = 4.38
origin = LX - 0.15 - PITCH * 12
PAIR_END = origin + PITCH * 24 + 0.3
highest = {}                # top end of each Metal3 line


def tail_dummy(trans, finger, strip):
    """A dummy finger with its gate on the outer strip."""
    gate_bar(trans, 0.34 + PITCH * finger, 4.34 + PITCH * finger, 1.0)
    onto_bar = 0.6 if strip == finger else 4.08
    strap(trans, 0.15 + PITCH * strip, 1.0, onto_bar + PITCH * finger)


for index, row in enumerate(PAIR):
    y = PY + 2.4 * (4 - index)
    trans = db.DTrans(0, False, origin, y) if index % 2 == 0 else db.DTrans(0, True, origin, y + 1.0)
    pcell("pmosHV", trans, w="24u", l="4u", ng="24")
    tail_dummy(trans, 0, 0)
    tail_dummy(trans, 23, 24)
    for s in [0] + list(range(1, 25, 2)) + [24]:
        rect("M1", 0.07 + PITCH * s, -0.25, 0.23 + PITCH * s, 0, trans)
    for u, unit in enumerate(row.split()):
        gate, drain = UNIT[unit]
        x = 0.15 + PITCH * (2 + 2 * u)
        gate_bar(trans, x - 4.19, x + 4.19, 1.0)
        pad = trans * db.DPoint(x + OFFSET[gate], 1.375)
        stack(pad.x, pad.y, 1, 3)
        jog(trans, x, x + OFFSET[drain], 0.5)
        for net, used in ((gate, pad.y), (drain, (trans * db.DPoint(0, 0.5)).y)):
            key = (round(origin + x + OFFSET[net], 3), net)
            highest[key] = max(highest.get(key, 0), used)

for (x, net), top in highest.items():
    line(x, BUS_Y[net] - 0.155, top + 0.155)
    stack(x, BUS_Y[net], 2, 3)
    on_bus[net].append(x)

# Tail rails between rows whose sources face, joined at both ends
for y in (PY, PY + 4.8, PY + 9.6):
    rect("M1", origin - 0.9, y - 1.15, PAIR_END + 0.9, y - 0.25)
for x in (origin - 0.9, PAIR_END + 0.5):
    rect("M1", x, PY - 1.15, x + 0.4, PY + 9.35)
rect("pSD", origin - 0.18, PY - 0.4, PAIR_END + 0.18, PY + 11.0)


# ----------------------------------------------------------------
# Buses between the arrays
# ----------------------------------------------------------------
# The empty slots keep the neighbours of left and right, and of INP and INN, alike.
for net, xs in on_bus.items():
    end = EAST - 0.2 if net in ("INP", "INN") else GAP[net]
    rect("M2", min(xs + [end]) - 0.155, BUS_Y[net] - 0.155, max(xs + [end]) + 0.155, BUS_Y[net] + 0.155)
    if net not in ("INP", "INN"):
        stack(GAP[net], BUS_Y[net], 2, 4)
label("INP", "M2", EAST - 0.3, BUS_Y["INP"])
label("INN", "M2", EAST - 0.3, BUS_Y["INN"])


# ----------------------------------------------------------------
# Small devices
# ----------------------------------------------------------------
# Each device gets a poly bar with contacts on the side of its channel. Strips
# on the row's rail net run straight to the rail, the others rise to tracks.
def mos(row, x, w, l, strips, gates, at=None):
    """len(gates) fingers, strips and gates named west to east. A strip named
    None only joins its two fingers. at: contact of each gate (local um),
    the middle of the finger unless given."""
    tracks, edge, toward, rail, metal = ROWS[row]
    rail_net, rail_low, rail_high, _ = RAILS[rail]
    finger, pitch = w / len(gates), l + 0.38
    if toward > 0:
        trans = db.DTrans(0, False, x, edge - finger - 0.57)
    else:
        trans = db.DTrans(0, True, x, edge + finger + 0.57)
    kind = "pmosHV" if rail_net == "VDD" else "nmosHV"
    pcell(kind, trans, w=f"{w:g}u", l=f"{l:g}u", ng=str(len(gates)))
    for k, net in enumerate(gates):
        start = 0.34 + pitch * k
        contact = start + l / 2 if at is None or at[k] is None else at[k]
        gate_bar(trans, start, start + l, finger, contact)
        pin = trans * db.DPoint(contact, finger + 0.375)
        riser(tracks, net, pin.x, pin.y, metal)
    for k, net in enumerate(strips):
        centre = 0.15 + k * pitch
        if net == rail_net:
            box = db.DBox(centre - 0.08, 0, centre + 0.08, finger).transformed(trans)
            rail_y = rail_high if rail_high < box.bottom else rail_low
            rect("M1", box.left, min(box.bottom, rail_y), box.right, max(box.top, rail_y))
        elif net:
            pin = trans * db.DPoint(centre, finger / 2)
            riser(tracks, net, pin.x, pin.y, metal)
    return trans


# Output gate, hold chain, enable inverter and second stage, then the bit
# slices nearest the trim and latch lines
N_ROW = [                   # x, width, strips, gate
    (2.5, 1, "OUT VSS", "SETTLE"),          # XMNO3
    (4.6, 1, "OUT VSS", "hold"),            # XMNO2
    (6.7, 1, "OUT VSS", "stage2"),          # XMNO1
    (8.8, 0.5, "hold VSS", "armed"),        # XMNH3
    (10.9, 0.5, "armed VSS", "ready_b"),    # XMNH2
    (25.6, 0.5, "ready VSS", "disable"),    # XMNR
    (27.7, 0.5, "disable VSS", "EN"),       # XMNE
]
for x, w, strips, gate in N_ROW:
    mos("n", x, w, 0.5, strips.split(), [gate], [-0.5])
mos("n", 13.0, 0.5, 10, ["ready_b", "VSS"], ["ready"])     # XMNH1
mos("n", 29.8, 4, 4, ["stage2", "VSS"], ["right"])         # XMCS
for k in range(4):
    x = 35.9 + 6.3 * k
    mos("n", x, 0.5, 0.5, [f"T{k}B", "VSS"], [f"T{k}"], [-0.5])
    mos("n", x + 2.1, 0.5, 0.5, [f"trim{k}", "VSS"], [f"T{k}B"], [-0.5])
    mos("n", x + 4.2, 0.5, 0.5, ["right" if k == 3 else "left", f"trim{k}"], [f"T{k}"], [-0.5])

# XMPO2, XMPO1 and XMPO3 in series on one diffusion, OUT at the west end
mos("p", 2.5, 6, 0.5, ["OUT", None, None, "VDD"], ["stage2", "hold", "SETTLE"], [-0.5, None, None])
P_ROW = [                   # x, strips, gate
    (7.0, "hold VDD", "armed"),             # XMPH3
    (9.1, "armed VDD", "ready_b"),          # XMPH2
    (25.6, "disable VDD", "EN"),            # XMPE
    (27.7, "stage2 VDD", "EN"),             # XMPX
    (29.8, "IBIAS VDD", "EN"),              # XMPEN
] + [(35.9 + 6.3 * k, f"T{k}B VDD", f"T{k}") for k in range(4)]
for x, strips, gate in P_ROW:
    mos("p", x, 0.5, 0.5, strips.split(), [gate], [-0.5])
mos("p", 11.2, 0.5, 10, ["ready_b", "VDD"], ["ready"])     # XMPH1

# Mirror: XMPB and XMPT share their source, XMPB's drain is tied to the bar
strap(mos("mirror", 2.5, 4, 20, [None, "VDD", "tail"], ["IBIAS", "IBIAS"]), 0.15, 2.0, 0.6)
mos("mirror", 44.4, 1, 20, ["VDD", "stage2"], ["IBIAS"])   # XMPL

# XMR, drain at the west end for the capacitor and the hold inverter
ready = mos("xmr", 0.85, 0.5, 160, [None, "VDD"], ["IBIAS"], [21.15]) * db.DPoint(0.15, 0.25)
stack(ready.x, ready.y, 1, 4)


# ----------------------------------------------------------------
# Ready capacitor
# ----------------------------------------------------------------
# The top plate (TopMetal1) is ready. It leaves through a strap to a Metal5
# island beside the bottom plate, onto the Metal4 line from XMR's drain.
CR = 44                     # side of XCR, um
XC, YC = ready.x + 2.1, 24.0
pcell("cmim", db.DTrans(XC, YC), w=f"{CR:g}u", l=f"{CR:g}u")
middle = YC + CR / 2
rect("TopMetal1", XC - 2.9, middle - 0.82, XC + 1.0, middle + 0.82)
rect("TopVia1", ready.x - 0.21, middle - 0.21, ready.x + 0.21, middle + 0.21)
rect("M5", ready.x - 0.5, middle - 0.5, ready.x + 0.5, middle + 0.5)
stack(ready.x, middle, 4, 5)
line(ready.x, LOGIC["ready"][0], ready.y, 4)
tie(ready.x, LOGIC, "ready")

# Bottom plate to the latch's VSS strap on Metal3
stack(XC + CR + 0.3, YC + 0.3, 3, 5)
rect("M3", XC + CR + 0.145, YC + 0.145, LEFT_END - 0.7, YC + 0.455)
stack(LEFT_END - 0.7, YC + 0.3, 1, 3)


# ----------------------------------------------------------------
# Lines between the columns
# ----------------------------------------------------------------
for net, x in GAP.items():
    high = UPPER[net][0] if net in UPPER else BUS_Y[net]
    line(x, LOGIC[net][0], high, 4)
    tie(x, LOGIC, net)
    if net in UPPER:
        tie(x, UPPER, net)

# tail from the mirror onto the pair's rails
stack(origin - 0.7, UPPER["tail"][0], 1, 3)
UPPER["tail"][1].append(origin - 0.7)

# EN, SETTLE and IBIAS down to the south edge
for net, x in (("SETTLE", 1.35), ("EN", 31.6), ("IBIAS", 33.3)):
    line(x, 0.3, LOGIC[net][0], 4)
    tie(x, LOGIC, net)
    label(net, "M4", x, 0.6)

for tracks in (LOGIC, UPPER):
    for net, (y, xs) in tracks.items():
        rect("M3", min(xs) - 0.155, y - 0.155, max(xs) + 0.155, y + 0.155)


# ----------------------------------------------------------------
# Rails, taps, wells and oxide
# ----------------------------------------------------------------
for net, low, high, right in RAILS.values():
    rect("M1", 0, low, right, high)
    tap = "ptap1" if net == "VSS" else "ntap1"
    pcell(tap, db.DTrans(1, False, right - 0.7, (low + high) / 2 - 0.5), w="1u", l=f"{right - 1.4:g}u")
rect("M1", 0.2, RAILS["logic"][1], 0.5, RAILS["top"][2])

rect("NWell", 0, LOGIC_TOP - 0.9, 61.0, RAILS["logic"][2] + 0.7)
rect("NWell", 0, UPPER_TOP - 0.2, EAST, TOP)
rect("NWell", origin - 1.4, PY - 1.4, EAST, TOP)
# One oxide over the whole cell, taps included. The nmosHV PCell's own oxide
# reaches 0.52 um past the gate ends, so taps kept out of it cost 0.8 um a rail.
rect("ThickGateOx", 0, 0, EAST, TOP)


# ----------------------------------------------------------------
# Pins
# ----------------------------------------------------------------
for net in ("T0", "T1", "T2", "T3", "OUT"):
    y = LOGIC[net][0]
    rect("M3", 0.3, y - 0.155, min(LOGIC[net][1]), y + 0.155)
    label(net, "M3", 0.6, y)
label("VSS", "M1", 3.0, 0.8)
label("VDD", "M1", 3.0, (RAILS["top"][1] + RAILS["top"][2]) / 2)

drawing.write()
