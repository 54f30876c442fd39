import difflib
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from gds_nets import GdsError, read_block  # noqa: E402
from well_junctions import generate, subcircuit  # noqa: E402

SCRIPT = ROOT / "scripts" / "well_junctions.py"
COMMITTED = ROOT / "bench" / "drawn_wells.spice"

# Typed from the kit's layer table, apart from the module's own copy
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.pin": (8, 2), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}

# One 3.3 V PMOS of 2/1 um with its n-tap on its source, in a 10 x 6 um well
TINY_SHAPES = {
    "NWell": [(0, 0, 10, 6)],
    "ThickGateOx": [(-1, -1, 11, 7)],
    "Activ": [(2, 2, 6, 4), (7, 2, 9, 4)],
    "pSD": [(1.8, 1.8, 6.2, 4.2)],
    "GatPoly": [(3.5, 0.5, 4.5, 4.5)],
    "Cont": [(2.42, 2.92, 2.58, 3.08), (5.42, 2.92, 5.58, 3.08), (3.92, 0.92, 4.08, 1.08),
             (7.92, 2.92, 8.08, 3.08)],
    "Metal1": [(2.2, 2.6, 2.8, 5.2), (2.2, 4.6, 8.3, 5.2), (7.7, 2.6, 8.3, 5.2),
               (5.2, 2.6, 5.8, 3.4), (3.6, 0.6, 4.4, 1.4)],
}
TINY_LABELS = {"S": (8.0, 3.0), "D": (5.5, 3.0), "G": (4.0, 1.0)}
TINY_SCHEMATIC = """\
.subckt tiny D G S
XM1 D G S S sg13_hv_pmos w=2u l=1u
.ends tiny
"""


def write_tiny(folder, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    shapes = {name: list(boxes) for name, boxes in TINY_SHAPES.items()}
    for name, boxes in (extra or {}).items():
        shapes.setdefault(name, []).extend(boxes)
    for name, boxes in shapes.items():
        layer = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(layer).insert(db.DBox(*box))
    pin = layout.layer(*LAYERS["Metal1.pin"])
    for net, (x, y) in TINY_LABELS.items():
        top.shapes(pin).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        top.shapes(pin).insert(db.DText(net, x, y))
    gds = folder / "tiny.gds"
    layout.write(str(gds))
    schematic = folder / "tiny.spice"
    schematic.write_text(TINY_SCHEMATIC)
    return gds, schematic


def test_committed_file_matches_the_layouts(tmp_path):
    fresh = tmp_path / "drawn_wells.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(fresh)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, f"well_junctions.py failed: {run.stderr.strip()}"
    assert COMMITTED.is_file(), f"{COMMITTED} is missing"
    committed = COMMITTED.read_text()
    built = fresh.read_text()
    if committed != built:
        diff = difflib.unified_diff(committed.splitlines(), built.splitlines(),
                                    "committed", "from the GDS", lineterm="")
        pytest.fail("bench/drawn_wells.spice is stale; run scripts/well_junctions.py\n"
                    + "\n".join(list(diff)[:40]))


def test_one_well_of_known_size(tmp_path):
    block = read_block(*write_tiny(tmp_path), "tiny")
    assert len(block.wells) == 1
    well = block.wells[0]
    assert well.net == "S"
    assert well.area == pytest.approx(60.0, abs=1e-6)
    assert well.perimeter == pytest.approx(32.0, abs=1e-6)
    text, _ = subcircuit(block)
    assert ".subckt tiny_wells S SUB\n" in text
    assert "XW1 S SUB ddnwpsub ab=60p pb=32u ; XM1\n" in text


def test_well_on_no_net_is_an_error(tmp_path):
    files = write_tiny(tmp_path, {"NWell": [(14, 0, 20, 6)]})
    with pytest.raises(GdsError, match="n-well at .* matches none of the schematic"):
        read_block(*files, "tiny")


def test_missing_layout_is_an_error(tmp_path):
    with pytest.raises(GdsError, match="no such layout"):
        generate(tmp_path, ROOT / "netlist")
