import os
import sys
import tempfile

# The kit's PCell library writes module copies to the temp folder, so each run gets its own
os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="layout_")
tempfile.tempdir = os.environ["TMPDIR"]

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
}


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"PCell {pcell} {params} drew nothing")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def cont(self, x, y):
        self.square("cont", x, y, 0.16)

    def via(self, level, x, y):
        lower, upper = {1: ("m1", "m2"), 2: ("m2", "m3"), 3: ("m3", "m4"), 4: ("m4", "m5")}[level]
        self.square(f"via{level}", x, y, 0.19)
        self.square(lower, x, y, 0.4)
        self.square(upper, x, y, 0.4)


def check_finger(name, w, fingers):
    if not 0.3 <= w / fingers <= 10:
        raise SystemExit(f"{name}: finger of {w / fingers:.2f} um, keep it within 0.3 to 10 um")
