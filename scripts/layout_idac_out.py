from functools import partial

from layout_kit import Drawing, check_finger

# DEVICE SIZES
# Sizes in um, as in netlist/idac_out.spice. Fingers stay at 10 um or less.
# gate, input drain, output drain, rail, half w, l; each device of a mirror is drawn as two halves
MIRRORS = {
    "I4 turnaround": ("nmosHV", "O4", "A4", "B4", "VSSA", 4, 40),  # XN4D, XN4O (8/40)
    "I6 sink": ("nmosHV", "O6", "A6", "B6", "VSSA", 4, 40),  # XN6D, XN6O (8/40)
    "I4 source": ("pmosHV", "G4", "C4", "D4", "VDDA", 5, 20),  # XP4D, XP4O (10/20)
}
MIM_SIDE = 5  # XCR, XCF

# drain, gate, source, w, l, fingers
CASCODES = {
    "I6 sink": {
        "XN6DC": ("O6", "VBNC", "A6", 10, 2, 1),
        "XN6OC": ("SUM", "VBNC", "B6", 10, 2, 1),
    },
    "I4 turnaround": {
        "XN4DC": ("O4", "VBNC", "A4", 10, 2, 1),
        "XN4OC": ("G4", "VBNC", "B4", 10, 2, 1),
    },
    "I4 source": {
        "XP4OC": ("SUM", "VBPCO", "D4", 10, 2, 1),
        "XP4DC": ("G4", "VBPCO", "C4", 10, 2, 1),
    },
}
NMOS_LONG = {
    "XPD3": ("G4", "PD_A", "VSSA", 1, 0.5, 1),
    "XANT3": ("NTAIL", "VBNC", "NBOOST", 1.4, 35, 1),
    "XANT1": ("NTAIL", "VBNC", "NSWITCH", 0.35, 35, 1),
    "XFD2": ("FALL", "VBNC", "VSSA", 1, 35, 1),
}
# The release devices sit at the facing ends of these two groups, so REL_A and RELB_A stay short
NMOS_SWITCHES = {
    "XPD1": ("O6", "PD_A", "VSSA", 1, 0.5, 1),
    "XPD2": ("O4", "PD_A", "VSSA", 1, 0.5, 1),
    "XRN2": ("NAND_A", "PDB_A", "VSSA", 1, 0.5, 1),
    "XRN1": ("HOLD", "CLAMPB_A", "NAND_A", 1, 0.5, 1),
    "XANT4": ("NBOOST", "HOLD", "VSSA", 1, 0.5, 1),
    "XAPL3": ("PLOAD", "VSSA", "VSSA", 5, 0.5, 1),
    "XAP3": ("PLOAD", "PLOAD", "VSSA", 2, 4, 1),
    "XAP4": ("SUM", "PLOAD", "VSSA", 2, 4, 1),
    "XAN2": ("SUM", "SUM", "NTAIL", 2, 1, 1),
    "XAN1": ("NLOAD", "OUT", "NTAIL", 2, 1, 1),
    "XANL2": ("NSWITCH", "VSSA", "VSSA", 5, 0.5, 1),
    "XANT2": ("NSWITCH", "RELB_A", "VSSA", 1, 0.5, 1),
    "XFD1": ("RELB_A", "REL_A", "FALL", 1, 0.5, 1),
    "XRD": ("REL_A", "HOLD", "VSSA", 1, 0.5, 1),
    "XSN": ("OUT", "REL_A", "SUM", 2, 0.5, 1),
}
NMOS_TRICKLE = {
    "XAPS": ("PTAIL", "VBNC", "VSSA", 0.3, 150, 1),
}
PMOS_SMALL = {  # one finger each, in one n-well on VDDA
    "XSP": ("OUT", "RELB_A", "SUM", 2, 0.5, 1),
    "XFU": ("RELB_A", "REL_A", "VDDA", 2, 0.5, 1),
    "XAPT2": ("PSWITCH", "REL_A", "VDDA", 1, 0.5, 1),
    "XRU1": ("REL_A", "HOLD", "RISE", 1, 0.5, 1),
    "XRU2": ("RISE", "VBPCO", "VDDA", 1, 22, 1),
    "XAP1": ("PLOAD", "OUT", "PTAIL", 2, 1, 1),
    "XAP2": ("SUM", "SUM", "PTAIL", 2, 1, 1),
    "XAN4": ("SUM", "NLOAD", "VDDA", 2, 4, 1),
    "XAN3": ("NLOAD", "NLOAD", "VDDA", 2, 4, 1),
    "XANL3": ("NLOAD", "VDDA", "VDDA", 5, 0.5, 1),
    "XAPT1": ("PTAIL", "VBPCO", "PSWITCH", 0.35, 22, 1),
    "XAPL2": ("PSWITCH", "VDDA", "VDDA", 5, 0.5, 1),
    "XANL1": ("NTAIL", "VDDA", "VDDA", 5, 0.5, 1),
    "XRP1": ("HOLD", "CLAMPB_A", "VDDA", 1, 0.5, 1),
    "XRP2": ("HOLD", "PDB_A", "VDDA", 1, 0.5, 1),
    "XAPT4": ("PBOOST", "CLAMPB_A", "VDDA", 1, 0.5, 1),
    "XAPT3": ("PTAIL", "VBPCO", "PBOOST", 1.4, 22, 1),
}
CAPACITORS = {"XCR": ("REL_A", "VSSA"), "XCF": ("RELB_A", "VSSA")}  # top plate, bottom plate

PORTS = ["VDDA", "VSSA", "O4", "O6", "OUT", "VBNC", "VBPCO", "CLAMPB_A", "PD_A", "PDB_A"]

drawing = Drawing("idac_out")
layout, top = drawing.layout, drawing.top
box, square, place, cont, via = drawing.box, drawing.square, drawing.place, drawing.cont, drawing.via


def tap(kind, x0, y0, x1, y1):
    place(kind, x0, y0, w=f"{x1 - x0:.2f}u", l=f"{y1 - y0:.2f}u")


# CHANNEL
# Horizontal Metal3 tracks between the two device rows, reached by vertical Metal2 stubs
# (Metal4 from the MIM capacitors). The matched rows lie below, everything else above, so
# nets of the lower row take the lowest tracks and those of the upper row the highest.
# REL_A and RELB_A sit near the top because the release timing shifts with a few fF on them. OUT
# takes the top track, so its stubs cross no other track, and HOLD lies between VDDA and PDB_A.
# The boost nets run above OUT, under the upper row, away from OUT's stubs (check_short_tracks).
# Beside PLOAD, the clamp edge on HOLD knocked the parking amplifier's load mirror off as the switch
# closed, and stubs of OUT across the logic tracks coupled the PD and clamp edges into the pin.
TRACKS = ["A6", "B6", "A4", "B4", "C4", "D4", "O6", "O4", "G4", "VBNC", "VBPCO", "SUM", "PTAIL",
          "VSSA", "VDDA", "HOLD", "PDB_A", "CLAMPB_A", "NAND_A", "RISE", "FALL", "NTAIL",
          "NSWITCH", "NLOAD", "PSWITCH", "PLOAD", "PD_A", "RELB_A", "REL_A", "OUT"]
TRACK_PITCH = 1.2
track_y = {net: TRACK_PITCH * i for i, net in enumerate(TRACKS)}
CHANNEL_TOP = track_y[TRACKS[-1]]
SHORT_TRACKS = ["NBOOST", "PBOOST"]  # above the channel, upper row only
track_y.update({net: CHANNEL_TOP + TRACK_PITCH * (i + 1) for i, net in enumerate(SHORT_TRACKS)})
track_taps = {}
stubs = []


def tap_track(net, x, layer_from="m2"):
    via(2 if layer_from == "m2" else 3, x, track_y[net])
    track_taps.setdefault(net, []).append(x)
    return track_y[net]


def stub(x, y, net):
    target = tap_track(net, x)
    box("m2", x - 0.2, y - 0.2, x + 0.2, target + (0.2 if target > y else -0.2))
    stubs.append((x, min(y, target) - 0.2, max(y, target) + 0.2, net))


def check_stubs():
    clashes = []
    for i, (x1, low1, high1, net1) in enumerate(stubs):
        for x2, low2, high2, net2 in stubs[i + 1:]:
            # Stubs of one net that meet at a track clash too unless they line up exactly
            close = abs(x1 - x2) < 1.0 and (net1 != net2 or abs(x1 - x2) > 0.001)
            if close and low1 < high2 + 0.6 and low2 < high1 + 0.6:
                clashes.append(f"{net1} at x={x1:.2f} and {net2} at x={x2:.2f}")
    if clashes:
        raise SystemExit("stub clashes: " + "; ".join(clashes))


def check_short_tracks():
    out_stubs = [x for x, _, _, net in stubs if net == "OUT"]
    for net in SHORT_TRACKS:
        left, right = min(track_taps[net]) - 1.0, max(track_taps[net]) + 1.0
        if any(left < x < right for x in out_stubs):
            raise SystemExit(f"{net} track runs over a stub of OUT")


def draw_tracks():
    for net, xs in track_taps.items():
        y = track_y[net]
        box("m3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


# MATCHED MIRRORS
def mirror_stack(x0, y0, kind, gate, input_drain, output_drain, rail, width, length):
    """Halves stacked as dummy A B B A dummy, a tap strip on the rail under each row."""
    check_finger(f"{gate} mirror half", width, 1)
    tap_kind = "ptap1" if kind == "nmosHV" else "ntap1"
    spine = {gate: x0 - 4.0, rail: x0 - 2.4,
             input_drain: x0 + length + 2.2, output_drain: x0 + length + 3.6}
    rows = ["dummy", input_drain, output_drain, output_drain, input_drain, "dummy"]
    row_pitch = width + 3.7
    drain_strip = x0 + length + 0.45
    for r, drain in enumerate(rows + [None]):
        base = y0 + row_pitch * r
        tap(tap_kind, x0 + 0.5, base, x0 + length + 0.2, base + 1.0)
        box("m1", x0 - 2.6, base + 0.25, x0 + 1.0, base + 0.75)
        via(1, spine[rail], base + 0.5)
        if drain is None:
            break
        place(kind, x0, base + 2.0, w=f"{width:g}u", l=f"{length:g}u", ng=1)
        gate_y = base + 2.0 + width
        middle = base + 2.0 + width / 2
        box("poly", x0 + 0.34, gate_y, x0 + length + 0.34, gate_y + 1.0)
        for k in range(int(length) - 1):
            cont(x0 + 1.0 + k, gate_y + 0.5)
        box("m1", x0 + 0.8, gate_y + 0.3, x0 + length - 0.1, gate_y + 0.7)

        box("m1", x0 - 2.6, middle - 0.25, x0 + 0.23, middle + 0.25)
        via(1, spine[rail], middle)
        if drain == "dummy":
            box("m1", x0 - 2.6, gate_y + 0.3, x0 + 0.8, gate_y + 0.7)
            via(1, spine[rail], gate_y + 0.5)
            box("m1", drain_strip, middle - 0.25, drain_strip + 0.55, gate_y + 0.7)
            box("m1", x0 + length - 0.1, gate_y + 0.3, drain_strip + 0.55, gate_y + 0.7)
        else:
            box("m1", x0 - 4.2, gate_y + 0.3, x0 + 0.8, gate_y + 0.7)
            via(1, spine[gate], gate_y + 0.5)
            box("m1", drain_strip, middle - 0.25, spine[drain] + 0.2, middle + 0.25)
            via(1, spine[drain], middle)

    if kind == "pmosHV":
        top_tap = y0 + row_pitch * len(rows) + 1.0
        box("nwell", x0 - 0.62, y0 - 0.62, x0 + length + 0.68 + 0.62, top_tap + 0.62)

    stub(spine[rail], y0 + 0.5, rail)
    stub(spine[gate], y0 + row_pitch + 2.5 + width, gate)
    stub(spine[input_drain], y0 + row_pitch + 2.0 + width / 2, input_drain)
    stub(spine[output_drain], y0 + 2 * row_pitch + 2.0 + width / 2, output_drain)
    return x0 + length + 3.6 + 4.0, y0 + row_pitch * len(rows) + 1.0


# SINGLE DEVICES
single_finger = partial(drawing.single_finger, stub)


def nmos_group(x, y, devices):
    """NMOS in a line over a p-tap strip on VSSA."""
    start = x
    x += 3.0
    for name, nets in devices.items():
        x = single_finger("nmosHV", x, y, name, *nets)
    tap("ptap1", start, y - 2.0, x - 1.0, y - 1.0)
    via(1, start + 0.5, y - 1.5)
    stub(start + 0.5, y - 1.5, "VSSA")
    return x


def pmos_group(x, y, devices):
    """One-finger PMOS in one n-well on VDDA over an n-tap strip, the bulk of every PMOS here."""
    right = x + 3.0
    tallest = 0.0
    for name, nets in devices.items():
        right_next = single_finger("pmosHV", right, y, name, *nets)
        tallest = max(tallest, nets[3])
        last_active_end = right + nets[4] + 0.68
        right = right_next
    tap("ntap1", x, y - 2.0, last_active_end, y - 1.0)
    via(1, x + 0.5, y - 1.5)
    stub(x + 0.5, y - 1.5, "VDDA")
    box("nwell", x - 0.62, y - 2.62, last_active_end + 0.62, y + tallest + 0.62)
    return right


# RAMP CAPACITORS
def mim_capacitor(x, y, top_net, bottom_net):
    """Bottom plate out to the left and top plate out to the right, each down a Metal4 line."""
    place("cmim", x, y, w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u")
    low = y + MIM_SIDE / 2 - 1.5
    box("m5", x - 4.0, low, x, low + 2.0)
    via(4, x - 3.0, low + 1.0)
    box("m4", x - 3.2, low + 1.0, x - 2.8, track_y[bottom_net])
    tap_track(bottom_net, x - 3.0, layer_from="m4")

    right = x + MIM_SIDE
    box("tm1", right, low, right + 5.5, low + 3.0)
    box("m5", right + 3.5, low, right + 5.5, low + 3.0)
    square("topvia1", right + 4.5, low + 2.2, 0.42)
    via(4, right + 4.5, low + 0.6)
    box("m4", right + 4.3, low + 0.6, right + 4.7, track_y[top_net])
    tap_track(top_net, right + 4.5, layer_from="m4")
    return right + 8.0


# TOP LEVEL
def build():
    # matched rows below the channel, cascodes beside their mirror and next to the channel;
    # the two SUM cascodes meet in the middle
    below = -70.0
    cascode_y = -16.0
    x, _ = mirror_stack(6.0, below, *MIRRORS["I4 turnaround"])
    x = nmos_group(x + 1.0, cascode_y, CASCODES["I4 turnaround"]) + 6.0
    x, _ = mirror_stack(x, below, *MIRRORS["I6 sink"])
    x = nmos_group(x + 1.0, cascode_y, CASCODES["I6 sink"])
    x = pmos_group(x + 3.0, cascode_y, CASCODES["I4 source"]) + 4.0
    x, highest = mirror_stack(x, below, *MIRRORS["I4 source"])
    nmos_group(x + 2.0, below + 2.0, NMOS_TRICKLE)
    if highest > -4.0:
        raise SystemExit(f"matched rows reach y={highest:.1f}, into the channel")

    # release logic, ramps, switch, parking amplifiers and power-down above the channel, with the
    # ramp capacitors over the facing ends of the two groups
    # The row starts at x = -38.96, which keeps its stubs clear of those of the matched rows
    # (check_stubs confirms) and the devices from XAPL3 on over the taps of SUM, OUT and the
    # release nets. The gap of 4.12 um puts the VBNC stub of XFD2 in line with one below. Moving
    # either row means finding a new start.
    above = CHANNEL_TOP + 4.0
    x = nmos_group(-38.96, above, NMOS_LONG)
    x = nmos_group(x + 4.12, above, NMOS_SWITCHES)
    cap_x = x - 14.0
    pmos_group(x + 4.0, above, PMOS_SMALL)
    for top_net, bottom_net in CAPACITORS.values():
        cap_x = mim_capacitor(cap_x, above + 9.0, top_net, bottom_net) + 4.0

    check_stubs()
    check_short_tracks()
    draw_tracks()

    for net in PORTS:
        y = track_y[net]
        x_pin = min(track_taps[net])
        drawing.pin(net, x_pin, y)


drawing.run(build)
