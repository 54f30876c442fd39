import os
import shutil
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
        self.name = name
        self.gds = f"build/gds/{name}.gds"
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

    def pin(self, net, x, y):
        self.box("m3pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.top.shapes(self.layout.layer(*LAYERS["m3pin"])).insert(pya.DText(net, x, y))

    def write(self):
        # Every device is 3.3 V, so one ThickGateOx covers the cell
        bbox = self.top.dbbox()
        self.box("tgo", bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
        os.makedirs("build/gds", exist_ok=True)
        self.layout.write(self.gds)
        print(f"{self.name} {bbox.width():.1f} x {bbox.height():.1f} um")

    def run(self, build):
        """Draws with build(), writes the GDS, and leaves no old GDS behind a failure."""
        if os.path.exists(self.gds):
            os.remove(self.gds)
        try:
            build()
            self.write()
        finally:
            shutil.rmtree(os.environ["TMPDIR"], ignore_errors=True)

    def single_finger(self, stub, kind, x, y, name, drain, gate, source, w, l, fingers):
        """One finger, gate contacted above, source and drain jogged out to stubs at its sides."""
        if fingers != 1:
            raise SystemExit(f"{name}: drawn with one finger only")
        check_finger(name, w, 1)
        self.place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=1)
        active = l + 0.68
        gate_x = x + 0.34 + l / 2
        self.box("poly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.9)
        self.cont(gate_x, y + w + 0.5)
        self.box("m1", gate_x - 0.2, y + w + 0.3, gate_x + 0.2, y + w + 1.5)
        self.via(1, gate_x, y + w + 1.2)
        stub(gate_x, y + w + 1.2, gate)

        middle = y + w / 2
        self.box("m1", x - 1.2, middle - 0.25, x + 0.23, middle + 0.25)
        self.via(1, x - 1.0, middle)
        stub(x - 1.0, middle, source)
        self.box("m1", x + active - 0.23, middle - 0.25, x + active + 1.2, middle + 0.25)
        self.via(1, x + active + 1.0, middle)
        stub(x + active + 1.0, middle, drain)
        return x + active + 3.6


def check_finger(name, w, fingers):
    if not 0.3 <= w / fingers <= 10:
        raise SystemExit(f"{name}: finger of {w / fingers:.2f} um, keep it within 0.3 to 10 um")
