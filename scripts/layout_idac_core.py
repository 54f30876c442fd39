from functools import partial

from layout_kit import Drawing, check_finger

# DEVICE SIZES
# Sizes in um, as in netlist/idac_core.spice. Fingers stay at 10 um or less.
LOOP_HALF = {"w": 200, "l": 1.25, "ng": 20}  # XM1A to XM6B
LOOP_DUMMY_FINGERS = 4
SINK_HALF = {"w": 4, "l": 40}  # half of XN2D, XN2O, XN5D, XN5O (8/40)
MIM_SIDE = 36.5  # XCC

# drain, gate, source, w, l, fingers
CASCODES = {
    "XN2DC": ("I2A", "VBNC", "A2", 10, 2, 1),
    "XN2OC": ("P", "VBNC", "B2", 10, 2, 1),
    "XN5DC": ("I5A", "VBNC", "A5", 10, 2, 1),
    "XN5OC": ("Q", "VBNC", "B5", 10, 2, 1),
}
NMOS_SWITCHES = {
    "XPD2": ("I2A", "PD_A", "VSSA", 1, 0.5, 1),
    "XPD3": ("I5A", "PD_A", "VSSA", 1, 0.5, 1),
    "XPD5": ("D1", "PDB_A", "VSSA", 1, 0.5, 1),
    "XPD6": ("D4", "PDB_A", "O4", 2, 0.5, 1),
    "XPD7": ("D6", "PDB_A", "O6", 2, 0.5, 1),
}
PMOS_SMALL = {  # one finger each, sharing one n-well on VDDA
    "XSV": ("SX", "N1", "VDDA", 1, 4, 1),
    "XPD1": ("N1", "PDB_A", "VDDA", 1, 0.5, 1),
    "XPD4": ("ISRC", "PDB_A", "VDDA", 1, 0.5, 1),
}
PMOS_FINGERED = {  # each in its own n-well tied to its source
    "XMT": ("T", "NFB", "VDDA", 16, 2, 2),
    "XSU": ("N1", "T", "SX", 100, 0.5, 10),
}

PORTS = ["VDDA", "VSSA", "I2A", "I5A", "ISRC", "O4", "O6", "VBP", "VBNC", "PD_A", "PDB_A",
         "N1", "NFB"]

drawing = Drawing("idac_core")
layout, top = drawing.layout, drawing.top
box, square, place, cont, via = drawing.box, drawing.square, drawing.place, drawing.cont, drawing.via
SD_WIDTH = 0.38  # contacted source/drain between two gates of the kit's MOS PCells


def ptap(x0, y0, x1, y1):
    place("ptap1", x0, y0, w=f"{x1 - x0:.2f}u", l=f"{y1 - y0:.2f}u")


# CHANNELS
# Horizontal Metal3 tracks, reached by vertical Metal2 stubs (Metal4 from the MIM)
TOP_TRACKS = ["T", "N1", "ISRC", "VDDA"]
BOTTOM_TRACKS = ["N1", "ISRC", "P", "Q", "D1", "D4", "D6", "O4", "O6", "T", "VDDA", "VSSA",
                 "I2A", "I5A", "A2", "B2", "A5", "B5", "SX", "VBNC", "VBP", "NFB", "PD_A", "PDB_A"]
TRACK_PITCH = 1.2
FINGER = LOOP_HALF["w"] / LOOP_HALF["ng"]
top_track_y = {net: FINGER + 6.4 + TRACK_PITCH * i for i, net in enumerate(TOP_TRACKS)}
bottom_track_y = {net: -4.0 - TRACK_PITCH * i for i, net in enumerate(BOTTOM_TRACKS)}
track_taps = {}
stubs = []


def tap_track(side, net, x, layer_from="m2"):
    y = (top_track_y if side == "top" else bottom_track_y)[net]
    via(2 if layer_from == "m2" else 3, x, y)
    track_taps.setdefault((side, net), []).append(x)
    return y


def stub(x, y, net, side="bottom"):
    target = tap_track(side, net, x)
    box("m2", x - 0.2, y - 0.2, x + 0.2, target + (0.2 if target > y else -0.2))
    stubs.append((x, min(y, target) - 0.2, max(y, target) + 0.2, net))


def check_stubs():
    clashes = []
    for i, (x1, low1, high1, net1) in enumerate(stubs):
        for x2, low2, high2, net2 in stubs[i + 1:]:
            if net1 != net2 and abs(x1 - x2) < 1.0 and low1 < high2 + 0.6 and low2 < high1 + 0.6:
                clashes.append(f"{net1} at x={x1:.2f} and {net2} at x={x2:.2f}")
    if clashes:
        raise SystemExit("stub clashes: " + "; ".join(clashes))


def draw_tracks():
    for (side, net), xs in track_taps.items():
        y = (top_track_y if side == "top" else bottom_track_y)[net]
        box("m3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


# LOOP ROW
WELL_GAP = 2.6
RING_LOW, RING_HIGH = -2.8, FINGER + 4.0
LOOP_ORDER = ["M1", "M3", "M2", "M5", "M4", "M6", "M6", "M4", "M5", "M2", "M3", "M1"]
LOOP_NETS = {  # gate, source (and well), drain
    "M1": ("N1", "T", "D1"), "M3": ("ISRC", "T", "N1"), "M2": ("P", "N1", "P"),
    "M5": ("Q", "N1", "Q"), "M4": ("P", "ISRC", "D4"), "M6": ("Q", "ISRC", "D6"),
}


def loop_device(x, fingers, gate, source, drain, dummy=False):
    """Loop half or dummy with its own n-well, n-tap on the source, gate strap below."""
    length = LOOP_HALF["l"]
    pitch = length + SD_WIDTH
    width = pitch * fingers + 0.3
    place("pmosHV", x, 0, w=f"{FINGER * fingers:g}u", l=f"{length:g}u", ng=fingers)

    # gate strap
    box("poly", x + 0.34, -1.2, x + width - 0.34, -0.7)
    for k in range(fingers):
        finger_x = x + 0.34 + pitch * k
        box("poly", finger_x, -0.7, finger_x + length, -0.18)
        cont(finger_x + length / 2, -0.95)
    box("m1", x + 0.07, -1.15, x + width - 0.07, -0.75)

    # source strips up to the source bar, drain strips down to a Metal2 rail
    for j in range(fingers + 1):
        strip_x = x + 0.07 + pitch * j
        if dummy:
            box("m1", strip_x, -0.9, strip_x + 0.16, FINGER + 0.6)
        elif j % 2 == 0:
            box("m1", strip_x, FINGER, strip_x + 0.16, FINGER + 0.6)
        else:
            via(1, strip_x + 0.08, FINGER / 2)
    box("m1", x + 0.07, FINGER + 0.6, x + width - 0.07, FINGER + 1.1)
    if not dummy:
        box("m2", x + 0.1, FINGER / 2 - 0.2, x + width - 0.1, FINGER / 2 + 0.2)

    # n-tap, inset so its own nBuLay keeps NBL.c to the next well
    inset = 1.5 if fingers > 4 else 1.0
    place("ntap1", x + inset, FINGER + 1.6, w=f"{width - 2 * inset:.2f}u", l="1u")
    box("m1", x + inset + 0.16, FINGER + 1.0, x + width - inset - 0.16, FINGER + 1.7)
    box("nwell", x - 0.62, -0.62, x + width + 0.62, FINGER + 3.22)

    via(1, x + width / 2, FINGER + 0.85)
    stub(x + width / 2, FINGER + 0.85, source, side="top")
    if dummy:
        return width
    via(1, x + 4.0, -0.95)
    stub(x + 4.0, -0.95, gate)
    stub(x + 0.6 * width, FINGER / 2, drain)
    return width


def draw_loop_row():
    check_finger("loop half", LOOP_HALF["w"], LOOP_HALF["ng"])
    x = 0.0
    wells = []
    row = [None] + LOOP_ORDER + [None]
    for name in row:
        if name is None:
            width = loop_device(x, LOOP_DUMMY_FINGERS, "VDDA", "VDDA", "VDDA", dummy=True)
        else:
            gate, source, drain = LOOP_NETS[name]
            width = loop_device(x, LOOP_HALF["ng"], gate, source, drain)
        wells.append((x - 0.62, x + width + 0.62))
        x += width + 2 * 0.62 + WELL_GAP

    # p-tap ring with a strip between every pair of wells
    left = wells[0][0] - 0.8 - 1.0
    right = wells[-1][1] + 0.8 + 1.0
    # Overlapping tap PCells merge their contacts into illegal bars, so the strips stop short
    # of the ring and join it on Metal1
    ptap(left, RING_LOW, right, RING_LOW + 1.0)
    ptap(left, RING_HIGH, right, RING_HIGH + 1.0)
    strips = [left + 0.5, right - 0.5]
    strips += [(edge + next_edge) / 2 for (_, edge), (next_edge, _) in zip(wells, wells[1:])]
    for middle in strips:
        ptap(middle - 0.5, RING_LOW + 1.4, middle + 0.5, RING_HIGH - 0.4)
        box("m1", middle - 0.34, RING_LOW + 0.5, middle + 0.34, RING_HIGH + 0.5)

    # ring to VSSA, and the nets that appear in both channels
    ring_y = RING_LOW + 0.5
    via(1, left + 0.5, ring_y)
    stub(left + 0.5, ring_y, "VSSA")
    for x_join, net in [(left - 3.0, "N1"), (left - 4.2, "VDDA")]:
        stub(x_join, top_track_y[net], net)
        tap_track("top", net, x_join)
    for x_join, net in [(right + 3.0, "ISRC"), (right + 4.2, "T")]:
        stub(x_join, top_track_y[net], net)
        tap_track("top", net, x_join)


# SINK MIRRORS
def mirror_stack(x0, y0, gate, input_drain, output_drain):
    """Halves stacked as dummy A B B A dummy, a p-tap strip under each row."""
    width, length = SINK_HALF["w"], SINK_HALF["l"]
    check_finger("sink half", width, 1)
    spine = {gate: x0 - 4.0, "VSSA": x0 - 2.4,
             input_drain: x0 + length + 2.2, output_drain: x0 + length + 3.6}
    rows = ["dummy", input_drain, output_drain, output_drain, input_drain, "dummy"]
    row_pitch = width + 3.7
    drain_strip = x0 + length + 0.45
    for r, drain in enumerate(rows + [None]):
        base = y0 + row_pitch * r
        ptap(x0 + 0.5, base, x0 + length + 0.2, base + 1.0)
        box("m1", x0 - 2.6, base + 0.25, x0 + 1.0, base + 0.75)
        via(1, spine["VSSA"], base + 0.5)
        if drain is None:
            break
        place("nmosHV", x0, base + 2.0, w=f"{width:g}u", l=f"{length:g}u", ng=1)
        gate_y = base + 2.0 + width
        middle = base + 2.0 + width / 2
        box("poly", x0 + 0.34, gate_y, x0 + length + 0.34, gate_y + 1.0)
        for k in range(int(length) - 1):
            cont(x0 + 1.0 + k, gate_y + 0.5)
        box("m1", x0 + 0.8, gate_y + 0.3, x0 + length - 0.1, gate_y + 0.7)

        box("m1", x0 - 2.6, middle - 0.25, x0 + 0.23, middle + 0.25)
        via(1, spine["VSSA"], middle)
        if drain == "dummy":
            box("m1", x0 - 2.6, gate_y + 0.3, x0 + 0.8, gate_y + 0.7)
            via(1, spine["VSSA"], gate_y + 0.5)
            box("m1", drain_strip, middle - 0.25, drain_strip + 0.55, gate_y + 0.7)
            box("m1", x0 + length - 0.1, gate_y + 0.3, drain_strip + 0.55, gate_y + 0.7)
        else:
            box("m1", x0 - 4.2, gate_y + 0.3, x0 + 0.8, gate_y + 0.7)
            via(1, spine[gate], gate_y + 0.5)
            box("m1", drain_strip, middle - 0.25, spine[drain] + 0.2, middle + 0.25)
            via(1, spine[drain], middle)

    stub(spine["VSSA"], y0 + 0.5, "VSSA")
    stub(spine[gate], y0 + row_pitch + 2.5 + width, gate)
    stub(spine[input_drain], y0 + row_pitch + 2.0 + width / 2, input_drain)
    stub(spine[output_drain], y0 + 2 * row_pitch + 2.0 + width / 2, output_drain)
    return x0 + length + 3.6 + 4.0


# SMALL DEVICES
single_finger = partial(drawing.single_finger, stub)


def nmos_group(x, y, devices):
    """NMOS in a line over a p-tap strip on VSSA."""
    start = x
    x += 3.0
    for name, nets in devices.items():
        x = single_finger("nmosHV", x, y, name, *nets)
    ptap(start, y - 2.0, x - 1.0, y - 1.0)
    via(1, start + 0.5, y - 1.5)
    stub(start + 0.5, y - 1.5, "VSSA")
    return x


def pmos_group(x, y, devices):
    """One-finger PMOS with sources on VDDA in one n-well over an n-tap strip."""
    right = x + 3.0
    tallest = 0.0
    for name, nets in devices.items():
        if nets[2] != "VDDA":
            raise SystemExit(f"{name}: the shared well needs its source on VDDA")
        right_next = single_finger("pmosHV", right, y, name, *nets)
        tallest = max(tallest, nets[3])
        last_active_end = right + nets[4] + 0.68
        right = right_next
    place("ntap1", x, y - 2.0, w=f"{last_active_end - x:.2f}u", l="1u")
    via(1, x + 0.5, y - 1.5)
    stub(x + 0.5, y - 1.5, "VDDA")
    box("nwell", x - 0.62, y - 2.62, last_active_end + 0.62, y + tallest + 0.62)
    return right


def fingered_pmos(x, y, name, drain, gate, source, w, l, fingers):
    """PMOS in its own n-well tied to its source, gate strap above, source bar below."""
    check_finger(name, w, fingers)
    pitch = l + SD_WIDTH
    finger = w / fingers
    width = pitch * fingers + 0.3
    place("pmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=fingers)

    # gate strap
    gate_y = y + finger
    box("poly", x + 0.34, gate_y + 0.7, x + width - 0.34, gate_y + 1.2)
    for k in range(fingers):
        finger_x = x + 0.34 + pitch * k
        box("poly", finger_x, gate_y + 0.18, finger_x + l, gate_y + 0.7)
        cont(finger_x + l / 2, gate_y + 0.95)
    box("m1", x - 1.5, gate_y + 0.75, x + width - 0.07, gate_y + 1.15)
    via(1, x - 1.0, gate_y + 0.95)
    stub(x - 1.0, gate_y + 0.95, gate)

    # source strips down to a bar that also takes the n-tap, drain strips to a Metal2 rail
    drains = []
    for j in range(fingers + 1):
        strip_x = x + 0.07 + pitch * j
        if j % 2 == 0:
            box("m1", strip_x, y - 0.6, strip_x + 0.16, y)
        else:
            via(1, strip_x + 0.08, y + finger / 2)
            drains.append(strip_x + 0.08)
    box("m1", x + 0.07, y - 1.1, x + width + 1.5, y - 0.6)
    box("m2", drains[0] - 0.2, y + finger / 2 - 0.2, drains[-1] + 0.2, y + finger / 2 + 0.2)
    via(1, x + width + 1.0, y - 0.85)
    stub(x + width + 1.0, y - 0.85, source)
    stub(drains[len(drains) // 2], y + finger / 2, drain)

    place("ntap1", x + 0.3, y - 2.7, w=f"{width - 0.6:.2f}u", l="1u")
    box("m1", x + 0.5, y - 2.0, x + width - 0.5, y - 1.1)
    box("nwell", x - 0.62, y - 3.32, x + width + 0.62, gate_y + 0.62)
    return x + width + 2.0


# COMPENSATION
def mim_capacitor(x, y):
    """Top plate to N1 and bottom plate to VDDA through Metal4 lines."""
    place("cmim", x, y, w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u")
    high = y + MIM_SIDE - 7.5
    box("m5", x - 4.0, high + 1.0, x, high + 3.0)
    via(4, x - 3.0, high + 2.0)
    box("m4", x - 3.2, high + 2.0, x - 2.8, bottom_track_y["VDDA"])
    tap_track("bottom", "VDDA", x - 3.0, layer_from="m4")

    right = x + MIM_SIDE
    box("tm1", right, high, right + 5.5, high + 3.0)
    box("m5", right + 3.5, high, right + 5.5, high + 3.0)
    square("topvia1", right + 4.5, high + 0.8, 0.42)
    via(4, right + 4.5, high + 2.4)
    box("m4", right + 4.3, high + 2.4, right + 4.7, bottom_track_y["N1"])
    tap_track("bottom", "N1", right + 4.5, layer_from="m4")
    return right + 8.0


# TOP LEVEL
def build():
    draw_loop_row()

    block_y = -78.0
    x = mirror_stack(6.0, block_y, "I2A", "A2", "B2")
    x = mirror_stack(x + 6.0, block_y, "I5A", "A5", "B5")
    x = nmos_group(x + 2.0, block_y + 2.0, CASCODES)
    x = nmos_group(x + 4.0, block_y + 2.0, NMOS_SWITCHES)
    x = pmos_group(x + 8.0, block_y + 2.0, PMOS_SMALL)
    for name, nets in PMOS_FINGERED.items():
        x = fingered_pmos(x + 8.0, block_y + 4.0, name, *nets)
    mim_capacitor(x + 12.0, block_y)

    check_stubs()
    draw_tracks()

    # Ports on the bottom channel, at the left end of each track
    for net in PORTS:
        y = bottom_track_y[net]
        if ("bottom", net) not in track_taps:
            # A port that no device uses keeps a short piece of its track for the label
            box("m3", 10.0, y - 0.2, 12.0, y + 0.2)
            track_taps[("bottom", net)] = [10.2]
        x_pin = min(track_taps[("bottom", net)])
        drawing.pin(net, x_pin, y)


drawing.run(build)
