# ----------------------------------------------------------------
# sw_window.py  layout of the window string and its mirror
# ----------------------------------------------------------------
import klayout.db as db

from kit import Drawing

drawing = Drawing("sw_window")
rect, stack, pcell, label = drawing.rect, drawing.stack, drawing.pcell, drawing.label


# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
def channel(bottom, slots):
    """Horizontal Metal3 tracks 0.72 um apart. Nets named in one slot share it end to end."""
    tracks = {net: [bottom + 0.5 + 0.72 * k, []] for k, slot in enumerate(slots) for net in slot.split()}
    return tracks, bottom + 0.72 * (len(slots) - 1) + 1.0


def riser(net, x, y, metal, tracks=None):
    """A vertical line on metal 2 or 4 from a pin at (x, y) to the net's track."""
    track = (tracks or TRACKS)[net]
    stack(x, y, 1, metal)
    rect(f"M{metal}", x - 0.155, y, x + 0.155, track[0])
    stack(x, track[0], min(metal, 3), max(metal, 3))
    track[1].append(x)


def draw_tracks(tracks):
    """One Metal3 bar per track, from its first pin to its last."""
    for y, xs in tracks.values():
        rect("M3", min(xs) - 0.155, y - 0.155, max(xs) + 0.155, y + 0.155)


# ----------------------------------------------------------------
# Floor plan, y from the VSS rail up
# ----------------------------------------------------------------
WIDTH, HEIGHT = 31.3, 37.1
TRACKS, C_TOP = channel(5.2, ["VH", "CIN", "EN", "SETTLE", "set", "setb", "IBIAS sx", "VCTR", "NFOOT VL"])
MIRROR = C_TOP + 2.3        # lower edge of the mirror row, over the switches
ROWS = {                    # channel-side edge, toward it, rail net, rail bottom and top, riser metal
    "n": (5.2, 1, "VSS", 0.0, 1.6, 4),
    "p": (MIRROR, -1, "VDD", 35.5, HEIGHT, 2),
    "q": (C_TOP, -1, "VDD", C_TOP + 1.75, C_TOP + 2.05, 2),
    "f": (C_TOP, -1, "VSS", None, None, 2),   # foot, no strip on a rail
}
XF = 18.3                       # foot
XA, YA, UNIT = 23.2, 2.6, 0.9   # resistor array origin and pitch


# ----------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------
# Each device gets a poly bar with contacts on the side of its channel. Strips
# on the row's rail net run straight to the rail, the others rise to tracks.
def mos(row, x, w, l, s, g, d, gate=None, turned=False, tracks=None):
    edge, toward, rail, rail_low, rail_high, metal = ROWS[row]
    if turned:
        trans = db.DTrans(1, False, x, edge + 0.5)
    elif toward > 0:
        trans = db.DTrans(0, False, x, edge - w - 0.57)
    else:
        trans = db.DTrans(0, True, x, edge + w + 0.57)
    pcell("pmosHV" if rail == "VDD" else "nmosHV", trans, w=f"{w:g}u", l=f"{l:g}u", ng="1")

    # gate bar
    end = 0.34 + l
    gate = 0.34 + l / 2 if gate is None else gate
    left = 0.07 if g == rail else min(0.34, gate - 0.155)
    drawing.gate_bar(trans, w, end, left, max(end, gate + 0.155))
    if g == rail:
        rect("M1", 0.07, w, 0.23, w + 0.53, trans)
    else:
        pin = trans * db.DPoint(gate, w + 0.375)
        riser(g, pin.x, pin.y, metal, tracks)

    # strips
    for k, net in enumerate((s, d)):
        centre = 0.15 + k * (l + 0.38)
        if net == rail:
            box = db.DBox(centre - 0.08, 0, centre + 0.08, w).transformed(trans)
            rail_y = rail_high if rail_high < box.bottom else rail_low
            rect("M1", box.left, min(box.bottom, rail_y), box.right, max(box.top, rail_y))
        else:
            pin = trans * db.DPoint(centre, w / 2)
            riser(net, pin.x, pin.y, metal, tracks)


# String mirror: 2u/20u units turned upright, the diode between the two
# sources and a shorted dummy at each end. Gates and drains join on two
# Metal3 straps at the row's foot, and each strap drops once to the channel.
STRAPS, _ = channel(MIRROR - 0.35, ["VH", "IBIAS"])
for k, (drain, gate) in enumerate([("VDD", "VDD"), ("VH", "IBIAS"), ("IBIAS", "IBIAS"), ("VH", "IBIAS"),
                                   ("VDD", "VDD")]):
    mos("p", 3.5 + 3.0 * k, 2, 20, drain, gate, "VDD", gate=0.7, turned=True, tracks=STRAPS)
draw_tracks(STRAPS)
for net, x in (("IBIAS", 4.125), ("VH", 5.5)):
    rect("M2", x - 0.155, TRACKS[net][0], x + 0.155, STRAPS[net][0])
    stack(x, TRACKS[net][0], 2, 3)
    TRACKS[net][1].append(x)

# Enable switch and warm-up gate under the mirror, clear of its two drops.
# Their sources share a Metal1 bar fed from the well tie.
mos("q", 6.6, 1, 0.5, "VDD", "EN", "IBIAS", gate=-0.5)
mos("q", 9.0, 0.5, 0.5, "VDD", "SETTLE", "setb", gate=-0.5)
mos("q", 11.4, 0.5, 0.5, "VDD", "EN", "setb", gate=-0.5)
mos("q", 13.8, 0.5, 0.5, "VDD", "setb", "set", gate=-0.5)
rect("M1", 6.67, C_TOP + 1.75, 17.32, C_TOP + 2.05)

mos("n", 8.8, 0.5, 2, "VCTR", "set", "CIN")
mos("n", 12.6, 2, 0.5, "VSS", "EN", "NFOOT", gate=-0.5)
mos("n", 15.0, 0.5, 0.5, "VSS", "setb", "set", gate=-0.5)
mos("n", 17.4, 0.5, 0.5, "VSS", "EN", "sx", gate=-0.5)
mos("n", 19.8, 0.5, 0.5, "sx", "SETTLE", "setb", gate=-0.5)

# Foot between the well and the string, one 20 um finger
mos("f", XF, 20, 2, "NFOOT", "VCTR", "VL")

# Implants, oxide and well over each group, so that the gaps between devices close
rect("ThickGateOx", 0.88, C_TOP - 0.05, 16.12, MIRROR + 21.8)
rect("ThickGateOx", 8.53, 2.11, 21.25, 5.15)
rect("pSD", 1.1, MIRROR + 0.32, 15.9, MIRROR + 21.36)
rect("pSD", 6.42, C_TOP + 0.17, 15.16, C_TOP + 1.97)
rect("NWell", 0.88, C_TOP - 0.12, 17.64, MIRROR + 21.8)


# ----------------------------------------------------------------
# Rails and ties
# ----------------------------------------------------------------
for net, low, high in (("VSS", 0.0, 1.6), ("VDD", 35.5, HEIGHT)):
    rect("M1", 0, low, WIDTH, high)
    label(net, "M1", 5.0, (low + high) / 2)
pcell("ptap1", db.DTrans(1, False, WIDTH - 0.4, 0.3), w="1u", l=f"{WIDTH - 0.8:g}u")

# The top of the foot is 31 um from the rail's tie, so a second tie runs up
# beside it (LU.b), under the dummy's VSS line. The rail has no well tie
# above, and the one beside the mirror keeps every P+ area within 20 um (LU.a).
pcell("ptap1", db.DTrans(XA - 1.65, 1.3), w="1u", l="33u")
pcell("ntap1", db.DTrans(16.4, C_TOP + 0.5), w="1u", l=f"{34.9 - C_TOP - 0.5:g}u")
rect("M1", 16.48, 34.5, 17.32, 35.5)


# ----------------------------------------------------------------
# Window string
# ----------------------------------------------------------------
# Eight straight units 0.9 um apart: a dummy at each end and XRH1 to XRL3
# between them, VCTR on the link at the top centre.
BOTTOM, TOP = (YA - 0.41, YA - 0.15), (YA + 32.15, YA + 32.41)
for j in range(8):
    pcell("rhigh", db.DTrans(XA + UNIT * j, YA), w="0.5u", l="32u", b="0", ps="0.18u")
right = XA + UNIT * 7 + 0.7
for name in ("pSD", "nSD", "EXTBlock"):
    rect(name, XA - 0.2, YA - 0.61, right, YA + 32.61)
rect("SalBlock", XA - 0.2, YA, right, YA + 32)

for j in range(1, 6):
    side = TOP if j % 2 else BOTTOM
    rect("M1", XA + UNIT * j + 0.02, side[0], XA + UNIT * (j + 1) + 0.48, side[1])
riser("VH", XA + UNIT * 1 + 0.25, sum(BOTTOM) / 2, 4)
riser("VL", XA + UNIT * 6 + 0.25, sum(BOTTOM) / 2, 4)

# VCTR on one Metal2 line from the north edge down to its track
x = XA + UNIT * 3.5 + 0.25
stack(x, sum(TOP) / 2, 1, 2)
stack(x, TRACKS["VCTR"][0], 2, 3)
rect("M2", x - 0.155, TRACKS["VCTR"][0], x + 0.155, HEIGHT)
TRACKS["VCTR"][1].append(x)
label("VCTR", "M2", x, HEIGHT - 0.3)

# Dummies to VSS on both sides
for unit, outer in ((0, XA - 0.9), (7, XA + UNIT * 7 + 1.1)):
    for side in (BOTTOM, TOP):
        rect("M1", min(outer, XA + UNIT * unit + 0.02), side[0], max(outer + 0.3, XA + UNIT * unit + 0.48), side[1])
    rect("M1", outer, 1.6, outer + 0.3, TOP[1])


# ----------------------------------------------------------------
# Tracks and pins
# ----------------------------------------------------------------
for net, x in (("IBIAS", 0.8), ("EN", 1.6), ("SETTLE", 2.4)):
    y = TRACKS[net][0]
    stack(x, y, 2, 3)
    rect("M2", x - 0.155, 0, x + 0.155, y)
    TRACKS[net][1].append(x)
    label(net, "M2", x, 0.3)

TRACKS["VH"][1].append(0.155)
TRACKS["VL"][1].append(WIDTH - 0.155)
TRACKS["CIN"][1].extend([0.155, WIDTH - 0.155])
draw_tracks(TRACKS)
for net, x in (("VH", 0.3), ("CIN", 0.3), ("CIN", WIDTH - 0.3), ("VL", WIDTH - 0.3)):
    label(net, "M3", x, TRACKS[net][0])

drawing.write()
