import functools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from gds_nets import read_block  # noqa: E402

TOLERANCE = 0.05  # um

# Schematic halves of each loop device, found in the layout by their gate, source and drain nets
LOOP = {f"M{k}": (f"XM{k}A", f"XM{k}B") for k in range(1, 7)}

# Input and output of each matched mirror, each drawn as two halves in one column
STACKS = {
    "idac_core": {"I2 sink": ("XN2D", "XN2O"), "I5 sink": ("XN5D", "XN5O")},
    "idac_out": {"I4 turnaround": ("XN4D", "XN4O"), "I6 sink": ("XN6D", "XN6O"),
                 "I4 source": ("XP4D", "XP4O")},
}
STACK_ORDER = ["dummy", "A", "B", "B", "A", "dummy"]  # bottom to top


@functools.lru_cache(maxsize=None)
def drawn(name):
    return read_block(ROOT / "build" / "gds" / f"{name}.gds", ROOT / "netlist" / f"{name}.spice",
                      name)


def centroid(fingers):
    area = sum(finger.area for finger in fingers)
    x = sum(finger.center.x * finger.area for finger in fingers) / area
    y = sum(finger.center.y * finger.area for finger in fingers) / area
    return x, y


def loop_centroids(core):
    centroids, everything = {}, []
    for device, halves in LOOP.items():
        fingers = core.fingers_of(halves[0])
        wells = {finger.well for finger in fingers}
        drawn = sum(finger.area for finger in fingers) / core.device(halves[0]).l
        wanted = sum(core.device(half).w for half in halves)
        assert len(wells) == 2, f"{device}: drawn in {len(wells)} n-wells, wanted 2 halves"
        assert drawn == pytest.approx(wanted, rel=0.01), \
            f"{device}: {drawn:.1f} um of gate drawn, {wanted:.1f} um in the schematic"
        centroids[device] = centroid(fingers)
        everything += fingers
    left = min(finger.box.left for finger in everything)
    right = max(finger.box.right for finger in everything)
    bottom = min(finger.box.bottom for finger in everything)
    top = max(finger.box.top for finger in everything)
    return centroids, ((left + right) / 2, (bottom + top) / 2)


def test_loop_devices_centred_on_the_row():
    centroids, (row_x, row_y) = loop_centroids(drawn("idac_core"))
    offsets = []
    for device, (x, y) in centroids.items():
        if abs(x - row_x) > TOLERANCE or abs(y - row_y) > TOLERANCE:
            offsets.append(f"{device} ({', '.join(LOOP[device])}) centroid off the row centre "
                           f"by ({x - row_x:+.3f}, {y - row_y:+.3f}) um")
    assert not offsets, "; ".join(offsets)


def test_output_loop_gradient_cancels():
    centroids, _ = loop_centroids(drawn("idac_core"))
    x = centroids["M2"][0] - centroids["M4"][0] - centroids["M5"][0] + centroids["M6"][0]
    y = centroids["M2"][1] - centroids["M4"][1] - centroids["M5"][1] + centroids["M6"][1]
    assert abs(x) <= TOLERANCE and abs(y) <= TOLERANCE, \
        f"c(M2) - c(M4) - c(M5) + c(M6) is ({x:+.3f}, {y:+.3f}) um"


@pytest.mark.parametrize("name", ["idac_core", "idac_out"])
def test_mirror_stacks(name):
    block = drawn(name)
    problems = []
    for stack, (input_device, output_device) in STACKS[block.name].items():
        members = {"A": block.fingers_of(input_device), "B": block.fingers_of(output_device)}
        label = {id(finger): role for role, fingers in members.items() for finger in fingers}
        matched = members["A"] + members["B"]
        left = min(finger.box.left for finger in matched)
        right = max(finger.box.right for finger in matched)
        model = matched[0].model

        # Every gate of the same kind in the stack's column, bottom to top
        column = sorted((finger for finger in block.fingers if finger.model == model
                         and finger.box.left < right and finger.box.right > left),
                        key=lambda finger: finger.center.y)
        first = min(column.index(finger) for finger in matched)
        last = max(column.index(finger) for finger in matched)
        window = column[max(first - 1, 0):last + 2]
        order = [label.get(id(finger), "dummy" if finger.dummy else "other") for finger in window]
        name = f"{block.name} {stack} mirror ({input_device} A, {output_device} B)"
        if order != STACK_ORDER:
            problems.append(f"{name} drawn bottom to top as {' '.join(order)}, "
                            f"wanted {' '.join(STACK_ORDER)}")

        (ax, ay), (bx, by) = centroid(members["A"]), centroid(members["B"])
        if abs(ax - bx) > TOLERANCE or abs(ay - by) > TOLERANCE:
            problems.append(f"{name}: centroid of B off that of A by "
                            f"({bx - ax:+.3f}, {by - ay:+.3f}) um")
    assert not problems, "; ".join(problems)
