import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "check_layout_rules.py"

# Typed from the kit's layer table, apart from the script's own copy
LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]

CASE_FILES = sorted(path.stem for path in CASES.glob("layout_*.json") if path.stem != "layout_metaln")

RULE_LINE = re.compile(r"^(\S+)\s+.*: (\d+) violations?$")
PLACE_LINE = re.compile(r"^\s+at \((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\) um")


def read_case(name, level=None):
    text = (CASES / f"{name}.json").read_text()
    if level is not None:
        text = text.replace("MetalN", f"Metal{level}").replace("MN.", f"M{level}.")
    return json.loads(text)


def draw(layout, cell, shapes):
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))


def write_gds(case, path, top_name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    draw(layout, top, case.get("shapes", {}))
    for name, shapes in case.get("cells", {}).items():
        draw(layout, layout.create_cell(name), shapes)
    for name, x, y in case.get("placements", []):
        child = layout.cell(name)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def parse_report(stdout):
    found = {}
    rule = None
    for line in stdout.splitlines():
        rule_match = RULE_LINE.match(line)
        place_match = PLACE_LINE.match(line)
        if rule_match:
            rule = rule_match.group(1)
            assert rule not in found, f"{rule} reported twice"
            found[rule] = {"count": int(rule_match.group(2)), "boxes": []}
        elif place_match:
            found[rule]["boxes"].append([float(value) for value in place_match.groups()])
    return found


def inside(point, box):
    x, y = point
    left, bottom, right, top = box
    return left <= x <= right and bottom <= y <= top


def check_case(case, tmp_path):
    result = run_script(write_gds(case, tmp_path / "case.gds"), "TOP")
    found = parse_report(result.stdout)
    assert list(found) == RULES, result.stdout + result.stderr

    expected = case["violations"]
    for rule in RULES:
        points = expected.get(rule, [])
        boxes = found[rule]["boxes"]
        assert found[rule]["count"] == len(points) == len(boxes), f"{rule}\n{result.stdout}"
        for point in points:
            assert any(inside(point, box) for box in boxes), f"{rule} at {point}\n{result.stdout}"

    last = result.stdout.splitlines()[-1]
    if expected:
        assert result.returncode == 1 and last.startswith("FAIL:"), result.stdout
    else:
        assert result.returncode == 0 and last.startswith("PASS:"), result.stdout


# CASES

@pytest.mark.parametrize("name", CASE_FILES)
def test_case(name, tmp_path):
    check_case(read_case(name), tmp_path)


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_level(level, tmp_path):
    check_case(read_case("layout_metaln", level), tmp_path)


@pytest.mark.parametrize("name", ["layout_lub_far_end", "layout_lub_corner_far"])
def test_kit_growth_passes(name):
    # The kit's deck grows the ties in 40 octagon steps of 0.5 um and flags only the N+
    # areas that don't touch them. Both cases must pass that form and fail the script.
    case = read_case(name)
    shapes = {layer: db.Region() for layer in ("Activ", "pSD")}
    for layer, region in shapes.items():
        for box in case["shapes"][layer]:
            region.insert(db.DBox(*box).to_itype(0.001))
    ties = shapes["Activ"] & shapes["pSD"]
    for step in range(40):
        ties = ties.sized(500, 500, 1)
    n_active = shapes["Activ"] - shapes["pSD"]
    assert n_active.not_interacting(ties).is_empty()
    assert case["violations"]["LU.b"]


# BROKEN INPUT

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds", "TOP")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run_script(path, "TOP")
    assert result.returncode == 2
    assert "can't be read as a layout" in result.stderr


def test_missing_top_cell(tmp_path):
    path = write_gds(read_case("layout_clean"), tmp_path / "case.gds")
    result = run_script(path, "nocell")
    assert result.returncode == 2
    assert "no cell nocell (top cells: TOP)" in result.stderr


def test_empty_cell(tmp_path):
    path = write_gds({}, tmp_path / "empty.gds")
    result = run_script(path, "TOP")
    assert result.returncode == 2
    assert "cell TOP is empty" in result.stderr


def test_no_checked_layers(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    result = run_script(tmp_path / "other.gds", "TOP")
    assert result.returncode == 2
    assert "holds no shapes on Activ or the checked metal layers" in result.stderr


def test_missing_arguments():
    result = run_script()
    assert result.returncode == 2
