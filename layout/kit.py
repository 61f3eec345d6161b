# ----------------------------------------------------------------
# kit.py  layers and drawing primitives for the leaf scripts
# ----------------------------------------------------------------
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "SalBlock": (28, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TopMetal1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TopVia1": (125, 0),
}


class Drawing:
    """One leaf cell, drawn in um."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2, trans=db.DTrans()):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(box.transformed(trans))

    def stack(self, x, y, low, high):
        """Square pads on metals low to high at (x, y), with the vias between them.
        Pads between the two ends are 0.4 um wide, to meet the 0.144 um2 minimum area."""
        for k in range(low, high + 1):
            half = 0.2 if low < k < high else 0.155
            self.rect(f"M{k}", x - half, y - half, x + half, y + half)
        for k in range(low, high):
            self.rect(f"V{k}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_bar(self, trans, finger, end, left, right):
        """Poly bar beside a finger's channel from x = 0.34 to end, contacts along it, and
        Metal1 over them from left to right, in the PCell's own frame."""
        self.rect("GatPoly", 0.34, finger + 0.1, end, finger + 0.57, trans)
        for k in range(int((end - 0.64) / 0.36) + 1):
            self.rect("Cont", 0.41 + 0.36 * k, finger + 0.295, 0.57 + 0.36 * k, finger + 0.455, trans)
        self.rect("M1", left, finger + 0.22, right, finger + 0.53, trans)

    def pcell(self, name, trans, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, net, metal, x, y, pin=True):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, x, y))
        if pin:
            self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def write(self):
        path = f"build/gds/{self.name}.gds"
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
