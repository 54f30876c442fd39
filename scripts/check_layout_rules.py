#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    try:
        import pya as db
    except ImportError:
        db = None

# Layer and datatype of each drawing layer, from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0  # um, LU.b
DISK_VERTICES = 256


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: str
    width: float  # um, line strictly wider than this
    run: float    # um, parallel run strictly longer than this
    space: float  # um, smallest allowed space


WIDE_SPACE_RULES = [
    WideSpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in range(2, 6):
    WIDE_SPACE_RULES += [
        WideSpaceRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
        WideSpaceRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
    ]
WIDE_SPACE_RULES.append(WideSpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    box: object  # db.DBox in um
    detail: str


@dataclass
class RuleResult:
    name: str
    text: str
    violations: list = field(default_factory=list)


# READING

def load_layout(path, top_name):
    if db is None:
        raise LayoutError("the klayout Python module is not installed")
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: can't be read as a layout ({error})") from None
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {top_name} (top cells: {names})")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top_name} is empty")
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    checked = ["Activ"] + sorted({rule.layer for rule in WIDE_SPACE_RULES})
    if all(regions[name].is_empty() for name in checked):
        raise LayoutError(f"cell {top.name} holds no shapes on Activ or the checked metal layers")
    return regions


# LU.B LATCH-UP

def inscribed_disk(radius):
    # Vertices lie on the circle and are truncated toward the centre, so every point of the
    # polygon is within the radius. Sides fall short of the circle by at most
    # radius * (1 - cos(pi / DISK_VERTICES)), 1.5 nm at 20 um, which can only add a violation.
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(regions, extent, dbu):
    rule = RuleResult("LU.b", f"N+ active beyond {LATCHUP_REACH:g} um of a substrate tie")

    # Well and active derivations, as in the kit's deck
    digisub = regions["DigiSub"]
    pwell = db.Region(extent) - regions["PWell.block"] - regions["NWell"] - (digisub - digisub.sized(-1))
    active = regions["Activ"]
    n_active = active - (regions["pSD"] + regions["nSD.block"])
    p_active = active & regions["pSD"]

    # A substrate tie is P+ active (Activ under pSD) in the p-well, that is outside every
    # n-well, PWell block and the rim of DigiSub. N+ active in an n-well is an n-tap or the
    # well's own device and is not checked.
    ties = p_active & pwell
    n_fet = n_active & pwell

    # The kit's deck grows the ties in octagon steps, which reach 21.7 um toward the corners.
    # Here the ties are grown by a Minkowski sum with a polygon inscribed in a 20 um circle,
    # which never reaches farther than 20 um, so a violation is never missed.
    radius = math.floor(LATCHUP_REACH / dbu + 1e-9)
    reach = ties.minkowski_sum(inscribed_disk(radius)).merged()
    beyond = (n_fet - reach).merged()

    for polygon in beyond.each():
        box = polygon.bbox().to_dtype(dbu)
        rule.violations.append(Violation(box, f"{polygon.area() * dbu * dbu:.3f} um2"))
    return rule


# WIDE-METAL SPACING

def check_wide_space(rule, metal, dbu):
    width_half = math.floor(rule.width / 2 / dbu + 1e-9)
    space = math.ceil(rule.space / dbu - 1e-9)
    run = math.floor(rule.run / dbu + 1e-9) + 1
    text = (f"{rule.layer} space below {rule.space:g} um beside a line wider than "
            f"{rule.width:g} um over a run above {rule.run:g} um")
    result = RuleResult(rule.name, text)

    # The opening keeps only the parts wider than the limit, because a line of exactly
    # twice the half width vanishes on the way down.
    wide = metal.sized(-width_half).sized(width_half)
    if wide.is_empty():
        return result
    wide_sides = (wide.edges() & metal.edges()).merged()

    # A separation check of the metal against its own wide parts reports nothing where
    # both lines are wide, because each wide side shields itself. The space check runs on
    # the whole layer instead, and a pair is kept where one of its edges runs beside a wide
    # part for longer than the run limit.
    pairs = metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run)
    markers = db.Region()
    gaps = []
    for pair in pairs.interacting(wide_sides).each():
        beside = 0
        for edge in (pair.first, pair.second):
            for part in (db.Edges(edge) & wide_sides).merged().each():
                beside = max(beside, part.length())
        if beside >= run:
            markers.insert(pair.polygon(0))
            gaps.append((pair.bbox(), pair.distance()))
    markers.merge()

    for polygon in markers.each():
        box = polygon.bbox()
        distances = [distance for gap_box, distance in gaps if box.contains(gap_box.center())]
        detail = f"space {min(distances) * dbu:.3f} um" if distances else ""
        result.violations.append(Violation(box.to_dtype(dbu), detail))
    return result


# REPORT

def check(path, top_name):
    layout, top = load_layout(path, top_name)
    regions = flat_regions(layout, top)
    results = [check_latchup(regions, top.bbox(), layout.dbu)]
    for rule in WIDE_SPACE_RULES:
        results.append(check_wide_space(rule, regions[rule.layer], layout.dbu))
    return results


def describe(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def report(results):
    width = max(len(result.name) for result in results)
    for result in results:
        count = len(result.violations)
        noun = "violation" if count == 1 else "violations"
        print(f"{result.name:<{width}}  {result.text}: {count} {noun}")
        for violation in result.violations:
            detail = f", {violation.detail}" if violation.detail else ""
            print(f"{'':<{width}}    at {describe(violation.box)}{detail}")

    failed = [result for result in results if result.violations]
    if not failed:
        print(f"PASS: no violations in {len(results)} rules")
        return 0
    total = sum(len(result.violations) for result in failed)
    listing = ", ".join(f"{result.name} {len(result.violations)}" for result in failed)
    print(f"FAIL: {total} violations in {len(failed)} of {len(results)} rules ({listing})")
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on a flattened GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell")
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"check_layout_rules: {error}", file=sys.stderr)
        return 2
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
